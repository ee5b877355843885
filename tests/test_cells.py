"""Tests of the bench rule's device finder (cgmbias/loopcut.py output_cells, cgmbias/bench.py
rule_probes): M3, M5 and M7 of each output found by their nets, on the hierarchical schematic,
on a flat extracted-style case (tests/cases/out_core_extracted.spice) and on the real cell
written in extracted style with fingers (tests/extracted_style.py)."""
import re
import sys
from pathlib import Path

import pytest

from cgmbias import bench, loopcut
from cgmbias.loopcut import CutError
from cgmbias.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
EXTRACTED = (CASES / "out_core_extracted.spice").read_text()
HIER = (CASES / "loopcut_hier.spice").read_text()
sys.path.insert(0, str(Path(__file__).parent))
import extracted_style  # noqa: E402

# the case's known answer (its header): X, G, and the devices of each role, by cell
KNOWN = {
    1: ("x1_x", "a_n412_1034#", [1, 2, 3, 4], [20], range(30, 41)),
    2: ("a_1220_n88#", "x2_g", [5, 6, 7, 8], [22, 23], range(41, 52)),
    3: ("x3_x", "a_2810_1034#", [9, 10, 11, 12], [26, 27], range(52, 63)),
    4: ("x4_x", "x4_g", [13, 14, 15, 16], [29], range(63, 74)),
}


def names(fets):
    return sorted(int(f.name[1:]) for f in fets)


def test_extracted_case_known_devices():
    cells = loopcut.output_cells(EXTRACTED)
    assert len(cells) == 4
    for k, c in enumerate(cells, start=1):
        x, g, m3, m5, m7 = KNOWN[k]
        assert (c["x"], c["g"]) == (x, g)
        assert names(c["M3"]) == m3
        assert names(c["M5"]) == m5
        assert names(c["M7"]) == list(m7)
        assert all(f.path == () for f in c["M3"] + c["M5"] + c["M7"])


def test_hierarchical_schematic_known_devices():
    cells = loopcut.output_cells(HIER)
    for k, c in enumerate(cells, start=1):
        assert (c["x"], c["g"]) == (f"xc{k}.x", f"xc{k}.g")
        for role, dev in (("M3", "xm3"), ("M5", "xm5"), ("M7", "xm7")):
            assert [(f.path, f.name) for f in c[role]] == [((f"xc{k}",), dev)]


def test_spice_names_from_the_bench():
    fet = loopcut.output_cells(EXTRACTED)[1]["M3"][0]
    assert fet.spice_name("xdut.xout") == "m.xdut.xout.x5.msky130_fd_pr__nfet_g5v0d10v5"
    fet = loopcut.output_cells(HIER)[2]["M7"][0]
    assert fet.spice_name("xdut.xout") == "m.xdut.xout.xc3.xm7.msky130_fd_pr__pfet_g5v0d10v5"


