"""Width of a sky130 device from its length, drain current and inversion coefficient.

The square specific current comes from build/sizing/params.json, written by
`python3 -m sizing.extract`, and is interpolated in log(L) between the
extracted lengths. Effective dimensions follow the kit's wint and lint, and
each of the nf fingers loses delta_w:

    W_eff = I_D / (IC I_spec_square) L_eff,  L_eff = L + delta_l,  W = W_eff - nf delta_w
"""

import json
import math
from pathlib import Path

from sizing.extract import OUTPUT

# G_m / I_D may depart this far from the EKV curve where the method fits it
DEVIATION_LIMIT = 0.25

# an IC = 1 crossing further than this factor from the strong-inversion I_spec
# sits on a distorted moderate inversion, as with the kit's pfet_01v8
AGREEMENT_LIMIT = 4.0

_loaded = {}


def load(params=None):
    path = Path(params) if params is not None else OUTPUT
    if path not in _loaded:
        if not path.is_file():
            raise FileNotFoundError(f"{path} not found: run `python3 -m sizing.extract` first")
        try:
            _loaded[path] = json.loads(path.read_text())["rows"]
        except (ValueError, KeyError) as error:
            raise ValueError(f"{path} is not a parameter file: {error}") from None
    return _loaded[path]


def check_row(row):
    """Raise ValueError for an extracted row whose I_spec_square cannot be used."""
    where = f"{row['model']} at {row['corner']}, L = {row['length']:g} um"
    if row["deviation"] > DEVIATION_LIMIT:
        raise ValueError(
            f"{where}: G_m / I_D departs from the EKV curve by {row['deviation']:.0%} where "
            f"the {row['method']} fit places it, so its I_spec_square cannot be used for sizing")
    if row["method"] == "crossing":
        agreement = row.get("agreement")
        if agreement is None or not 1 / AGREEMENT_LIMIT <= agreement <= AGREEMENT_LIMIT:
            shown = "missing" if agreement is None else f"{agreement:.3g}"
            raise ValueError(
                f"{where}: strong-inversion over IC = 1 crossing I_spec is {shown}, outside "
                f"1/{AGREEMENT_LIMIT:g} to {AGREEMENT_LIMIT:g}, so the crossing cannot be used")


def model_rows(model, corner="tt", params=None):
    rows = sorted((row for row in load(params) if row["model"] == model and row["corner"] == corner),
                  key=lambda row: row["length"])
    if not rows:
        raise KeyError(f"no extracted parameters for {model} at {corner}")
    return rows


def parameters(model, length, corner="tt", params=None, stack=False):
    """(ispec_square in A, delta_w in um, delta_l in um) of a model at length L in um.

    A stack of devices in series may be longer than the longest model; it takes
    the values of the longest extracted length, where I_spec_square has stopped
    changing with L.
    """
    rows = model_rows(model, corner, params)
    lengths = [row["length"] for row in rows]
    if stack and length > lengths[-1]:
        check_row(rows[-1])
        return rows[-1]["ispec_square"], rows[-1]["delta_w"], rows[-1]["delta_l"]
    if not lengths[0] <= length <= lengths[-1]:
        raise ValueError(f"L = {length:g} um of {model} is outside the extracted "
                         f"{lengths[0]:g} to {lengths[-1]:g} um")

    upper = next(index for index, value in enumerate(lengths) if value >= length)
    lower = max(upper - 1, 0)
    for row in (rows[lower], rows[upper]):
        check_row(row)

    if lengths[upper] == length:
        ispec_square = rows[upper]["ispec_square"]
    else:
        fraction = ((math.log(length) - math.log(lengths[lower]))
                    / (math.log(lengths[upper]) - math.log(lengths[lower])))
        ispec_square = math.exp(math.log(rows[lower]["ispec_square"]) + fraction * (
            math.log(rows[upper]["ispec_square"]) - math.log(rows[lower]["ispec_square"])))
    return ispec_square, rows[upper]["delta_w"], rows[upper]["delta_l"]


def span_deviation(model, length, corner="tt", params=None):
    """Largest departure of G_m / I_D from the EKV curve for 0.01 <= IC <= 10 at length L.

    Taken at L if it was extracted, otherwise over the two extracted lengths around it.
    """
    rows = model_rows(model, corner, params)
    upper = next((index for index, row in enumerate(rows) if row["length"] >= length),
                 len(rows) - 1)
    lower = upper if rows[upper]["length"] == length else max(upper - 1, 0)
    return max(row["span_deviation"] for row in rows[lower:upper + 1])


def size(model, L, ID, IC, corner="tt", params=None, fingers=1, stack=False):
    """Drawn width in um of a device of drawn length L (um) biased at ID (A) and IC."""
    if not (L > 0 and ID > 0 and IC > 0 and fingers >= 1):
        raise ValueError(f"L, ID, IC and nf must be positive, got {L}, {ID}, {IC}, {fingers}")
    ispec_square, delta_w, delta_l = parameters(model, L, corner, params, stack)
    weff = ID / (IC * ispec_square) * (L + delta_l)
    return weff - fingers * delta_w


def inversion_coefficient(model, L, W, ID, corner="tt", params=None, fingers=1, stack=False):
    """IC of a device of drawn W and L (um) with nf fingers carrying ID (A)."""
    if not (L > 0 and W > 0 and ID > 0 and fingers >= 1):
        raise ValueError(f"L, W, ID and nf must be positive, got {L}, {W}, {ID}, {fingers}")
    ispec_square, delta_w, delta_l = parameters(model, L, corner, params, stack)
    weff = W + fingers * delta_w
    if weff <= 0:
        raise ValueError(f"W = {W:g} um with {fingers} fingers leaves no effective width")
    return ID / (ispec_square * weff / (L + delta_l))
