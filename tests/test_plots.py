"""Tests of the plots' generator (benches/plots.py) and of the function deck at a code
(benches/deck.py): what each reads off a record, against signals of known answer; a missing or
garbled input, which must stop it; and one whole plot drawn from made-up runs."""
import importlib.util
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

from cgmbias.measure import MeasureError
from cgmbias.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod
    spec.loader.exec_module(mod)
    return mod


plots = load("plots")
deck = load("deck")
PlotError = plots.PlotError


def write_wrdata(path, columns: dict):
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[n], dtype=float) for n in names])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(" " + "  ".join(names) + "\n"
                    + "".join(" " + "  ".join(f"{x:.12e}" for x in r) + "\n" for r in rows))
    return path


# --- dV/dI between the points of a sweep ------------------------------------------------------

V = np.round(np.arange(1.6, 3.0001, 0.1), 3)


def test_resistance_of_a_known_slope():
    vm, r = plots.resistance_curve(V, 20e-6 + (V - 1.6) / 10e9)
    assert r == pytest.approx(np.full(14, 10e9), rel=1e-6)
    assert vm == pytest.approx(V[:-1] + 0.05)
    # half the resistance reads half, not the same
    _, r5 = plots.resistance_curve(V, 20e-6 + (V - 1.6) / 5e9)
    assert r5 == pytest.approx(np.full(14, 5e9), rel=1e-6)


def test_resistance_keeps_its_sign_and_its_place():
    # a current that falls as the voltage rises reads negative
    _, r = plots.resistance_curve(V, 20e-6 - (V - 1.6) / 10e9)
    assert r == pytest.approx(np.full(14, -10e9), rel=1e-6)
    # 20 GOhm below 2.3 V, 2 GOhm above: each step reads its own, in order
    i = 20e-6 + np.where(V <= 2.3, (V - 1.6) / 20e9, 0.7 / 20e9 + (V - 2.3) / 2e9)
    vm, r = plots.resistance_curve(V, i)
    assert r[vm < 2.3] == pytest.approx(20e9, rel=1e-6)
    assert r[vm > 2.3] == pytest.approx(2e9, rel=1e-6)


@pytest.mark.parametrize("v, i", [
    ([1.6], [20e-6]),                                   # one point
    ([1.6, 1.7, 1.7], [1e-6, 2e-6, 3e-6]),              # not rising
    ([1.6, 1.7, 1.8], [1e-6, 1e-6, 2e-6]),              # no current change: infinite
    ([1.6, 1.7, 1.8], [1e-6, np.nan, 2e-6]),            # garbled
])
def test_resistance_refuses_what_gives_none(v, i):
    with pytest.raises(MeasureError):
        plots.resistance_curve(v, i)


# --- the designed trim law -------------------------------------------------------------------

def test_designed_law_at_known_codes():
    assert plots.designed_current_ua(32) == pytest.approx(20.48)
    assert plots.designed_current_ua(0) == pytest.approx(20.48 * 60 / 92)
    assert plots.designed_current_ua(63) == pytest.approx(20.48 * 123 / 92)
    assert plots.designed_current_ua(np.array([0, 63])) == pytest.approx([13.3565, 27.3809],
                                                                          abs=1e-4)


@pytest.mark.parametrize("code", [-1, 64])
def test_designed_law_refuses_a_code_outside(code):
    with pytest.raises(MeasureError):
        plots.designed_current_ua(code)


# --- the loop gain from the loop bench's two probe spectra ----------------------------------

def probe_files(folder, vout, t):
    """Probe spectra of a known return ratio t: with the current-run voltage vi and the
    voltage-run current iv chosen, the voltage-run voltage vv follows from Tian's formula."""
    f = np.logspace(1, 10, len(t))
    d = t / (t + 1)                               # T = -1/(1 - 1/d)
    vi = 0.3 + 0.1j * np.ones_like(t)
    iv = 1e-3 - 2e-3j * np.ones_like(t)
    ii = 0.2 + 0.05j * np.ones_like(t)
    vv = (d - 2 * vi * iv - ii) / (1 - 2 * ii)
    for tag, v, i in (("10", vv, iv), ("01", vi, ii)):
        write_wrdata(folder / f"ac_{vout}_{tag}.dat",
                     {"frequency": f, "fr": f, "vre": v.real, "vim": v.imag,
                      "ire": i.real, "iim": i.imag})
    return f


def one_pole(f, a0=250.0, fp=5e4, fp2=2e8):
    return a0 / ((1 + 1j * f / fp) * (1 + 1j * f / fp2))


