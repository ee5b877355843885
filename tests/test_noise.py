"""Tests of the output noise measurement (cgmbias/noise.py): the band integral and the spot
densities on spectra with a known answer, ngspice's noise tables read from a hand-written case
(tests/cases/noise_spectrum.dat) and from broken copies of it, the checks on the per-device
contributions, and the real deck once at the typical corner (schematic) with a dead IOUT1."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cgmbias import noise
from cgmbias.noise import NoiseError

CASES = Path(__file__).parent / "cases"
CASE = CASES / "noise_spectrum.dat"
sys.path.insert(0, str(Path(__file__).parent))
from test_bench_rule import make_copy  # noqa: E402

GRID = np.logspace(0, 7, 141)           # 1 Hz to 10 MHz, 20 points a decade, as the bench's


# --- the band integral and the spot densities -------------------------------------------------

@pytest.mark.parametrize("band", [(10, 1e6), (13.3, 7.7e5)])
def test_flat_density_integrates_to_density_times_root_bandwidth(band):
    d = 10e-12                                                  # 10 pA/sqrt(Hz)
    got = noise.rms_in_band(GRID, np.full_like(GRID, d), *band)
    assert got == pytest.approx(d * math.sqrt(band[1] - band[0]), rel=1e-9)


@pytest.mark.parametrize("band", [(10, 1e6), (13.3, 7.7e5)])
def test_one_over_f_gives_the_log_law(band):
    k = 1e-18                                                   # PSD = k / f, A^2
    got = noise.rms_in_band(GRID, np.sqrt(k / GRID), *band)
    assert got == pytest.approx(math.sqrt(k * math.log(band[1] / band[0])), rel=1e-9)
    # each decade adds the same power: 10 Hz to 1 MHz is twice 10 Hz to 1 kHz in power
    assert noise.integrate_psd(GRID, k / GRID, 10, 1e6) == pytest.approx(
        2 * noise.integrate_psd(GRID, k / GRID, 10, 1e3), rel=1e-9)


def test_rising_and_falling_slopes_are_not_swapped():
    """PSD = c f (rising) integrates to c (f2^2 - f1^2) / 2, PSD = c / f^2 to c (1/f1 - 1/f2):
    a sign of the exponent taken the wrong way round misses both by orders of magnitude."""
    c = 1e-30
    assert noise.integrate_psd(GRID, c * GRID, 100, 1e5) == pytest.approx(
        c * (1e10 - 1e4) / 2, rel=1e-9)
    assert noise.integrate_psd(GRID, c / GRID ** 2, 100, 1e5) == pytest.approx(
        c * (1 / 100 - 1 / 1e5), rel=1e-9)


def test_density_at_interpolates_as_a_power_law():
    f = np.array([1e2, 1e3, 1e4])
    d = np.sqrt(1e-18 / f)                                      # 1/f power
    assert noise.density_at(f, d, 3e3) == pytest.approx(math.sqrt(1e-18 / 3e3), rel=1e-12)
    assert noise.density_at(f, d, 1e3) == pytest.approx(math.sqrt(1e-21), rel=1e-12)


def test_band_outside_the_spectrum_or_reversed_fails():
    d = np.full_like(GRID, 1e-11)
    with pytest.raises(NoiseError, match="outside"):
        noise.rms_in_band(GRID, d, 0.5, 1e6)
    with pytest.raises(NoiseError, match="outside"):
        noise.rms_in_band(GRID, d, 10, 2e7)
    with pytest.raises(NoiseError):
        noise.rms_in_band(GRID, d, 1e6, 10)
    with pytest.raises(NoiseError, match="outside"):
        noise.density_at(GRID, d, 2e7)


@pytest.mark.parametrize("bad", [float("nan"), -1e-22, 0.0, float("inf")])
def test_nan_negative_zero_or_infinite_power_fails(bad):
    psd = np.full_like(GRID, 1e-22)
    psd[70] = bad
    with pytest.raises(NoiseError):
        noise.integrate_psd(GRID, psd, 10, 1e6)
    with pytest.raises(NoiseError):
        noise.check_psd(psd, "case")


# --- ngspice's tables ---------------------------------------------------------------------------

def test_case_table_known_answer():
    """tests/cases/noise_spectrum.dat, as ngspice's wrdata writes a noise table with sqrnoise
    (A^2/Hz at 1 V/A): 1/f from 1e-18 A^2/Hz at 1 Hz down to 1e-22 at 10 kHz, flat to 100 kHz,
    then 1/f^2. Over 10 Hz to 1 MHz by hand: 1e-18 ln(1000) + 1e-22 x 9e4 + 1e-22 x 1e5 x (1 -
    0.1) = 6.9078e-18 + 9e-18 + 9e-18 = 2.49078e-17 A^2, 4.99077 nA rms; 31.62 pA/sqrt(Hz) at
    1 kHz, 10 pA/sqrt(Hz) at 100 kHz."""
    f, psd = noise.read_spectrum(CASE)
    assert len(f) == 8 and f[0] == 1 and f[-1] == 1e7
    d = np.sqrt(psd)
    assert noise.rms_in_band(f, d, 10, 1e6) == pytest.approx(
        math.sqrt(1e-18 * math.log(1000) + 9e-18 + 9e-18), rel=1e-9)
    assert noise.rms_in_band(f, d, 10, 1e6) == pytest.approx(4.99077e-9, rel=1e-5)
    assert noise.density_at(f, d, 1e3) == pytest.approx(31.6228e-12, rel=1e-5)
    assert noise.density_at(f, d, 1e5) == pytest.approx(10e-12, rel=1e-9)


def _broken(tmp_path, line_no, new):
    lines = CASE.read_text().splitlines()
    lines[line_no] = new
    p = tmp_path / "broken.dat"
    p.write_text("\n".join(lines) + "\n")
    return p


def test_missing_table_fails(tmp_path):
    with pytest.raises(NoiseError, match="missing"):
        noise.read_spectrum(tmp_path / "none.dat")


@pytest.mark.parametrize("line_no, new, match", [
    (3, " 1.0000000000e+02  1.00000garbled-20 ", "not a number"),
    (3, " 1.0000000000e+02 ", "columns"),
    (3, " 1.0000000000e+02  nan ", "nan"),
    (3, " 1.0000000000e+02  -1.0000000000e-20 ", "non-positive"),
    (3, " 1.0000000000e+02  0.0000000000e+00 ", "non-positive"),
    (3, " 1.0000000000e+00  1.0000000000e-20 ", "increasing"),
    (0, " frequency         inoise_spectrum  ", "no column onoise_spectrum"),
    (0, " time              onoise_spectrum  ", "first column"),
])
def test_garbled_nan_or_negative_table_fails(tmp_path, line_no, new, match):
    with pytest.raises(NoiseError, match=match):
        noise.read_spectrum(_broken(tmp_path, line_no, new))


def test_two_different_columns_of_one_name_fail(tmp_path):
    p = tmp_path / "t.dat"
    p.write_text(" frequency frequency onoise_spectrum\n 1 1 1e-20\n 10 11 1e-21\n")
    with pytest.raises(NoiseError, match="two different columns"):
        noise.read_table(p)


def test_device_totals_leave_out_the_parts():
    names = ["onoise_spectrum", "onoise.m.xdut.xbm.xm1.msky130_fd_pr__nfet_g5v0d10v5",
             "onoise.m.xdut.xbm.xm1.msky130_fd_pr__nfet_g5v0d10v5.id",
             "onoise.m.xdut.xbm.xm1.msky130_fd_pr__nfet_g5v0d10v5.1overf",
             "onoise_r.xdut.xbm.xr1.rbody", "onoise_r.xdut.xbm.xr1.rbody_thermal",
             "onoise_r.xdut.xbm.xr1.rhead", "onoise_rsup", "onoise_rsup_thermal"]
    assert noise.device_totals(names) == [names[1], names[4], names[6], names[7]]
    assert [noise.is_poly_resistor(n) for n in noise.device_totals(names)] == [
        False, True, True, False]


# --- the checks on the contributions (judge), on hand-made tables -------------------------------

M1 = "onoise.m.xdut.xbm.xm1.msky130_fd_pr__nfet_g5v0d10v5"
R1 = "onoise_r.xdut.xbm.xr1.rbody"
SW = "m.xdut.xdac.xw5.msky130_fd_pr__nfet_g5v0d10v5"
F = np.logspace(0, 7, 15)
INFO = dict(code=32, temp_c=27.0, vdd_v=3.3, iout_ua=20.0)


def _tables(tmp_path, parts: dict, total=None):
    psd = _total(parts) if total is None else total
    (tmp_path / "spec.dat").write_text(
        " frequency onoise_spectrum\n" + "".join(f" {f:.10e} {p:.10e}\n" for f, p in zip(F, psd)))
    names = list(parts)
    rows = "".join(" " + " ".join(f"{v:.10e}" for v in [F[k], *(parts[n][k] for n in names)])
                   + "\n" for k in range(len(F)))
    (tmp_path / "dev.dat").write_text(" frequency " + " ".join(names) + "\n" + rows)
    return tmp_path / "spec.dat", [tmp_path / "dev.dat"]


MI1N = "onoise.m.xdut.xsu.xmi1n.msky130_fd_pr__nfet_g5v0d10v5"


def _parts(sw=1e-5, neg=0.0, res=0.4):
    """Device totals of a made-up spectrum s (shares: M1 the rest, R1 res, the switch sw, MI1N
    -neg), with the channel thermal parts (.id) of M1 (half its noise) and MI1N (all of it)."""
    s = 1e-20 / F + 1e-23
    m1 = (1 - res - sw + neg) * s
    return {M1: m1, M1 + ".id": m1 / 2, R1: res * s, "onoise." + SW: sw * s,
            MI1N: -neg * s, MI1N + ".id": -neg * s}


def _total(parts):
    return sum(v for n, v in parts.items() if not n.endswith(".id"))


def test_judge_known_shares(tmp_path):
    r = noise.judge(*_tables(tmp_path, _parts()), [SW], **INFO)
    assert r.resistor_share == pytest.approx(0.4, rel=1e-6)
    assert r.shares[M1] == pytest.approx(0.6 - 1e-5, rel=1e-6)
    assert r.switch_share == pytest.approx(1e-5, rel=1e-6)
    assert sum(r.shares.values()) == pytest.approx(1, rel=1e-9)
    assert sorted(r.shares) == sorted([M1, R1, "onoise." + SW, MI1N])
    s = 1e-20 / F + 1e-23
    assert r.irms_a == pytest.approx(noise.rms_in_band(F, np.sqrt(s), 10, 1e6), rel=1e-9)
    assert r.negative == {}


def test_judge_fails_without_resistor_noise(tmp_path):
    with pytest.raises(NoiseError, match="poly resistor"):
        noise.judge(*_tables(tmp_path, _parts(res=0.0)), [SW], **INFO)


def test_judge_negative_contributions(tmp_path):
    r = noise.judge(*_tables(tmp_path, _parts(neg=1e-4)), [SW], **INFO)
    assert list(r.negative) == [MI1N]
    assert r.negative[MI1N] == pytest.approx(1e-4, rel=1e-6)
    with pytest.raises(NoiseError, match="wrong sign"):
        noise.judge(*_tables(tmp_path, _parts(neg=2e-3)), [SW], **INFO)


def test_judge_negative_channel_part_hidden_in_a_positive_total(tmp_path):
    """The switch's channel thermal part at -2e-3 of the noise, its flicker part at +3e-3: its
    total is positive, yet the negative part is found (and the switch share counts both)."""
    p = _parts(sw=1e-3)
    p["onoise." + SW + ".id"] = -2e-3 * _total(p)
    with pytest.raises(NoiseError, match="wrong sign"):
        noise.judge(*_tables(tmp_path, p), [SW], **INFO)
    p["onoise." + SW + ".id"] = -2e-4 * _total(p)
    with pytest.raises(NoiseError, match="switches in IREF's path carry 0.0014"):
        noise.judge(*_tables(tmp_path, p), [SW], **INFO)


def test_judge_switch_share_over_the_limit_fails(tmp_path):
    with pytest.raises(NoiseError, match="switches in IREF's path"):
        noise.judge(*_tables(tmp_path, _parts(sw=2e-3)), [SW], **INFO)
    with pytest.raises(NoiseError, match="no noise contribution of the switch"):
        noise.judge(*_tables(tmp_path, _parts()), [SW, "m.xdut.xdac.xw9.m"], **INFO)


@pytest.mark.parametrize("peak_at", [3, 12])       # 10 Hz's neighbour, 1 MHz: the worst either way
def test_judge_switch_share_is_the_worst_frequency(tmp_path, peak_at):
    p = _parts(sw=1e-6)
    s = _total(p)
    p["onoise." + SW][peak_at] = 5e-4 * s[peak_at]
    p[M1][peak_at] = s[peak_at] - p[R1][peak_at] - p["onoise." + SW][peak_at]
    p[M1 + ".id"][peak_at] = p[M1][peak_at] / 2
    r = noise.judge(*_tables(tmp_path, p), [SW], **INFO)
    assert r.switch_share == pytest.approx(5e-4, rel=1e-6)


def test_judge_fails_when_parts_do_not_add_up_or_are_nan(tmp_path):
    p = _parts()
    with pytest.raises(NoiseError, match="add up"):
        noise.judge(*_tables(tmp_path, p, total=2 * _total(p)), [SW], **INFO)
    good = _total(p)
    p[R1][4] = float("nan")
    with pytest.raises(NoiseError, match="nan"):
        noise.judge(*_tables(tmp_path, p, total=good), [SW], **INFO)


def test_live_range_is_the_bench_rule_scaled_by_the_trim():
    assert noise.live_range(32) == pytest.approx((8.0, 48.0))
    assert noise.live_range(0) == pytest.approx((8.0 * 60 / 92, 48.0 * 60 / 92))
    assert noise.live_range(63) == pytest.approx((8.0 * 123 / 92, 48.0 * 123 / 92))


# --- the real deck, typical corner, schematic ---------------------------------------------------

def test_path_switches_found_by_their_nets(tmp_path):
    tmp = make_copy(tmp_path, dead=False)
    names = noise.path_switches(tmp / "cells.spice")
    assert names == [f"m.xdut.xdac.xw{k}.msky130_fd_pr__nfet_g5v0d10v5" for k in range(6)] + \
        ["m.xdut.xdac.xmpd.msky130_fd_pr__pfet_g5v0d10v5"]


def test_real_deck_at_tt(tmp_path):
    """The macro at tt, code 32: IOUT1 alive at the noise analysis's operating point (20.47 uA,
    the function bench's figure), a density of some pA/sqrt(Hz) falling from 1 kHz to 100 kHz,
    both poly resistors (the core's R and the gate line's RF) among the contributions; and the
    band's rms equal to ngspice's own integral over the same band (its noise2 plot)."""
    tmp = make_copy(tmp_path, dead=False)
    r = noise.output_noise(tmp / "header.spice", tmp / "cells.spice", tmp / "run", 32)
    assert r.iout_ua == pytest.approx(20.47, abs=0.05)
    assert not r.nodeset
    assert 5e-12 < r.spot[1e5] < r.spot[1e3] < 50e-12
    assert 1e-9 < r.irms_a < 20e-9
    assert r.shares["onoise_r.xdut.xbm.xr1.rbody"] > 0.05
    assert r.shares["onoise_r.xdut.xout.xrf.rbody"] > 0.05
    assert r.switch_share < 1e-5
    assert np.all(np.isfinite(r.density)) and len(r.freq_hz) == 141
    # ngspice's integral over 10 Hz to 1 MHz (A^2 with sqrnoise)
    deck = (tmp / "run" / "noise" / "noise.sp").read_text().replace(
        ".end\n", ".control\nset sqrnoise\nnoise v(ns) vsup dec 20 10 1meg\nsetplot noise2\n"
        "print onoise_total\n.endc\n.end\n")
    (tmp / "run" / "noise" / "check.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp / "run" / "noise",
                         capture_output=True, text=True, timeout=120).stdout
    total = [float(ln.split("=")[1]) for ln in out.splitlines() if ln.startswith("onoise_total")]
    assert len(total) == 1
    assert r.irms_a ** 2 == pytest.approx(total[0], rel=2e-3)


def test_dead_output_has_no_noise_figure(tmp_path):
    """IOUT1's mirror gate on VSS (a copy of the netlist): the operating point is dead, the
    power-up's .nodeset cannot bring it up, and no figure is given."""
    tmp = make_copy(tmp_path, dead=False)
    cells = tmp / "cells.spice"
    text = cells.read_text()
    live = "X1 VDD VSS PD GL VBP IOUT1 F1 rc_cell"
    assert text.count(live) == 1
    cells.write_text(text.replace(live, "X1 VDD VSS PD VSS VBP IOUT1 F1 rc_cell"))
    with pytest.raises(NoiseError, match="even with .nodeset"):
        noise.output_noise(tmp / "header.spice", cells, tmp / "run", 32)
    assert (tmp / "run" / "powerup" / "powerup.dat").is_file()


