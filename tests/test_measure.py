"""Tests of the bench measurements (cgmbias/measure.py): known answers, order, bad input."""
import json
import math

import numpy as np
import pytest

from cgmbias import measure as m
from cgmbias.measure import MeasureError

CASES = __import__("pathlib").Path(__file__).parent / "cases"


# --- reading ngspice's wrdata ---------------------------------------------------------------

def test_read_wrdata_known_file():
    d = m.read_wrdata(CASES / "wrdata_small.dat")
    assert list(d) == ["time", "i(vo1)", "@m.xdut.xm3[vds]", "@m.xdut.xm3[vdsat]"]
    assert d["time"][-1] == pytest.approx(2e-6)
    assert d["i(vo1)"][1] == pytest.approx(20.5e-6)


@pytest.mark.parametrize("text", ["", "time v(a)\n", "time v(a)\n0 1\n1\n", "time v(a)\n0 x\n",
                                  "time v(a)\n0 nan\n"])
def test_read_wrdata_garbled_fails(tmp_path, text):
    p = tmp_path / "bad.dat"
    p.write_text(text)
    with pytest.raises(MeasureError):
        m.read_wrdata(p)


def test_read_wrdata_names_as_the_decks_use_them(tmp_path):
    p = tmp_path / "all.dat"
    p.write_text(" time vm1#branch vdd time\n 0 1e-6 3.3 0\n 1e-6 2e-6 3.3 1e-6\n")
    d = m.read_wrdata(p)
    assert list(d) == ["time", "i(vm1)", "v(vdd)"]
    p.write_text(" time vdd time\n 0 3.3 0\n 1e-6 3.3 2e-6\n")
    with pytest.raises(MeasureError, match="two different"):
        m.read_wrdata(p)


def test_read_wrdata_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        m.read_wrdata(tmp_path / "none.dat")


def test_column_missing_fails():
    with pytest.raises(MeasureError, match="no vector"):
        m.column({"time": np.zeros(2)}, "i(vo1)")


# --- averages and ripple --------------------------------------------------------------------

def test_window_mean_of_a_ramp():
    t = np.linspace(0, 10, 101)
    assert m.window_mean(t, 2 * t, 2.0, 4.0) == pytest.approx(6.0)
    assert m.window_mean(t, 2 * t, 2.05, 4.05) == pytest.approx(6.1)


def test_window_outside_record_fails():
    t = np.linspace(0, 10, 11)
    with pytest.raises(MeasureError):
        m.window_mean(t, t, 5, 11)
    with pytest.raises(MeasureError):
        m.window_mean(t, t, 5, 5)


def triangle(t, t_mid, half_base, height):
    return height * np.clip(1 - np.abs(t - t_mid) / half_base, 0, None)


@pytest.mark.parametrize("order", [0, 1])
def test_peak_and_time_above_of_two_unequal_pulses_in_both_orders(order):
    t = np.linspace(0, 100e-6, 10001)
    mids = (20e-6, 70e-6) if order == 0 else (70e-6, 20e-6)
    y = 64e-6 + triangle(t, mids[0], 4e-6, 300e-6) + triangle(t, mids[1], 2e-6, 100e-6)
    peak, at = m.window_peak(t, y, 0, 100e-6)
    assert peak == pytest.approx(364e-6, rel=1e-6)
    assert at == pytest.approx(mids[0], abs=0.02e-6)
    # above 128 uA (twice the settled 64): the big pulse for 2 x 4 us x (1 - 64/300), the small
    # one for 2 x 2 us x (1 - 64/100)
    want = 8e-6 * (1 - 64 / 300) + 4e-6 * (1 - 64 / 100)
    assert m.time_above(t, y, 128e-6, 0, 100e-6) == pytest.approx(want, rel=1e-3)
    # a window that holds only the small pulse reads it alone
    w = (mids[1] - 10e-6, mids[1] + 10e-6)
    assert m.window_peak(t, y, *w)[0] == pytest.approx(164e-6, rel=1e-6)


def test_peak_and_time_above_refuse_bad_windows_and_data():
    t = np.linspace(0, 10, 11)
    with pytest.raises(MeasureError):
        m.window_peak(t, t, 5, 11)
    with pytest.raises(MeasureError):
        m.time_above(t, t, 3.0, 6, 5)
    with pytest.raises(MeasureError):
        m.time_above(t, np.where(t > 5, np.nan, t), 3.0, 0, 10)
    with pytest.raises(MeasureError):
        m.time_above(t, t, float("nan"), 0, 10)
    assert m.time_above(t, t, 20.0, 0, 10) == 0.0


