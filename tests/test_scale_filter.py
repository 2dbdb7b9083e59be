import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "scale" / "deglitch.spice"
sys.path.insert(0, str(ROOT / "benches"))

from scale_filter import ScaleError, scale_filter  # noqa: E402


def test_scales_only_rf():
    text = scale_filter(CASE.read_text(), 1.18)
    assert "XRF filt cs_out VSS sky130_fd_pr__res_xhigh_po W=0.35 L=103.84 mult=1" in text
    # the other resistor and its width are left alone
    assert "XRX filt VSS VSS sky130_fd_pr__res_xhigh_po W=0.35 L=10 mult=1" in text


def test_scales_down():
    assert "L=76.56 " in scale_filter(CASE.read_text(), 0.87)


@pytest.mark.parametrize("change, factor, message", [
    (lambda text: text.replace("XRF ", "XRG "), 1.18, "found 0"),
    (lambda text: text + "XRF a b VSS sky130_fd_pr__res_xhigh_po W=0.35 L=5\n", 1.18, "found 2"),
    (lambda text: text, 0.0, "must be positive"),
    (lambda text: text, -1.18, "must be positive"),
])
def test_refuses(change, factor, message):
    with pytest.raises(ScaleError, match=message):
        scale_filter(change(CASE.read_text()), factor)


def test_command_fails_on_missing_or_garbled_input(tmp_path):
    script = ROOT / "benches" / "scale_filter.py"
    missing = subprocess.run([sys.executable, str(script), str(tmp_path / "none.spice"), "1.18"],
                             capture_output=True, text=True)
    assert missing.returncode == 1 and "error" in missing.stderr
    garbled = subprocess.run([sys.executable, str(script), str(CASE), "fast"], capture_output=True, text=True)
    assert garbled.returncode == 1 and "error" in garbled.stderr