def test_loop_gain_reads_back_a_known_loop(tmp_path):
    f = np.logspace(1, 10, 181)
    f_file = probe_files(tmp_path, 2.0, one_pole(f))
    fr, t = plots.loop_gain(tmp_path, 2.0)
    assert fr == pytest.approx(f_file)
    assert t == pytest.approx(one_pole(f), rel=1e-9)
    # its crossover near a0 fp = 12.5 MHz, its margin 180 deg less both poles' lag there
    pm, fc = plots.m.phase_margin(fr, t)
    assert fc == pytest.approx(12.5e6, rel=0.01)
    assert pm == pytest.approx(180 - np.degrees(np.arctan(fc / 5e4) + np.arctan(fc / 2e8)),
                               abs=0.05)


def test_loop_gain_with_the_runs_swapped_reads_otherwise(tmp_path):
    f = np.logspace(1, 10, 181)
    probe_files(tmp_path, 2.0, one_pole(f))
    a, b = tmp_path / "ac_2.0_10.dat", tmp_path / "ac_2.0_01.dat"
    text_a, text_b = a.read_text(), b.read_text()
    a.write_text(text_b)
    b.write_text(text_a)
    _, t = plots.loop_gain(tmp_path, 2.0)
    assert not np.allclose(t, one_pole(f), rtol=1e-3)


def test_loop_gain_missing_or_garbled_fails(tmp_path):
    f = np.logspace(1, 10, 19)
    probe_files(tmp_path, 2.0, one_pole(f))
    with pytest.raises(MeasureError, match="missing"):
        plots.loop_gain(tmp_path, 1.6)
    (tmp_path / "ac_2.0_01.dat").write_text(" fr vre\n 1 x\n")
    with pytest.raises(MeasureError):
        plots.loop_gain(tmp_path, 2.0)


def test_loop_gain_on_other_frequencies_fails(tmp_path):
    f = np.logspace(1, 10, 19)
    probe_files(tmp_path, 2.0, one_pole(f))
    text = (tmp_path / "ac_2.0_01.dat").read_text().splitlines()
    (tmp_path / "ac_2.0_01.dat").write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(MeasureError, match="other frequencies"):
        plots.loop_gain(tmp_path, 2.0)


# --- the view and the bench's own figures ---------------------------------------------------

CELLS = """* The cells of bench rout
* out_core, extracted by Magic
.subckt out_core VDD VSS PD IREF VBP IOUT1 IOUT2 IOUT3 IOUT4
X0 VSS IREF IREF VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=12
.ends
* bm_core
.subckt bm_core VDD VSS PD VBP VBPC VBN VBNC
.ends
* pgood
.subckt pgood VDD VSS PD VBN VBP PGOOD
.ends
"""


def test_view_of_a_netlist():
    assert plots.netlist_view(CELLS) == "out_core extracted (C), the rest schematic"
    schematic = CELLS.replace("* out_core, extracted by Magic", "* out_core")
    assert plots.netlist_view(schematic) == "schematic"


def test_view_refuses_a_netlist_it_cannot_read():
    with pytest.raises(MeasureError, match="no block"):
        plots.netlist_view(".subckt a b\n.ends\n")
    with pytest.raises(MeasureError, match="does not follow"):
        plots.netlist_view(CELLS.replace(".subckt bm_core", ".subckt other"))


LOG = """note: codes run: 32, 30
note: code 32: note: least Vds - Vdsat over the sweep, IOUT1 M3 (4 devices, least x): 0.716 V
note: code 32: rout_gohm 20.6058 20.6058 20.6058 20.6101
note: code 30: no figure: IOUT1 at 5 uA, outside 8.0..48.0 uA
note: code 30: t_settle_us 9.1, rout_gohm 21.0128 21.0128 21.0128 21.0128
rout_gohm = 20.6058
"""


def test_code_figures_reads_its_own_code():
    assert plots.code_figures(LOG, 32) == {"rout_gohm": [20.6058, 20.6058, 20.6058, 20.6101]}
    assert plots.code_figures(LOG, 30) == {"t_settle_us": [9.1],
                                           "rout_gohm": [21.0128] * 4}