def test_pkpk_of_a_sine():
    t = np.linspace(0, 10e-6, 10001)
    y = 20e-6 + 0.05e-6 * np.sin(2 * np.pi * 1e6 * t)
    assert m.window_pkpk(t, y, 5e-6, 10e-6) == pytest.approx(0.1e-6, rel=1e-3)
    # a factor of two in amplitude doubles it
    assert m.window_pkpk(t, 2 * y, 5e-6, 10e-6) == pytest.approx(0.2e-6, rel=1e-3)


# --- settling and the power-good edge --------------------------------------------------------

def exp_rise(t, t0, tau, final):
    return np.where(t < t0, 0.0, final * (1 - np.exp(-(t - t0) / tau)))


def test_settle_time_of_an_exponential():
    t = np.linspace(0, 50e-6, 50001)
    y = exp_rise(t, 8e-6, 1e-6, 20e-6)
    # within 10 % after ln(10) time constants
    assert m.settle_time(t, y, 20e-6, 0.1) == pytest.approx(8e-6 + math.log(10) * 1e-6, rel=1e-3)
    slow = exp_rise(t, 8e-6, 2e-6, 20e-6)
    assert m.settle_time(t, slow, 20e-6, 0.1) == pytest.approx(8e-6 + math.log(10) * 2e-6, rel=1e-3)


def test_settle_time_counts_overshoot_and_from_an_origin():
    t = np.linspace(0, 20e-6, 20001)
    y = np.where(t < 5e-6, 0.0, 20e-6) + np.where((t > 9e-6) & (t < 10e-6), 5e-6, 0.0)
    assert m.settle_time(t, y, 20e-6, 0.1) == pytest.approx(10e-6, abs=2e-9)
    assert m.settle_time(t, y, 20e-6, 0.1, t_from=2e-6) == pytest.approx(8e-6, abs=2e-9)


def test_settle_time_never_settled_fails():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError):
        m.settle_time(t, np.zeros_like(t), 20e-6, 0.1)
    with pytest.raises(MeasureError):
        m.settle_time(t, np.ones_like(t), 0.0, 0.1)


def test_time_high_rising_and_not_falling_edge():
    t = np.linspace(0, 20e-6, 2001)
    vdd = np.minimum(t / 10e-6, 1.0) * 3.3
    pg = np.where(t > 12e-6, vdd, 0.0)          # rises at 12 us
    assert m.time_high(t, pg, vdd / 2) == pytest.approx(12e-6, abs=2e-8)
    # a glitch high at 3 us then low again does not count; the last rise does
    pg2 = pg + np.where((t > 3e-6) & (t < 4e-6), 3.3, 0.0)
    assert m.time_high(t, pg2, vdd / 2) == pytest.approx(12e-6, abs=2e-8)
    # a falling edge (high, then low at the end) gives no figure
    with pytest.raises(MeasureError):
        m.time_high(t, np.where(t > 12e-6, 0.0, vdd), vdd / 2)


def test_lowest_high_supply():
    vdd = np.concatenate([np.linspace(0, 3.6, 361), np.linspace(3.6, 0, 361)])
    pg = np.where((vdd > 2.6) | ((vdd > 2.45) & (np.arange(722) > 361)), vdd, 0.0)
    assert m.lowest_high_supply(vdd, pg) == pytest.approx(2.46, abs=0.011)
    with pytest.raises(MeasureError, match="never"):
        m.lowest_high_supply(vdd, np.zeros_like(vdd))
    # high at 1.0 V during a glitch is found wherever it lies in the record
    pg[100] = vdd[100]
    assert m.lowest_high_supply(vdd, pg) == pytest.approx(vdd[100])
    pg2 = pg[::-1].copy()
    assert m.lowest_high_supply(vdd[::-1], pg2) == pytest.approx(vdd[100])


# --- output resistance ------------------------------------------------------------------------