def test_nodeset_from_a_power_up_gives_the_live_operating_point(tmp_path):
    """The path taken when the bare operating point is dead: the node voltages at the end of a
    power-up, given as .nodeset, lead .noise to the live operating point (tt: the same IOUT1 as
    the bare one, 20.47 uA) and its tables."""
    tmp = make_copy(tmp_path, dead=False)
    header, cells = tmp / "header.spice", tmp / "cells.spice"
    nodesets = noise._power_up_nodesets(header, cells, 32, tmp / "powerup")
    assert ".nodeset v(xdut.vbp)=" in nodesets and ".nodeset v(vdd)=" in nodesets
    m5 = noise._m5_names(cells)
    iout, tables = noise._run(noise.deck(header, cells, 32, nodesets), tmp / "ns", m5, 32)
    assert iout == pytest.approx(20.47, abs=0.05)
    assert tables is not None and tables[0].is_file()


# --- drawn dummy resistor strips (both ends on one net) --------------------------------------------

RD = "onoise_r.xdut.xbm.x26.x0.rbody"


def test_shorted_resistors_found_by_their_nets(tmp_path):
    case = (CASES / "bm_core_extracted.spice").read_text()
    net = tmp_path / "cells.spice"
    net.write_text(case.replace(".ends", "X26 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 "
                                         "l=28.62\nX27 n1 VSS VSS sky130_fd_pr__res_high_po_2p85 "
                                         "l=5\n.ends"))
    assert noise.shorted_resistors(net) == ["xdut.xbm.x26"]       # not R (X25) nor X27


def test_judge_leaves_a_shorted_dummy_out_of_the_resistor_check(tmp_path):
    p = _parts()
    p[RD] = np.zeros_like(F)
    with pytest.raises(NoiseError, match="poly resistor"):
        noise.judge(*_tables(tmp_path, p), [SW], **INFO)
    r = noise.judge(*_tables(tmp_path, p), [SW], dummies=["xdut.xbm.x26"], **INFO)
    assert r.resistor_share == pytest.approx(0.4, rel=1e-6)
    # a dummy named does not excuse the real resistor
    q = _parts(res=0.0)
    q[RD] = np.zeros_like(F)
    with pytest.raises(NoiseError, match="poly resistor"):
        noise.judge(*_tables(tmp_path, q), [SW], dummies=["xdut.xbm.x26"], **INFO)