def test_code_figures_missing_or_garbled_fails():
    with pytest.raises(MeasureError, match="0 figure lines"):
        plots.code_figures(LOG, 7)
    with pytest.raises(MeasureError, match="does not read"):
        plots.code_figures("note: code 32: rout_gohm 20.6 x\n", 32)
    with pytest.raises(MeasureError, match="2 figure lines"):
        plots.code_figures(LOG + "note: code 32: rout_gohm 1 1 1 1\n", 32)
    with pytest.raises(MeasureError, match="no finite"):
        plots.code_figures("note: code 32: rout_gohm nan\n", 32)


def test_agree_catches_a_factor_of_two():
    plots.agree("x", 10.0, 10.005)
    with pytest.raises(PlotError):
        plots.agree("x", 10.0, 20.0)
    with pytest.raises(PlotError):
        plots.agree("x", -10.0, 10.0)


# --- one whole plot from made-up runs, and what stops it ----------------------------------------

def fake_rout(spec, r_gohm=10.0, printed=None):
    """A rout run folder for each corner, with a sweep of known resistance."""
    i = 20e-6 + (V - 1.6) / (r_gohm * 1e9)
    line = " ".join(f"{x:g}" for x in (printed or [r_gohm] * 4))
    for corner, (temp, vdd) in zip(plots.ROUT_CORNERS, ((27, 3.3), (-40, 3.0), (125, 3.6))):
        folder = spec / "rout" / corner
        write_wrdata(folder / "code32" / "rout.dat",
                     {"v-sweep": V, **{f"vm{k}#branch": i for k in range(1, 5)}})
        (folder / "command.log").write_text(f"note: code 32: rout_gohm {line}\n")
        (folder / "cells.spice").write_text(CELLS)
        (folder / "header.spice").write_text(f".temp {temp}\n.param vdd={vdd}\n")
    return spec


def png_size(path):
    head = path.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def test_rout_plot_from_a_known_sweep(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "DOC", tmp_path / "doc")
    r = plots.plot_rout(fake_rout(tmp_path / "spec"))
    assert r["least"].startswith("least 10.00 GOhm at ")
    assert r["view"] == "out_core extracted (C), the rest schematic"
    assert png_size(r["png"]) == (600, 400)
    assert r["png"].stat().st_size < 100_000


def test_rout_plot_stops_on_a_figure_the_bench_did_not_print(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "DOC", tmp_path / "doc")
    with pytest.raises(PlotError, match="the bench printed 20"):
        plots.plot_rout(fake_rout(tmp_path / "spec", 10.0, printed=[20.0] * 4))
    assert not (tmp_path / "doc" / "rout.png").exists()


def test_rout_plot_stops_on_a_missing_run_or_file(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "DOC", tmp_path / "doc")
    spec = fake_rout(tmp_path / "spec")
    (spec / "rout" / "slow" / "code32" / "rout.dat").unlink()
    with pytest.raises(MeasureError, match="missing"):
        plots.plot_rout(spec)
    (spec / "rout" / "fast" / "command.log").unlink()
    with pytest.raises(PlotError, match="run is missing"):
        plots.run_folder(spec, "rout", "fast")
    assert not (tmp_path / "doc" / "rout.png").exists()


def test_rout_plot_stops_on_a_negative_resistance(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "DOC", tmp_path / "doc")
    with pytest.raises(PlotError, match="not positive"):
        plots.plot_rout(fake_rout(tmp_path / "spec", -10.0))


def test_unknown_plot_name_is_refused():
    assert plots.main(["nonsense"]) == 2


# --- the function deck at the code that --at code=N sets --------------------------------------

@pytest.mark.parametrize("raw, code", [(None, None), ("0.0", 0), ("63", 63), ("8.0", 8)])
def test_code_from_env(raw, code):
    env = {} if raw is None else {"SIGNOFF_CODE": raw}
    assert deck.code_from_env(env) == code


@pytest.mark.parametrize("raw", ["64", "-1", "1.5", "x", ""])
def test_code_from_env_refuses_what_is_no_code(raw):
    with pytest.raises(SpiceError):
        deck.code_from_env({"SIGNOFF_CODE": raw})


# --- the gm plot's spread over temperature ---------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_gm_spread_known_answer_in_both_orders(order):
    gm = [102.0, 101.0, 100.0, 97.0, 94.0][::order]      # 27 C stays in the middle
    assert plots.gm_spread(gm) == pytest.approx(8.0)


@pytest.mark.parametrize("gm", [[100.0] * 4, [100.0, 0.0, 100.0, 90.0, 80.0],
                                [100.0, float("nan"), 100.0, 90.0, 80.0]])
def test_gm_spread_refuses_what_is_no_curve(gm):
    with pytest.raises(PlotError):
        plots.gm_spread(gm)