def test_rule_probes_on_the_case_with_the_real_top(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(EXTRACTED)
    p = bench.rule_probes(net)
    assert sorted(p.roles) == ["IOUT1", "IOUT2", "IOUT3", "IOUT4"]
    assert [len(p.roles["IOUT2"][r]) for r in ("M3", "M5", "M7")] == [4, 2, 11]
    assert p.roles["IOUT4"]["M5"] == ["m.xdut.xout.x29.msky130_fd_pr__nfet_g5v0d10v5"]
    saves = p.save_lines().splitlines()
    assert len(saves) == 4 * 4 + 6 + 4 * 11
    assert saves[0] == (".save @m.xdut.xout.x1.msky130_fd_pr__nfet_g5v0d10v5[vds] "
                        "@m.xdut.xout.x1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]")
    assert p.summary() == "M3 4, M5 1/2, M7 11"


def test_rule_probes_follow_an_include(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "out_core.spice").write_text(EXTRACTED)
    net = tmp_path / "cells.spice"
    net.write_text('* cells\n.include "sub/out_core.spice"\n')
    assert bench.rule_probes(net).roles["IOUT3"]["M5"][1].startswith("m.xdut.xout.x27.")
    net.write_text('* cells\n.include "sub/none.spice"\n')
    with pytest.raises(SpiceError, match="missing"):
        bench.rule_probes(net)


def drop(text, numbers):
    return "\n".join(ln for ln in text.splitlines()
                     if not any(re.match(rf"X{n} ", ln) for n in numbers))


@pytest.mark.parametrize("numbers,role,cell", [(range(52, 63), "M7", 3), ([13, 14, 15, 16], "M3", 4),
                                               ([20], "M5", 1)])
def test_a_missing_role_fails(numbers, role, cell):
    text = drop(EXTRACTED, numbers)
    with pytest.raises(CutError, match=f"IOUT{cell}" if role != "M5" else "IOUT1"):
        loopcut.output_cells(text)


def test_fingers_on_different_nets_fail():
    text = EXTRACTED.replace("X23 a_1220_n88# x2_G IOUT2", "X23 a_1220_n88# x4_G IOUT2")
    with pytest.raises(CutError, match="not one cascode"):
        loopcut.output_cells(text)


@pytest.mark.parametrize("bad", [
    "X87 x1_X a_300_2210# VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=12",      # a MOS with 3 nodes
    "C9 x1_X 2f",                                                        # a capacitor, one node
    "X88 a_300_2210# x1_X",                                              # an undefined subcircuit
    "M1 x1_X a_300_2210# VSS VSS nhv_model w=7 l=12",                    # a MOS as an M line
    "= x1_X",                                                            # not SPICE
])
def test_a_garbled_line_fails(bad):
    text = EXTRACTED.replace("C0 x1_X VSS 21.3f", bad)
    with pytest.raises(CutError):
        loopcut.output_cells(text)


def test_missing_subcircuit_or_port_fails():
    with pytest.raises(CutError, match="no subcircuit"):
        loopcut.output_cells(EXTRACTED.replace("out_core", "other_core"))
    with pytest.raises(CutError, match="no port IOUT4"):
        loopcut.output_cells(EXTRACTED.replace(" IOUT4 PGOOD OUTOK\n", " IOUTX PGOOD OUTOK\n", 1))


@pytest.mark.parametrize("fingers", [False, True])
def test_real_cell_in_extracted_style(fingers):
    cells = loopcut.output_cells(extracted_style.flat_out_core(fingers))
    counts = [(len(c["M3"]), len(c["M5"]), len(c["M7"])) for c in cells]
    assert counts == [(4, 2, 11) if fingers else (1, 1, 1)] * 4
    assert [c["x"] for c in cells] == [f"x{k}_x" for k in range(1, 5)]


def test_real_schematic_in_the_signoff_form():
    """The schematic as the sign-off gives it (out_core with rc_cell pasted in)."""
    core = (ROOT / "netlist" / "out_core.spice").read_text()
    text = core.replace(".include rc_cell.spice", (ROOT / "netlist" / "rc_cell.spice").read_text())
    cells = loopcut.output_cells(text)
    assert [[(f.path, f.name) for f in c["M3"]] for c in cells] == [[((f"x{k}",), "xm3")]
                                                                    for k in range(1, 5)]


# --- the saves in a plain deck (cgmbias/bench.py plain_deck) ----------------------------------

def probes_of_case(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(EXTRACTED)
    return net, bench.rule_probes(net)


@pytest.mark.parametrize("deck", ["function", "match", "rout", "psrr", "startup", "powercycle"])
def test_every_deck_gets_the_generated_saves(tmp_path, deck):
    net, probes = probes_of_case(tmp_path)
    text = bench.plain_deck(ROOT / "benches" / f"{deck}.sp", tmp_path / "h.spice", net, probes, 6)
    lines = text.splitlines()
    # the power-cycle deck drives the trim pins itself, on the macro of benches/dut.inc
    drive = bench.DRIVE.with_name("dut.inc") if deck == "powercycle" else bench.DRIVE
    at = lines.index(f".include {drive}")
    saves = probes.save_lines().splitlines()
    assert lines[at + 1:at + 1 + len(saves)] == saves
    assert sum(ln.startswith(".param code=6 tramp=10u") for ln in lines) == 1
    assert lines[1:3] == [f".include {tmp_path / 'h.spice'}", f".include {net}"]
    assert not any("probes.inc" in ln for ln in lines)
    # at the deck's own code when none is given
    own = bench.plain_deck(ROOT / "benches" / f"{deck}.sp", tmp_path / "h.spice", net, probes)
    assert sum(ln.startswith(".param code=32 tramp=10u") for ln in own.splitlines()) == 1


def test_a_deck_with_a_static_probe_file_or_no_drive_fails(tmp_path):
    net, probes = probes_of_case(tmp_path)
    text = (ROOT / "benches" / "match.sp").read_text()
    for bad in (text.replace(".include drive.inc", ".include drive.inc\n.include probes.inc"),
                text.replace(".include drive.inc\n", ""),
                text.replace(".include drive.inc", ".include drive.inc\n.include dut.inc"),
                text.replace(".param code=32", ".param kode=32")):
        deck = tmp_path / "bad.sp"
        deck.write_text(bad)
        with pytest.raises(SpiceError):
            bench.plain_deck(deck, tmp_path / "h.spice", net, probes, 6)
