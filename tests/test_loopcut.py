"""Tests of the loop cut for Tian's probe (cgmbias/loopcut.py) on known netlists: the
hierarchical schematic's form, a flat one, and the flat extracted-style case in which all four
loops sit in one subcircuit and M4 and M5 may be several devices."""
from pathlib import Path

import pytest

from cgmbias import loopcut
from cgmbias.loopcut import CutError

CASES = Path(__file__).parent / "cases"
HIER = (CASES / "loopcut_hier.spice").read_text()
FLAT = (CASES / "loopcut_flat.spice").read_text()
TOP = "\n.subckt cgm_bias VDD VSS IREF IOUT1 IOUT2 IOUT3 IOUT4 PGOOD OUTOK\n" \
      "XOUT VDD VSS 0 IREF VBP IOUT1 IOUT2 IOUT3 IOUT4 PGOOD OUTOK out_core\n.ends cgm_bias\n"
EXTRACTED = (CASES / "out_core_extracted.spice").read_text() + TOP


def body(text, name):
    subs, _ = loopcut.parse(text)
    return subs[name].body


def line_of(lines, name):
    return next(ln for ln in lines if ln.split()[0] == name)


def test_hierarchical_known_cut():
    c = loopcut.cut(HIER, "cgm_bias", 1, expect=4)
    assert c.path == ["xout", "xc2"] and c.out == "iout2" and c.probe == "tian2"
    assert c.names("xdut") == ("xdut.xout.xc2.tian2_fwd", "v.xdut.xout.xc2.vtian2")
    top = body(c.text, "cgm_bias")
    assert any(ln.split()[-1] == "out_core_tiancut" for ln in top)
    oc = body(c.text, "out_core_tiancut")
    targets = {ln.split()[0].lower(): ln.split()[-1] for ln in oc if ln.lower().startswith("xc")}
    assert targets == {"xc1": "rc_cell", "xc2": "rc_cell_tiancut", "xc3": "rc_cell",
                       "xc4": "rc_cell"}
    cell = body(c.text, "rc_cell_tiancut")
    m4 = next(ln for ln in cell if ln.lower().startswith("xm4 "))
    assert m4.split()[1:5] == ["G", "tian2_fwd", "VSS", "VSS"]
    assert "ad=2.9" in m4                                   # the continuation line kept
    assert "Vtian2 tian2_fwd x DC 0 AC {tian_v}" in cell
    assert "Itian2 0 tian2_fwd DC 0 AC {tian_i}" in cell
    # the original cell is untouched: its M4 gate is still X
    orig = body(c.text, "rc_cell")
    assert next(ln for ln in orig if ln.lower().startswith("xm4 ")).split()[2] == "X"
    # only M4 is cut: M5, M3, M7 keep their nets
    assert next(ln for ln in cell if ln.lower().startswith("xm5 ")).split()[1:4] == ["OUT", "G", "X"]


def test_flat_known_cut():
    c = loopcut.cut(FLAT, "cgm_bias", 2, expect=4)
    assert c.path == ["xout"] and c.out == "iout3" and c.devices == ["X9"]
    oc = body(c.text, "out_core_tiancut")
    assert line_of(oc, "X9").split()[1:3] == ["gc", "tian3_fwd"]
    assert "Vtian3 tian3_fwd xc DC 0 AC {tian_v}" in oc
    assert sum(ln.startswith("Vtian") for ln in oc) == 1
    # the other loops' feedback devices keep their gates
    for name, x in (("X3", "xa"), ("X6", "xb"), ("X12", "xd")):
        assert line_of(oc, name).split()[2] == x


def test_extracted_four_loops_in_one_subcircuit():
    subs, _ = loopcut.parse(EXTRACTED)
    loops = loopcut.loop_paths(subs, "cgm_bias")
    assert [(lp.out, lp.x, lp.g) for lp in loops] == [
        ("iout1", "x1_x", "a_n412_1034#"), ("iout2", "a_1220_n88#", "x2_g"),
        ("iout3", "x3_x", "a_2810_1034#"), ("iout4", "x4_x", "x4_g")]
    assert all(lp.path == ["xout"] and lp.subckt == "out_core" for lp in loops)
    fb = [sorted(subs["out_core"].body[k].split()[0] for k in lp.fb) for lp in loops]
    assert fb == [["X21"], ["X24", "X25"], ["X28"], ["X74", "X75"]]


@pytest.mark.parametrize("which,devices,x", [(1, ["X24", "X25"], "a_1220_n88#"),
                                             (3, ["X74", "X75"], "x4_X")])