def test_least_resistance_known_slopes():
    v = np.linspace(1.6, 3.0, 15)
    i = 20e-6 + (v - 1.6) / 10e9                  # 10 GOhm throughout
    assert m.least_resistance(v, i) == pytest.approx(10e9, rel=1e-6)
    # 2 GOhm above 2.5 V: the least is picked, wherever it lies
    i2 = np.where(v > 2.5, i + (v - 2.5) / 2.5e9, i)
    assert m.least_resistance(v, i2) == pytest.approx(2e9, rel=1e-3)
    i3 = np.where(v < 2.0, i + (v - 2.0) / 2.5e9, i)   # the low end worst
    assert m.least_resistance(v, i3) == pytest.approx(2e9, rel=1e-3)
    i4 = np.where(v < 2.0, i - (v - 2.0) / 2.5e9, i)   # a falling slope counts by its size
    assert m.least_resistance(v, i4) == pytest.approx(1 / 0.3e-9, rel=1e-3)


def test_least_resistance_dead_output_fails():
    v = np.linspace(1.6, 3.0, 15)
    with pytest.raises(MeasureError, match="dead"):
        m.least_resistance(v, np.zeros_like(v))
    with pytest.raises(MeasureError):
        m.least_resistance(v[:2], v[:2])


# --- loop gain and phase margin ------------------------------------------------------------------

def test_tian_gives_the_loaded_loop_gain():
    s = 2j * np.pi * np.logspace(2, 9, 300)
    A = 1000 / (1 + s / (2 * np.pi * 1e4))
    ZP = 1e5 / (1 + s * 1e5 * 1e-12)
    ZQ = 1 / (s * 1e-12) + 1e3
    t_true = A * ZQ / (ZP + ZQ)
    # solve the two probe runs with the linear equations directly
    vv, iv, vi, ii = [], [], [], []
    for a, zp, zq in zip(A, ZP, ZQ):
        # unknowns vP, vQ, i(P->Q): vP = -a vQ - zp i ; i + is = vQ/zq ; vQ = vP + vs
        for vs, is_, store in ((1, 0, "v"), (0, 1, "i")):
            M = np.array([[1, a, zp], [0, 1 / zq, -1], [-1, 1, 0]], dtype=complex)
            b = np.array([0, is_, vs], dtype=complex)
            vp, vq, i = np.linalg.solve(M, b)
            if store == "v":
                vv.append(vq); iv.append(-i)
            else:
                vi.append(vq); ii.append(-i)
    t = m.tian_loop_gain(vv, iv, vi, ii)
    assert np.allclose(t, t_true, rtol=1e-9)


def two_pole(f, a0, p1, p2):
    s = 1j * f
    return a0 / ((1 + s / p1) * (1 + s / p2))


def test_phase_margin_of_a_two_pole_loop():
    f = np.logspace(0, 9, 2000)
    # ugf ~ a0 p1 = 1e6 (p2 far away): 90 deg less atan(ugf/p2)
    t = two_pole(f, 1e4, 100.0, 1e6)
    pm, ugf = m.phase_margin(f, t)
    # exact: |T| = 1 where f^2 (1 + f^2/1e12) = 1e12 -> f = 786 kHz
    assert ugf == pytest.approx(786151, rel=2e-3)
    assert pm == pytest.approx(90 - math.degrees(math.atan(ugf / 1e6)), abs=0.05)
    # a second pole closer in lowers it: a swapped pole order would not
    pm2, _ = m.phase_margin(f, two_pole(f, 1e4, 100.0, 3e5))
    assert pm2 < pm - 10


def test_phase_margin_refuses_dead_or_inverted_loops():
    f = np.logspace(0, 9, 200)
    with pytest.raises(MeasureError):
        m.phase_margin(f, two_pole(f, 0.5, 100.0, 1e6))        # never above one
    with pytest.raises(MeasureError):
        m.phase_margin(f, -two_pole(f, 1e4, 100.0, 1e6))       # positive feedback
    with pytest.raises(MeasureError):
        m.phase_margin(f[:50], two_pole(f[:50], 1e4, 100.0, 1e6))   # sweep stops short
    with pytest.raises(MeasureError):
        m.phase_margin(f, np.full(200, np.nan + 0j))
    with pytest.raises(MeasureError):
        m.phase_margin([], [])                                     # no sweep
    with pytest.raises(MeasureError):
        m.phase_margin(f[::-1], two_pole(f, 1e4, 100.0, 1e6)[::-1])  # not a rising sweep


