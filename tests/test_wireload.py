"""cgmbias/wireload.py: the top's share of each net between the blocks."""
import pytest

from cgmbias import wireload as w

BLOCK_PORTS = {
    "bm_core": "VDD VSS PD VBP VBPC VBN VBNC",
    "startup": "VDD VSS EN VBN VBP PD",
    "trim_dac": "VDD VSS PD VBP VBPC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IREF",
    "out_core": "VDD VSS PD IREF VBP IOUT1 IOUT2 IOUT3 IOUT4 PGOOD OUTOK",
    "pgood": "VDD VSS PD VBN VBP PGOOD",
}


def block(name, lines=""):
    return f"* {name}\n.subckt {name} {BLOCK_PORTS[name]}\n{lines}.ends\n"


def macro(lines):
    return ".subckt cgm_bias VDD VSS EN\n" + lines + ".ends\n"


# every top net in the macro, a known amount to VDD and to VSS; bm_core holds part of VBP's
MACRO = macro("".join(f"Cw{k}a {n.lower()} VDD {k+1}f\nCw{k}b VSS {n.lower()} {10*(k+1)}f\n"
                      for k, n in enumerate(w.TOP_NETS)))
BLOCKS = {n: block(n) for n in BLOCK_PORTS}
BLOCKS["bm_core"] = block("bm_core", "C0 VBP VDD 0.4f\nC1 VBP n1 3e-15\nC2 VBP VBP 9f\n")


def test_known_share():
    s = w.top_share(MACRO, BLOCKS)
    # VBP is the first net: 1 fF to VDD, 10 fF to VSS in the macro; bm_core holds 0.4 and 3
    assert s["VBP"][0] == pytest.approx(0.6e-15)
    assert s["VBP"][1] == pytest.approx(7e-15)
    # IREF is the last (k = 5): nothing of it in any block
    assert s["IREF"] == (pytest.approx(6e-15), pytest.approx(60e-15))


def test_pgood_is_a_net_between_pgood_and_out_core():
    """PGOOD feeds out_core's AND as well as the pin: its share is the macro's less both blocks',
    and an out_core drawn before the diagnostic mode (no port PGOOD) is refused, not read as 0."""
    s = w.top_share(MACRO, BLOCKS)
    assert list(w.TOP_NETS)[6] == "PGOOD"
    assert s["PGOOD"] == (pytest.approx(7e-15), pytest.approx(70e-15))
    blocks = dict(BLOCKS)
    blocks["pgood"] = block("pgood", "C0 PGOOD VSS 2f\nC1 VDD PGOOD 0.5f\n")
    s = w.top_share(MACRO, blocks)
    assert s["PGOOD"] == (pytest.approx(6.5e-15), pytest.approx(68e-15))
    blocks["out_core"] = ("* out_core\n"
                          ".subckt out_core VDD VSS PD IREF VBP IOUT1 IOUT2 IOUT3 IOUT4\n.ends\n")
    with pytest.raises(w.WireLoadError, match="out_core's extraction has no port PGOOD"):
        w.top_share(MACRO, blocks)


def test_to_vdd_and_rest_not_swapped_in_either_order():
    a = w.split(w.caps("C1 x VDD 2f\nC2 x VSS 5f\n"), "X")
    b = w.split(w.caps("C2 VSS x 5f\nC1 VDD x 2f\n"), "X")
    assert a == b == (pytest.approx(2e-15), pytest.approx(5e-15))


def test_net_missing_from_macro_fails():
    no_iref = "".join(ln + "\n" for ln in MACRO.splitlines() if "iref" not in ln)
    with pytest.raises(w.WireLoadError, match="IREF is in no capacitor line"):
        w.top_share(no_iref, BLOCKS)


def test_block_without_the_port_fails():
    blocks = dict(BLOCKS)
    blocks["pgood"] = "* pgood\n.subckt pgood VDD VSS PD VBN PGOOD\n.ends\n"
    with pytest.raises(w.WireLoadError, match="pgood.*VBP"):
        w.top_share(MACRO, blocks)


def test_missing_block_fails():
    blocks = dict(BLOCKS)
    del blocks["startup"]
    with pytest.raises(w.WireLoadError, match="startup"):
        w.top_share(MACRO, blocks)


def test_garbled_capacitor_line_fails():
    with pytest.raises(w.WireLoadError):
        w.caps("C1 a b\n")
    with pytest.raises(w.WireLoadError):
        w.caps("C1 a b lots\n")


def test_block_file_without_a_subcircuit_fails():
    with pytest.raises(w.WireLoadError, match="one .subckt"):
        w.ports("* nothing here\nC1 a b 1f\n")
