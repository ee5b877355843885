"""Tests of the finders of the devices that benches read beyond the bench rule's, by their nets
(cgmbias/loopcut.py core_devices and kick_devices), on the schematics and on made-up
extracted-style cases (tests/cases/bm_core_extracted.spice, startup_extracted.spice), and of what
is read off the records with them (benches/model.py core_figures, cgmbias/post.py kick_current)."""
import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from cgmbias import bench, loopcut, measure, post
from cgmbias.loopcut import CutError
from cgmbias.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CORE_CASE = (CASES / "bm_core_extracted.spice").read_text()
KICK_CASE = (CASES / "startup_extracted.spice").read_text()


def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def names(fets):
    return sorted(f.name for f in fets)


def test_core_devices_on_the_extracted_case():
    d = loopcut.core_devices(CORE_CASE)
    assert names(d["M1"]) == ["x17", "x3"]
    assert names(d["M2"]) == ["x12", "x20", "x5", "x9"]
    assert names(d["MP1"]) == ["x1", "x14", "x22"]
    assert d["S2"] == "s2"


def test_core_devices_on_the_schematic():
    d = loopcut.core_devices((ROOT / "netlist" / "bm_core.spice").read_text())
    assert (names(d["M1"]), names(d["M2"]), names(d["MP1"]), d["S2"]) == \
        (["xm1"], ["xm2"], ["xmp1"], "s2")


@pytest.mark.parametrize("drop, role", [("X3 ", "M1"), ("X17 ", "M1"), ("X2 ", "MP1")])
def test_core_devices_with_a_role_missing_fail(drop, role):
    text = CORE_CASE
    if role == "M1":            # both M1 fingers gone
        text = "\n".join(ln for ln in text.splitlines()
                         if not ln.startswith(("X3 ", "X17 ")))
    else:                       # no cascode joins p1 to VBN: no MP1
        text = "\n".join(ln for ln in text.splitlines()
                         if not ln.startswith(("X2 ", "X15 ", "X23 ")))
    with pytest.raises(CutError, match=role):
        loopcut.core_devices(text)


def test_core_devices_refuse_an_s2_touched_by_another_device():
    # a stray nfet on s2 leaves M2's source node ambiguous
    text = CORE_CASE.replace(".ends", "X99 s2 VBNC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 "
                                      "w=1 l=1\n.ends")
    with pytest.raises(CutError, match="S2|source node"):
        loopcut.core_devices(text)


def test_kick_devices_on_the_case_and_the_schematic():
    assert names(loopcut.kick_devices(KICK_CASE)) == ["x4", "x9"]
    assert names(loopcut.kick_devices((ROOT / "netlist" / "startup.spice").read_text())) == \
        ["xmk1"]


def test_kick_devices_refuse_none_or_a_pfet():
    none = "\n".join(ln for ln in KICK_CASE.splitlines() if not ln.startswith(("X4 ", "X9 ")))
    with pytest.raises(CutError):
        loopcut.kick_devices(none)
    pfet = KICK_CASE.replace(".ends", "X99 VBP VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 "
                                      "w=1 l=1\n.ends")
    with pytest.raises(CutError):
        loopcut.kick_devices(pfet)


def test_kick_probes_seen_from_the_bench(tmp_path):
    net = tmp_path / "blocks.spice"
    net.write_text(KICK_CASE)
    got = bench.kick_probes(net)
    assert got == ["m.xdut.xsu.x4.msky130_fd_pr__nfet_g5v0d10v5",
                   "m.xdut.xsu.x9.msky130_fd_pr__nfet_g5v0d10v5"]
    net.write_text(KICK_CASE.replace("X4 VBP", "X4 vbq").replace("X9 k1 kg VBP", "X9 k1 kg vbq"))
    with pytest.raises(SpiceError):
        bench.kick_probes(net)


# --- what is read off the records --------------------------------------------------------------