def piecewise_loop(points, per_segment=400):
    """A return ratio whose log |T| and phase are straight in log f between the given points
    (f, |T|, phase in deg), sampled with every point on the grid: its crossings of one, and the
    phase there, are known exactly."""
    lf = np.log10([p[0] for p in points])
    grid = np.concatenate([np.linspace(a, b, per_segment, endpoint=False)
                           for a, b in zip(lf[:-1], lf[1:])] + [lf[-1:]])
    mag = np.interp(grid, lf, np.log10([p[1] for p in points]))
    ph = np.interp(grid, lf, [p[2] for p in points])
    return 10 ** grid, 10 ** mag * np.exp(1j * np.radians(ph))


def notch_loop(ph1, ph2, ph3):
    """|T| falls through one at 1 kHz (phase ph1), rises through it again at 200 kHz (ph2, the
    far side of a notch) and falls through it at 40 MHz (ph3); the phase is flat across each
    crossing and moves between them."""
    return piecewise_loop([(10.0, 100.0, 0.0), (1e2, 10.0, ph1), (1e4, 0.1, ph1),
                           (2e4, 0.1, ph2), (2e6, 10.0, ph2), (4e6, 10.0, ph3),
                           (4e8, 0.1, ph3), (1e9, 0.05, ph3 - 10)])


CROSSINGS = [1e3, 2e5, 4e7]


def test_every_crossing_is_read():
    f, t = notch_loop(-150.0, -120.0, -100.0)
    cr = m.unity_crossings(f, t)
    assert [d for _, _, d in cr] == ["down", "up", "down"]
    assert [fc for fc, _, _ in cr] == pytest.approx(CROSSINGS, rel=1e-9)
    assert [pm for _, pm, _ in cr] == pytest.approx([30.0, 60.0, 80.0], abs=1e-9)


def test_worst_margin_at_the_first_crossing():
    f, t = notch_loop(-150.0, -120.0, -100.0)
    assert m.phase_margin(f, t) == pytest.approx((30.0, 1e3), rel=1e-9)


def test_worst_margin_at_the_last_crossing():
    f, t = notch_loop(-60.0, -90.0, -140.0)
    assert m.phase_margin(f, t) == pytest.approx((40.0, 4e7), rel=1e-9)


def test_worst_margin_at_a_rising_crossing_and_past_minus_180():
    f, t = notch_loop(-60.0, -170.0, -90.0)
    assert m.phase_margin(f, t) == pytest.approx((10.0, 2e5), rel=1e-9)
    # a phase that has lagged past -180 deg at a crossing reads negative, not as a lead
    f, t = notch_loop(-60.0, -200.0, -90.0)
    assert m.phase_margin(f, t)[0] == pytest.approx(-20.0, abs=1e-9)
    # a lead near +180 deg is as close to the critical point as a lag near -180 deg
    f, t = notch_loop(-60.0, 170.0, -90.0)
    assert m.phase_margin(f, t)[0] == pytest.approx(10.0, abs=1e-9)


def test_a_gain_that_never_crosses_fails():
    f, t = piecewise_loop([(10.0, 100.0, 0.0), (1e6, 2.0, -90.0), (1e8, 1.5, -120.0)])
    with pytest.raises(MeasureError, match="above one at the highest"):
        m.unity_crossings(f, t)
    f, t = piecewise_loop([(10.0, 0.5, 0.0), (1e8, 0.01, -90.0)])
    with pytest.raises(MeasureError, match="below one at the lowest"):
        m.phase_margin(f, t)


# --- the bench rule: live outputs and saturated devices, each role by its least device ----------

def sat(d, dev, vds, vdsat):
    d[f"@{dev}[vds]"] = np.asarray(vds, dtype=float)
    d[f"@{dev}[vdsat]"] = np.asarray(vdsat, dtype=float)


def test_saturation_margins_per_device():
    d = {}
    sat(d, "m.a.xm3", [0.0, 0.9], [0.0, 0.4])
    sat(d, "m.a.xm7", [0.0, -0.5], [0.0, -0.45])              # a pfet: both negative
    mg = m.saturation_margins(d)
    assert mg == {"m.a.xm3": pytest.approx(0.5), "m.a.xm7": pytest.approx(0.05)}
    # over the whole record the least is taken (the first row here: 0 - 0)
    assert m.saturation_margins(d, whole=True) == {"m.a.xm3": 0.0, "m.a.xm7": 0.0}