def test_extracted_cut_moves_every_device_of_one_m4(which, devices, x):
    c = loopcut.cut(EXTRACTED, "cgm_bias", which, expect=4)
    assert c.devices == devices and c.path == ["xout"] and c.probe == f"tian{which + 1}"
    oc = body(c.text, "out_core_tiancut")
    for name in devices:
        assert line_of(oc, name).split()[2] == f"tian{which + 1}_fwd"
    assert f"Vtian{which + 1} tian{which + 1}_fwd {x.lower()} DC 0 AC {{tian_v}}" in oc
    assert sum(ln.startswith(("Vtian", "Itian")) for ln in oc) == 2
    # the other loops stay closed: their M4 gates are their own X, every M5 is untouched
    for name, gate in (("X21", "x1_X"), ("X28", "x3_X"), ("X24", "a_1220_n88#"),
                       ("X74", "x4_X"), ("X75", "x4_X")):
        if name not in devices:
            assert line_of(oc, name).split()[2] == gate
    for name in ("X20", "X22", "X23", "X26", "X27", "X29"):
        assert line_of(oc, name) == line_of(body(EXTRACTED, "out_core"), name)
    # the cut netlist reads, and now holds three closed loops
    subs, _ = loopcut.parse(c.text)
    assert len(loopcut.loop_paths(subs, "cgm_bias")) == 3


def test_each_loop_cut_once():
    paths = [loopcut.cut(HIER, "cgm_bias", k, expect=4).path for k in range(4)]
    assert paths == [["xout", f"xc{k}"] for k in (1, 2, 3, 4)]


def test_missing_feedback_device_fails():
    text = "\n".join(ln for ln in HIER.splitlines() if not ln.startswith(("XM4", "+ ad")))
    with pytest.raises(CutError, match="found 0"):
        loopcut.cut(text, "cgm_bias", 0, expect=4)
    text = "\n".join(ln for ln in EXTRACTED.splitlines() if not ln.startswith("X28 "))
    with pytest.raises(CutError, match="found 3"):
        loopcut.cut(text, "cgm_bias", 0, expect=4)


def test_m4_in_two_devices_is_cut_whole():
    text = HIER.replace("XM7 G VBP", "XM4B G X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2\n"
                                     "XM7 G VBP")
    c = loopcut.cut(text, "cgm_bias", 0, expect=4)
    assert c.devices == ["XM4", "XM4B"]
    cell = body(c.text, "rc_cell_tiancut")
    assert [ln.split()[2] for ln in cell if ln.startswith("XM4")] == ["tian1_fwd", "tian1_fwd"]


def test_cascode_told_from_feedback_device_by_its_bulk():
    """M4 and M5 make a symmetric pair of nets; the cascode is the one whose far terminal is
    not its bulk. With M5's drain and source swapped, as an extraction may write them, the same
    loop is found, and never a second one the other way round."""
    text = HIER.replace("XM5 OUT G X VSS", "XM5 X G OUT VSS")
    subs, _ = loopcut.parse(text)
    loops = loopcut.loop_paths(subs, "cgm_bias")
    assert [(lp.x, lp.g, lp.out) for lp in loops] == [("x", "g", f"iout{k}") for k in range(1, 5)]


def test_wrong_count_or_index_fails():
    with pytest.raises(CutError, match="expected 5"):
        loopcut.cut(HIER, "cgm_bias", 0, expect=5)
    with pytest.raises(CutError):
        loopcut.cut(HIER, "cgm_bias", 4, expect=4)
    with pytest.raises(CutError, match="no subcircuit"):
        loopcut.cut(HIER, "nokit_top", 0, expect=4)


@pytest.mark.parametrize("text", [".subckt a x\n.subckt b y\n.ends\n.ends\n", ".subckt a x\nR1 x 0 1\n",
                                  ".ends\n", "+ w=1\n"])
def test_garbled_netlist_fails(text):
    with pytest.raises(CutError):
        loopcut.cut(text, "a", 0, expect=1)


def test_garbled_line_in_the_extracted_case_fails():
    text = EXTRACTED.replace("X28 a_2810_1034# x3_X VSS VSS", "X28 a_2810_1034# x3_X VSS")
    with pytest.raises(CutError, match="(?i)x28 has 3 nodes"):
        loopcut.cut(text, "cgm_bias", 0, expect=4)


def test_the_diagnostic_window_is_no_loop():
    """Each cell's window on X adds two nfets gated by X (narrow replicas of M4 into their own
    loads, not into G) and a flag behind them: the cut moves M4 alone and leaves the replicas on
    X, in the hierarchical, flat and extracted cases alike (each case holds the window)."""
    c = loopcut.cut(HIER, "cgm_bias", 0, expect=4)
    assert c.devices == ["XM4"]
    cell = body(c.text, "rc_cell_tiancut")
    assert [line_of(cell, n).split()[2] for n in ("XMDL", "XMDH")] == ["X", "X"]
    c = loopcut.cut(FLAT, "cgm_bias", 0, expect=4)
    assert c.devices == ["X3"]
    oc = body(c.text, "out_core_tiancut")
    assert [line_of(oc, n).split()[2] for n in ("X14", "X16")] == ["xa", "xa"]
    c = loopcut.cut(EXTRACTED, "cgm_bias", 1, expect=4)
    assert c.devices == ["X24", "X25"]
    oc = body(c.text, "out_core_tiancut")
    assert [line_of(oc, n).split()[2] for n in ("X96", "X98")] == ["a_1220_n88#"] * 2
