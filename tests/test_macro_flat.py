"""Tests of the benches on the whole macro flat (one subcircuit cgm_bias in the sign-off's
netlist, as a macro drawn as one cell is handed over): the bench rule's device finder with VBP
found as M7's gate (cgmbias/loopcut.py output_cells, cgmbias/bench.py rule_probes), the decks
that then include no top, and the loop cut. The case tests/cases/macro_flat.spice is generated
by tests/extracted_style.py --macro --fingers; its known answer (in its header) comes from the
schematic's device names, which the finder never reads."""
import re
import sys
from pathlib import Path

import pytest

from cgmbias import bench, loopcut
from cgmbias.loopcut import CutError
from cgmbias.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
MACRO = (CASES / "macro_flat.spice").read_text()
sys.path.insert(0, str(Path(__file__).parent))
import extracted_style  # noqa: E402

ROLES = ("M3", "M5", "M7")


def known(text):
    """The case's known answer: {k: {role: [device names, lower case]}}."""
    out = {}
    for mt in re.finditer(r"(?m)^\*\s+IOUT(\d)\s+(.*)$", text):
        parts = [p.split() for p in mt[2].split(";")]
        out[int(mt[1])] = {r: sorted(n.lower() for n in p) for r, p in zip(ROLES, parts)}
    assert sorted(out) == [1, 2, 3, 4]
    return out


def cells_of(text):
    return loopcut.output_cells(text, "cgm_bias", 4, vbp=None)


def device_lines(text, names):
    return [ln for ln in text.splitlines() if ln.split() and ln.split()[0].lower() in names]


def test_case_is_generated_and_says_so():
    head = MACRO.splitlines()[:3]
    assert "GENERATED" in head[0]
    assert "tests/extracted_style.py tests/cases/macro_flat.spice --macro --fingers" in head[1]


def test_flat_macro_known_devices():
    ans = known(MACRO)
    cells = cells_of(MACRO)
    assert len(cells) == 4
    nets = []
    for k, c in enumerate(cells, start=1):
        assert [len(c[r]) for r in ROLES] == [4, 2, 11]
        for r in ROLES:
            assert sorted(f.name for f in c[r]) == ans[k][r], (k, r)
            assert all(f.path == () for f in c[r])
        assert c["x"] == f"xout_x{k}_x"                   # labelled in the drawing
        assert re.match(r"^a_n?\d+_n?\d+#$", c["g"])       # unlabelled
        nets += [c["x"], c["g"]]
    assert len(set(nets)) == 8                             # X and G: eight distinct nets
    gates = {f.g for c in cells for f in c["M7"]}
    assert len(gates) == 1 and re.match(r"^a_n?\d+_n?\d+#$", gates.pop())   # VBP, unlabelled


def test_rule_probes_on_the_flat_macro(tmp_path):
    net = tmp_path / "macro.spice"
    net.write_text(MACRO)
    p = bench.rule_probes(net)
    ans = known(MACRO)
    assert sorted(p.roles) == ["IOUT1", "IOUT2", "IOUT3", "IOUT4"]
    assert p.summary() == "M3 4, M5 2, M7 11"
    m5 = sorted(p.roles["IOUT2"]["M5"])
    assert m5 == sorted(f"m.xdut.{n}.msky130_fd_pr__nfet_g5v0d10v5" for n in ans[2]["M5"])
    m7 = p.roles["IOUT4"]["M7"][0]
    assert re.match(r"^m\.xdut\.x\d+\.msky130_fd_pr__pfet_g5v0d10v5$", m7)   # no block in the path


@pytest.mark.parametrize("cell", [1, 3, 4])
def test_one_cells_m7_gated_elsewhere_fails(tmp_path, cell):
    """Every M7 device of one cell on another gate net: the cells disagree on VBP."""
    names = set(known(MACRO)[cell]["M7"])
    text = MACRO
    for ln in device_lines(MACRO, names):
        tok = ln.split()
        tok[2] = "xout_GL"
        text = text.replace(ln + "\n", " ".join(tok) + "\n")
    with pytest.raises(CutError, match="different nets"):
        cells_of(text)
    net = tmp_path / "macro.spice"
    net.write_text(text)
    with pytest.raises(SpiceError, match="bench rule's devices.*no one VBP"):
        bench.rule_probes(net)