def cell_roles(n_cells=4, fingers=(4, 2, 11)):
    return {f"IOUT{k}": {r: [f"m.x{k}.{r.lower()}f{j}" for j in range(n)]
                         for r, n in zip(m.ROLES, fingers)} for k in range(1, n_cells + 1)}


def record(roles, margin=0.5, low=None):
    """Every device `margin` above its Vdsat, but those in `low` (device: margin)."""
    d = {}
    low = dict(low or {})
    for by_role in roles.values():
        for devs in by_role.values():
            for dev in devs:
                sat(d, dev, [0.3 + low.get(dev, margin)], [0.3])
    return d


@pytest.mark.parametrize("finger", [0, 3])
def test_role_margin_is_its_least_finger(finger):
    roles = cell_roles()
    dev = roles["IOUT3"]["M3"][finger]
    mg = m.role_margins(record(roles, low={dev: 0.05}), roles)
    assert mg["IOUT3"]["M3"] == (pytest.approx(0.05), dev, 4)
    assert mg["IOUT3"]["M7"] == (pytest.approx(0.5), roles["IOUT3"]["M7"][0], 11)
    why = m.check_operating_point([20.0] * 4, mg)
    assert len(why) == 1 and "IOUT3 M3" in why[0] and dev in why[0]
    assert m.check_operating_point([20.0] * 4, m.role_margins(record(roles), roles)) == []


def test_no_fixed_device_count():
    for fingers in ((1, 1, 1), (4, 2, 11), (3, 1, 7)):
        roles = cell_roles(fingers=fingers)
        assert m.check_operating_point([20.0] * 4, m.role_margins(record(roles), roles)) == []


def test_a_role_missing_or_unsaved_is_never_a_pass():
    roles = cell_roles()
    d = record(roles)
    empty = {**roles, "IOUT2": {**roles["IOUT2"], "M7": []}}
    with pytest.raises(MeasureError, match="IOUT2"):
        m.role_margins(d, empty)
    unsaved = {**roles, "IOUT4": {**roles["IOUT4"], "M5": roles["IOUT4"]["M5"] + ["m.nowhere"]}}
    with pytest.raises(MeasureError, match="no saved"):
        m.role_margins(d, unsaved)
    mg = m.role_margins(d, roles)
    del mg["IOUT4"]["M5"]
    assert any("IOUT4: M5 not judged" in w for w in m.check_operating_point([20.0] * 4, mg))
    del mg["IOUT4"]
    assert m.check_operating_point([20.0] * 4, mg)
    with pytest.raises(MeasureError):
        m.saturation_margins({"time": np.zeros(2)})
    with pytest.raises(MeasureError):
        m.saturation_margins({"@m.a.xm3[vds]": np.zeros(2)})


@pytest.mark.parametrize("currents", [[0.0, 20, 20, 20], [20, 20, 20, 0.0], [20, 50, 20, 20],
                                      [20, 20, float("nan"), 20], [20, 20, 7.9, 20]])
def test_dead_output_is_not_valid(currents):
    roles = cell_roles()
    assert m.check_operating_point(currents, m.role_margins(record(roles), roles))


def test_read_roles(tmp_path):
    p = tmp_path / "roles.json"
    roles = cell_roles(fingers=(2, 1, 11))
    p.write_text(json.dumps(roles))
    assert m.read_roles(p) == roles
    with pytest.raises(MeasureError, match="missing"):
        m.read_roles(tmp_path / "none.json")
    for bad in ("{", "[]", "{}", json.dumps({"IOUT1": {"M3": ["a"], "M5": ["b"]}}),
                json.dumps({"IOUT1": {"M3": ["a"], "M5": [], "M7": ["c"]}}),
                json.dumps({"IOUT1": {"M3": ["a"], "M5": [3], "M7": ["c"]}})):
        p.write_text(bad)
        with pytest.raises(MeasureError):
            m.read_roles(p)


# --- PGOOD's drop-out figure: outputs while PGOOD is high over the fall and rise ----------------

