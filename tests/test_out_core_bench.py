"""Tests of the out_core bench's measurement (benches/out_core.sp): err_pct, the worst error of each
output against IREF over the sweep. The bench runs in ngspice as it is, with out_core replaced by a
stand-in of ideal sinks whose errors are known, and the kit's VBP diode by a resistor (no kit
models are needed)."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "out_core.sp"

# Sinks with known errors over VOUT = 1.6 .. 3.0 V: out1 +0.1 % flat; out2 -0.3 % at 1.6 V rising
# to -0.1 % (worst at the start); out3 +0.1 % rising to +0.5 % (worst at the end); out4 sinks
# nothing (dead). Expected err_pct, in output order: 0.1, 0.3, 0.5, 100.
STAND_IN = """.subckt out_core VDD VSS PD IREF VBP IOUT1 IOUT2 IOUT3 IOUT4 PGOOD OUTOK
VDI IREF VSS 1.2
B1 IOUT1 VSS I = {iref}*1.001
B2 IOUT2 VSS I = {iref}*(0.997 + 0.002*(V(IOUT2,VSS)-1.6)/1.4)
B3 IOUT3 VSS I = {iref}*(1.001 + 0.004*(V(IOUT3,VSS)-1.6)/1.4)
R4 IOUT4 VSS 1e12
.ends out_core
"""


def run_bench(tmp_path, cell: str) -> tuple[list[float], str]:
    """Run a copy of the bench with `cell` in place of out_core's netlist; return err_pct values."""
    deck = BENCH.read_text()
    include = ".include ../netlist/out_core.spice"
    assert include in deck, "the bench no longer includes out_core's netlist as expected"
    deck = deck.replace(include, ".param vdd=3.3\n" + cell)
    deck, n = re.subn(r"^XPB .*$", "RPB VBP VDD 1meg", deck, flags=re.M)
    assert n == 1, "the bench's VBP diode line was not found"
    (tmp_path / "bench.sp").write_text(deck)
    r = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True,
                       text=True, timeout=60)
    out = r.stdout + r.stderr
    values = [float(v) for v in re.findall(r"^err_pct = ([-+0-9.eE]+)\s*$", out, flags=re.M)]
    return values, out


@pytest.fixture(autouse=True)
def need_ngspice():
    assert shutil.which("ngspice"), "ngspice is needed by this test"


def test_known_errors_worst_at_either_end_and_dead_output(tmp_path):
    values, out = run_bench(tmp_path, STAND_IN)
    assert len(values) == 4, out
    assert values[0] == pytest.approx(0.1, rel=1e-3)
    assert values[1] == pytest.approx(0.3, rel=1e-3)       # worst at 1.6 V, error negative
    assert values[2] == pytest.approx(0.5, rel=1e-3)       # worst at 3.0 V, error positive
    assert values[3] > 99.9                                 # a dead output is a large error


def test_outputs_are_not_swapped_or_halved(tmp_path):
    # the same stand-in with outputs 1 and 3 exchanged: the figures follow their outputs
    swapped = STAND_IN.replace("B1 IOUT1", "B1 IOUTX").replace("B3 IOUT3", "B3 IOUT1") \
                      .replace("B1 IOUTX", "B1 IOUT3").replace("V(IOUT3,VSS)", "V(IOUT1,VSS)")
    values, out = run_bench(tmp_path, swapped)
    assert len(values) == 4, out
    assert values[0] == pytest.approx(0.5, rel=1e-3)
    assert values[2] == pytest.approx(0.1, rel=1e-3)


def test_missing_cell_gives_no_figure(tmp_path):
    values, out = run_bench(tmp_path, "* out_core left out\n")
    assert values == [], out
    assert re.search(r"error", out, flags=re.I), out