@pytest.mark.parametrize("cell", [2, 4])
def test_one_m7_finger_gated_elsewhere_fails(cell):
    """One of a cell's eleven M7 devices on another gate net: two candidates for VBP."""
    ln = device_lines(MACRO, {known(MACRO)[cell]["M7"][0]})[0]
    tok = ln.split()
    tok[2] = "VDD"
    with pytest.raises(CutError, match=f"IOUT{cell}: the pfets on G .* 2 nets"):
        cells_of(MACRO.replace(ln, " ".join(tok)))


def test_a_cell_without_m7_fails():
    names = set(known(MACRO)[3]["M7"])
    text = "\n".join(ln for ln in MACRO.splitlines() if ln not in device_lines(MACRO, names))
    with pytest.raises(CutError, match="IOUT3 has no M7"):
        cells_of(text)


@pytest.mark.parametrize("cell", [1, 2])
def test_an_output_without_nfet_fails(tmp_path, cell):
    names = set(known(MACRO)[cell]["M5"])
    text = "\n".join(ln for ln in MACRO.splitlines() if ln not in device_lines(MACRO, names))
    with pytest.raises(CutError, match=f"no cascode \\(M5\\) on IOUT{cell}"):
        cells_of(text)
    net = tmp_path / "macro.spice"
    net.write_text(text)
    with pytest.raises(SpiceError, match=f"IOUT{cell}"):
        bench.rule_probes(net)


def test_flat_out_core_still_needs_its_vbp_port():
    """out_core keeps its port VBP as M7's gate: the hierarchical finder is unchanged."""
    text = extracted_style.flat_out_core(True)
    assert [len(c["M7"]) for c in loopcut.output_cells(text)] == [11] * 4
    with pytest.raises(CutError, match="no port VBP"):
        loopcut.output_cells(text.replace(" VBP ", " VBX ", 1))


# --- the same roles, hierarchical and flat -------------------------------------------------------

def signoff_form(tmp_path, leaves):
    """The leaf blocks in one file, as the sign-off gives them for signoff/cgm_bias.toml."""
    texts = []
    for c in leaves:
        t = (ROOT / "netlist" / f"{c}.spice").read_text()
        texts.append(t.replace(".include rc_cell.spice",
                               (ROOT / "netlist" / "rc_cell.spice").read_text()))
    net = tmp_path / "cells.spice"
    net.write_text("\n".join(texts))
    return net


def test_hierarchical_and_flat_schematic_find_the_same_roles(tmp_path):
    hier = bench.rule_probes(signoff_form(tmp_path, extracted_style.LEAVES))
    assert hier.roles["IOUT3"]["M7"] == ["m.xdut.xout.x3.xm7.msky130_fd_pr__pfet_g5v0d10v5"]
    flat = tmp_path / "flat.spice"
    text, ans = extracted_style.flat_macro()
    flat.write_text(text)
    got = bench.rule_probes(flat)
    assert got.summary() == hier.summary() == "M3 1, M5 1, M7 1"
    for k in range(1, 5):
        for r in ROLES:
            kind = "p" if r == "M7" else "n"
            assert got.roles[f"IOUT{k}"][r] == [
                f"m.xdut.{ans[k][r][0].lower()}.msky130_fd_pr__{kind}fet_g5v0d10v5"]