def core_record(p, swap_m1=True):
    """A made-up model_core record: M1 two fingers of 4.9 uA (one with its sign exchanged), M2
    four fingers of 2.45 uA, MP1 three units of 3.2 uA (a pfet's Id is negative), R's top at
    0.1196 V; I_C settles from 9.7 uA at 20 us to 9.8 uA at 30 us."""
    t = np.linspace(0.0, 30e-6, 31)
    ramp = np.clip(t / 20e-6, 0, 1) * 0.99 + np.clip((t - 20e-6) / 10e-6, 0, 1) * 0.01
    data = {"time": t, f"v({p.s2})": 0.1196 * ramp}
    for k, d in enumerate(p.m1):
        sign = -1.0 if (swap_m1 and k == 1) else 1.0
        data[f"@{d}[id]"] = sign * 4.9e-6 * ramp
        data[f"@{d}[gm]"] = 40e-6 * np.ones_like(t)
    for d in p.m2:
        data[f"@{d}[id]"] = 2.45e-6 * ramp
        data[f"@{d}[gm]"] = 20e-6 * np.ones_like(t)
        data[f"@{d}[gmbs]"] = 4e-6 * np.ones_like(t)
    for d in p.mp1:
        data[f"@{d}[id]"] = -3.2e-6 * ramp
        data[f"@{d}[gm]"] = 16e-6 * np.ones_like(t)
    return data


def test_core_figures_known_answer(tmp_path):
    mb = model_bench()
    net = tmp_path / "blocks.spice"
    net.write_text(CORE_CASE)
    p = mb.core_probes(net)
    assert p.s2 == "xbm.s2" and len(p.m1) == 2 and len(p.m2) == 4 and len(p.mp1) == 3
    got = mb.core_figures(core_record(p), p)
    assert got["ic_a"] == pytest.approx(9.8e-6)            # both fingers, by size
    assert got["i2_a"] == pytest.approx(9.8e-6)
    assert got["r_ohm"] == pytest.approx(0.1196 / 9.8e-6)
    assert got["gm1_s"] == pytest.approx(80e-6)
    assert got["gm2_s"] == pytest.approx(80e-6)
    assert got["gmb2_s"] == pytest.approx(16e-6)
    assert got["gmp_s"] == pytest.approx(48e-6)
    assert got["idp_a"] == pytest.approx(9.6e-6)
    assert got["drift"] == pytest.approx(0.005, rel=1e-6)   # at 25 us, half of the last 1 %
    assert p.saves().count(".save") == 1 + 2 + 3 + 4


def test_core_figures_refuse_missing_or_short_records(tmp_path):
    mb = model_bench()
    net = tmp_path / "blocks.spice"
    net.write_text(CORE_CASE)
    p = mb.core_probes(net)
    data = core_record(p)
    del data[f"@{p.m2[2]}[gmbs]"]
    with pytest.raises(measure.MeasureError):
        mb.core_figures(data, p)
    short = {k: v[:20] for k, v in core_record(p).items()}      # ends at 19 us
    with pytest.raises(measure.MeasureError):
        mb.core_figures(short, p)


def test_block_deck_writes_the_saves_before_control(tmp_path):
    mb = model_bench()
    deck = mb.block_deck(ROOT / "benches" / "model_core.sp", tmp_path / "h.spice",
                         tmp_path / "n.spice", {}, ".save v(xbm.s2)\n")
    lines = deck.splitlines()
    assert lines[lines.index(".control") - 1] == ".save v(xbm.s2)"
    bad = tmp_path / "bad.sp"
    bad.write_text((ROOT / "benches" / "model_core.sp").read_text().replace(".control", "*"))
    with pytest.raises(SpiceError):
        mb.block_deck(bad, tmp_path / "h.spice", tmp_path / "n.spice", {}, ".save v(x)\n")


def test_kick_current_known_answer_and_bad_files(tmp_path):
    devs = ["m.xdut.xsu.x4.mn", "m.xdut.xsu.x9.mn"]
    t = np.array([0.0, 1e-6])
    data = {"time": t, f"@{devs[0]}[id]": np.array([1e-9, 2e-9]),
            f"@{devs[1]}[id]": np.array([-3e-9, -4e-9])}
    (tmp_path / "kick.json").write_text(json.dumps(devs))
    assert list(post.kick_current(data, tmp_path)) == pytest.approx([4e-9, 6e-9])
    (tmp_path / "kick.json").write_text(json.dumps(devs + ["m.xdut.xsu.x77.mn"]))
    with pytest.raises(measure.MeasureError):
        post.kick_current(data, tmp_path)                       # a device not in the record
    (tmp_path / "kick.json").write_text("[")
    with pytest.raises(measure.MeasureError):
        post.kick_current(data, tmp_path)                       # garbled
    (tmp_path / "kick.json").write_text("[]")
    with pytest.raises(measure.MeasureError):
        post.kick_current(data, tmp_path)                       # empty
    (tmp_path / "kick.json").unlink()
    with pytest.raises(measure.MeasureError):
        post.kick_current(data, tmp_path)                       # missing
