"""cgmbias/area.py: the device area of a block, on a case with a known answer, and lines whose
size does not read."""
from pathlib import Path

import pytest

from cgmbias import area

CASES = Path(__file__).resolve().parent / "cases"


def test_known_block_area():
    # 10 (nfet) + 3 x 10 (pfet, m from the subcircuit's N) + 35 (res) + 36 (MIM) = 111 um^2
    assert area.block_area(CASES / "area_case.spice") == pytest.approx(111.0)


@pytest.mark.parametrize("line, want", [
    ("XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 m=2", 4.0),
    ("XR S2 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=105.84", 2.85 * 105.84),
    ("R1 A B 1k", 0.0),
    ("XA A B myblock W=3 L=3", 0.0),
])
def test_device_lines(line, want):
    assert area.device_area(line) == pytest.approx(want)


@pytest.mark.parametrize("line", [
    "XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=0.5",            # no W
    "XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=abc L=0.5",      # garbled
    "XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 W={K} L=0.5",      # a parameter with no value
    "XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=-1 L=0.5",       # not positive
])
def test_a_size_that_does_not_read_fails(line):
    with pytest.raises(area.AreaError):
        area.device_area(line)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        area.block_area(tmp_path / "none.spice")
    assert area.main([str(tmp_path / "none.spice")]) == 1