def fall_rise():
    """VDD 3.3 V falling to 0 over 0..1 ms and rising back over 1..2 ms; PGOOD high above 2.5 V;
    two outputs of 20 uA that sag by 1 % and 3 % for VDD below 2.8 V."""
    t = np.linspace(0, 2e-3, 20001)
    vdd = np.where(t < 1e-3, 3.3 * (1 - t / 1e-3), 3.3 * (t - 1e-3) / 1e-3)
    pg = np.where(vdd > 2.5, vdd, 0.0)
    sag = vdd < 2.8
    return t, vdd, pg, 20e-6 * (1 - 0.01 * sag), 20e-6 * (1 - 0.03 * sag)


@pytest.mark.parametrize("order", [0, 1])
def test_deviation_while_high_known_answer_both_orders(order):
    t, vdd, pg, i1, i2 = fall_rise()
    outs = [i1, i2] if order == 0 else [i2, i1]
    dev = m.deviation_while_high(t, outs, [20e-6, 20e-6], vdd, pg, 0.0, 2e-3)
    assert dev == pytest.approx(3.0, rel=1e-9)
    # against a settled value 1 % high, the 3 % sag reads 3.96 %, not 3 % nor twice it
    dev = m.deviation_while_high(t, outs, [20.2e-6, 20.2e-6], vdd, pg, 0.0, 2e-3)
    assert dev == pytest.approx(100 * (20.2 - 19.4) / 20.2, rel=1e-9)


def test_deviation_counts_only_where_pgood_is_high():
    t, vdd, pg, i1, _ = fall_rise()
    # a 50 % dip while PGOOD is low (VDD below 2.5 V) is not counted
    i3 = np.where(vdd < 2.0, 10e-6, i1)
    assert m.deviation_while_high(t, [i3], [20e-6], vdd, pg, 0.0, 2e-3) == pytest.approx(1.0)
    # the same dip with PGOOD high there is
    assert m.deviation_while_high(t, [i3], [20e-6], vdd, vdd, 0.0, 2e-3) == pytest.approx(50.0)


def test_pgood_never_high_does_not_read_zero():
    t, vdd, pg, i1, i2 = fall_rise()
    with pytest.raises(MeasureError, match="never high"):
        m.deviation_while_high(t, [i1, i2], [20e-6] * 2, vdd, np.zeros_like(t), 0.0, 2e-3)
    with pytest.raises(MeasureError, match="never high"):           # high only outside the window
        m.deviation_while_high(t, [i1], [20e-6], vdd, pg, 0.9e-3, 1.1e-3)


def test_deviation_garbled_or_missing_input_fails():
    t, vdd, pg, i1, i2 = fall_rise()
    with pytest.raises(MeasureError):
        m.deviation_while_high(t, [i1[:-1]], [20e-6], vdd, pg, 0.0, 2e-3)      # short array
    with pytest.raises(MeasureError):
        m.deviation_while_high(t, [np.where(t > 1e-3, np.nan, i1)], [20e-6], vdd, pg, 0.0, 2e-3)
    with pytest.raises(MeasureError):
        m.deviation_while_high(t, [i1, i2], [20e-6], vdd, pg, 0.0, 2e-3)       # a final missing
    with pytest.raises(MeasureError):
        m.deviation_while_high(t, [], [], vdd, pg, 0.0, 2e-3)
    with pytest.raises(MeasureError):
        m.deviation_while_high(t, [i1], [0.0], vdd, pg, 0.0, 2e-3)
    with pytest.raises(MeasureError):
        m.deviation_while_high(t, [i1], [20e-6], vdd, pg, 0.0, 3e-3)           # beyond the record


# --- two codes: parse the figures and keep the worse (cgmbias/post.py) ------------------------

from cgmbias import post  # noqa: E402


def test_parse_figures_reads_only_figure_lines():
    text = "note: code 32: x\nrout_gohm = 35.2\nrout_gohm = 7.5\nno figure: IOUT2 at 0 uA\n"
    assert post.parse_figures(text) == {"rout_gohm": [35.2, 7.5]}
    with pytest.raises(MeasureError):
        post.parse_figures("rout_gohm = abc\n")
    with pytest.raises(MeasureError):
        post.parse_figures("rout_gohm = nan\n")


