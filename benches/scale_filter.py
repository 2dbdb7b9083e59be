"""Print a deglitch netlist with the filter resistor RF scaled in length.

    python3 benches/scale_filter.py NETLIST FACTOR > scaled.spice

The filter time constant is RF times CF, and RF is one res_xhigh_po segment,
so scaling its drawn L scales the time constant by the same factor (its end
resistance aside). Exits non-zero if the netlist has no single RF line with an
L, or the factor is not a positive number.
"""

import re
import sys
from pathlib import Path

RF_LINE = re.compile(r"^(XRF\s.*\bL=)([0-9.eE+-]+)(.*)$", re.M)


class ScaleError(ValueError):
    pass


def scale_filter(text, factor):
    if not factor > 0:
        raise ScaleError(f"factor {factor} must be positive")
    matches = RF_LINE.findall(text)
    if len(matches) != 1:
        raise ScaleError(f"expected one XRF line with L=, found {len(matches)}")
    head, length, tail = matches[0]
    try:
        scaled = float(length) * factor
    except ValueError:
        raise ScaleError(f"RF has an unreadable length {length!r}") from None
    return RF_LINE.sub(lambda m: f"{m.group(1)}{scaled:.6g}{m.group(3)}", text)


def main(arguments):
    if len(arguments) != 2:
        print("usage: scale_filter.py NETLIST FACTOR", file=sys.stderr)
        return 2
    try:
        factor = float(arguments[1])
        text = Path(arguments[0]).read_text()
        sys.stdout.write(scale_filter(text, factor))
    except (OSError, ValueError) as error:
        print(f"scale_filter: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