def test_generator_keeps_every_device(tmp_path):
    """The flat macro (no fingers) holds the hierarchical schematic's kit MOS, kind by kind."""
    hier = signoff_form(tmp_path, extracted_style.LEAVES).read_text()
    subs, _ = loopcut.parse(hier + (ROOT / "netlist" / "cgm_bias.spice").read_text())
    want = loopcut.flatten(subs, "cgm_bias")
    flat, _ = loopcut.parse(extracted_style.flat_macro()[0])
    got = loopcut.flatten(flat, "cgm_bias")
    assert sorted((f.kind, f.model) for f in got) == sorted((f.kind, f.model) for f in want)
    assert len(want) > 100
    ports = {"vdd", "vss", "en", "pgood", "outok", *(f"trim{k}" for k in range(6)),
             *(f"iout{k}" for k in range(1, 5))}
    inner = {n for f in got for n in (f.d, f.g, f.s, f.b)} - ports
    assert "vbp" not in inner and all(re.match(r"^(a_n?\d+_n?\d+#|x\w+_\w+)$", n) for n in inner)


def test_generator_refuses_fingers_on_extracted_leaves(tmp_path):
    with pytest.raises(ValueError, match="fingers"):
        extracted_style.flat_macro(tmp_path, fingers=True)
    with pytest.raises(FileNotFoundError):
        extracted_style.flat_macro(tmp_path / "none")


# --- the decks: no second top ---------------------------------------------------------------------

def test_decks_on_the_flat_macro_include_no_top(tmp_path):
    net = tmp_path / "macro.spice"
    net.write_text(MACRO)
    probes = bench.rule_probes(net)
    assert bench.has_own_top(net)
    assert bench.top_text_for(net) == ""
    for text in (bench.deck(tmp_path / "h.spice", net, bench.HELD_OUTPUTS, "t", probes),
                 bench.plain_deck(ROOT / "benches" / "psrr.sp", tmp_path / "h.spice", net,
                                  probes, 30)):
        lines = text.splitlines()
        assert not any("cgm_bias.spice" in ln for ln in lines)
        assert sum(ln == f".include {net}" for ln in lines) == 1
        assert probes.save_lines().splitlines()[0] in lines


def test_decks_on_the_leaves_include_the_top_once(tmp_path):
    net = signoff_form(tmp_path, extracted_style.LEAVES)
    probes = bench.rule_probes(net)
    assert not bench.has_own_top(net)
    for text in (bench.deck(tmp_path / "h.spice", net, bench.HELD_OUTPUTS, "t", probes),
                 bench.plain_deck(ROOT / "benches" / "psrr.sp", tmp_path / "h.spice", net,
                                  probes, 30)):
        assert sum(ln == f".include {bench.TOP}" for ln in text.splitlines()) == 1


def test_a_flat_macro_with_its_ports_in_another_order_fails(tmp_path):
    net = tmp_path / "macro.spice"
    net.write_text(MACRO.replace(" IOUT1 IOUT2 ", " IOUT2 IOUT1 ", 1))
    with pytest.raises(SpiceError, match="connects by position"):
        bench.has_own_top(net)
    with pytest.raises(SpiceError, match="connects by position"):
        bench.rule_probes(net)


def test_a_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        bench.has_own_top(tmp_path / "none.spice")
    net = tmp_path / "macro.spice"
    net.write_text(MACRO.replace(".ends cgm_bias", ""))
    with pytest.raises(SpiceError, match="no .ends"):
        bench.has_own_top(net)


def test_kick_on_the_flat_macro_fails_plainly(tmp_path):
    net = tmp_path / "macro.spice"
    net.write_text(MACRO)
    with pytest.raises(SpiceError, match="no startup block"):
        bench.kick_probes(net)


def test_loop_cut_on_the_flat_macro():
    """benches/loop.py's cut on the whole macro flat: four loops, each in cgm_bias itself, M4's
    two fingers moved."""
    for k in range(4):
        c = loopcut.cut(MACRO, "cgm_bias", k, expect=4)
        assert c.path == [] and c.out == f"iout{k + 1}" and len(c.devices) == 2
        assert c.names("xdut") == (f"xdut.tian{k + 1}_fwd", f"v.xdut.vtian{k + 1}")
        subs, _ = loopcut.parse(c.text)
        assert sum(ln.startswith("Vtian") for ln in subs["cgm_bias"].body) == 1