@pytest.mark.parametrize("order", [0, 1])
def test_combine_worse_in_both_orders(order):
    a = {"rout_gohm": [30.0, 8.0], "t_settle_us": [12.0], "vdd_pg_v": [2.5]}
    b = {"rout_gohm": [20.0, 9.0], "t_settle_us": [14.0], "vdd_pg_v": [2.4]}
    runs = [a, b] if order == 0 else [b, a]
    worse, dropped = post.combine_worse(runs)
    assert worse == {"rout_gohm": [20.0, 8.0], "t_settle_us": [14.0], "vdd_pg_v": [2.4]}
    assert dropped == []


def test_combine_worse_drops_a_figure_missing_from_one_run():
    worse, dropped = post.combine_worse([{"ripple_uapp": [0.01] * 4}, {}])
    assert worse == {} and dropped == ["ripple_uapp"]
    worse, dropped = post.combine_worse([{"ripple_uapp": [0.01] * 4}, {"ripple_uapp": [0.02] * 3}])
    assert dropped == ["ripple_uapp"]
    with pytest.raises(MeasureError):
        post.combine_worse([])
    with pytest.raises(MeasureError, match="no rule"):
        post.combine_worse([{"mystery": [1.0]}])


@pytest.mark.parametrize("order", [0, 1])
def test_pgood_deviation_worse_is_the_larger(order):
    runs = [{"pg_dev_pct": [1.47]}, {"pg_dev_pct": [1.35]}]
    worse, dropped = post.combine_worse(runs if order == 0 else runs[::-1])
    assert worse == {"pg_dev_pct": [1.47]} and dropped == []


# --- crosstalk: what one output's short does to the others (benches/short.sp) -----------------

def dip(t, t0, depth, tau, final):
    """A step of depth (a fraction, signed) at t0 decaying with tau, on a settled value."""
    return final * (1.0 + np.where(t >= t0, depth * np.exp(-(t - t0) / tau), 0.0))


def test_crosstalk_known_answer():
    t = np.linspace(0.0, 30e-6, 30001)
    a = dip(t, 10e-6, -0.20, 1e-6, 20e-6)            # -20 %, back within 1 % at ln(20) us
    b = dip(t, 10e-6, +0.05, 2e-6, 21e-6)            # +5 %, back within 1 % at 2 ln(5) us
    x = m.crosstalk(t, [a, b], [20e-6, 21e-6], 10e-6, 30e-6)
    assert x["low_pct"] == pytest.approx(-20.0, rel=1e-3)
    assert x["high_pct"] == pytest.approx(5.0, rel=1e-3)
    assert x["t_back_s"] == pytest.approx(2e-6 * math.log(5), rel=1e-3)      # the slower one
    assert x["shift_pct"] == pytest.approx(5.0 * math.exp(-5), rel=1e-3)     # b, 10 us on


@pytest.mark.parametrize("order", [0, 1])
def test_crosstalk_takes_the_worst_output_in_either_order(order):
    t = np.linspace(0.0, 30e-6, 30001)
    outs = [dip(t, 10e-6, -0.10, 1e-6, 20e-6), dip(t, 10e-6, -0.30, 1e-6, 20e-6)]
    if order:
        outs.reverse()
    x = m.crosstalk(t, outs, [20e-6, 20e-6], 10e-6, 30e-6)
    assert x["low_pct"] == pytest.approx(-30.0, rel=1e-3)
    assert x["t_back_s"] == pytest.approx(1e-6 * math.log(30), rel=1e-3)


def test_crosstalk_refuses_unsettled_or_bad_input():
    t = np.linspace(0.0, 30e-6, 3001)
    never = dip(t, 10e-6, -0.20, 100e-6, 20e-6)      # still 16 % low at the window's end
    with pytest.raises(MeasureError):
        m.crosstalk(t, [never], [20e-6], 10e-6, 30e-6)
    ok = dip(t, 10e-6, -0.20, 1e-6, 20e-6)
    with pytest.raises(MeasureError):
        m.crosstalk(t, [ok], [20e-6], 10e-6, 40e-6)            # window past the record
    with pytest.raises(MeasureError):
        m.crosstalk(t, [ok], [20e-6], 25e-6, 30e-6)            # shift point past the window
    with pytest.raises(MeasureError):
        m.crosstalk(t, [ok], [0.0], 10e-6, 30e-6)              # no settled value
    with pytest.raises(MeasureError):
        m.crosstalk(t, [ok[:-1]], [20e-6], 10e-6, 30e-6)       # unequal lengths
