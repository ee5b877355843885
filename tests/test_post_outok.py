"""Tests of the diagnostic mode's figures (cgmbias/measure.py first_crossing, the vdd_min of
lowest_high_supply and deviation_while_high; cgmbias/post.py outok_false, outok_detect,
outok_order, and the mode's supply current) on made-up records in the form the decks write:
known answers, both edges and both orders, the bench rule, missing or garbled input."""
import json

import numpy as np
import pytest

from cgmbias import measure as m
from cgmbias import post
from test_post_short_gm import ROLES, dead, figures, margins, printed_no_figure, write


# --- first_crossing -------------------------------------------------------------------------

def square(t):
    """1 V from 2 to 5 us, else 0 (edges 1 ns wide)."""
    return np.interp(t, [0, 2e-6, 2.001e-6, 5e-6, 5.001e-6, 10e-6], [0, 0, 1, 1, 0, 0])


def test_first_crossing_known_edges():
    t = np.linspace(0, 10e-6, 10001)
    v = square(t)
    assert m.first_crossing(t, v, 0.5, 1e-6, 9e-6, rising=True) == pytest.approx(1.0005e-6)
    assert m.first_crossing(t, v, 0.5, 1e-6, 9e-6, rising=False) == pytest.approx(4.0005e-6)
    # the edge sought is the one asked for, not the other: from 3 us the first rise is none
    assert m.first_crossing(t, v, 0.5, 3e-6, 9e-6, rising=True) is None
    # a reference array (VDD/2) as well as a number
    assert m.first_crossing(t, v, np.full_like(t, 0.5), 1e-6, 9e-6, True) == pytest.approx(1.0005e-6)


def test_first_crossing_bad_input_fails():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(m.MeasureError):
        m.first_crossing(t, square(t), 0.5, 5e-6, 20e-6, True)     # window past the record
    with pytest.raises(m.MeasureError):
        m.first_crossing(t, square(t)[:-1], 0.5, 0, 9e-6, True)     # short array
    with pytest.raises(m.MeasureError):
        m.first_crossing(t, np.where(t > 5e-6, np.nan, 1.0), 0.5, 0, 9e-6, True)


def test_vdd_floor_of_a_logic_level():
    # microvolt ringing at the start reads "high" by the bare rule, not above a 10 mV floor
    vdd = np.concatenate([[3e-5, 4e-5], np.linspace(0.01, 3.3, 300)])
    ok = np.where(vdd > 2.6, vdd, 0.0)
    ok[0] = 5e-5
    assert m.lowest_high_supply(vdd, ok) == pytest.approx(3e-5)
    assert m.lowest_high_supply(vdd, ok, 0.01) == pytest.approx(vdd[vdd > 2.6].min())


# --- the mode's benches ---------------------------------------------------------------------

def outok_false_record(trip=1.0, dip_at=None):
    t = np.linspace(0, 180e-6, 18001)
    vs = np.interp(t, [0, 40e-6, 50e-6, 120e-6, 160e-6, 170e-6, 180e-6],
                   [2.0, 2.0, 3.0, 1.6, 0.8, 2.0, 2.0])
    vdd = np.full_like(t, 3.3)
    ok = np.where(vs > trip, 3.3, 0.0)
    if dip_at is not None:
        ok = np.where(np.abs(t - dip_at) < 0.5e-6, 1.0, ok)
    cols = {"time": t, "v(vdd)": vdd, "v(outok)": ok, "v(outs)": vs}
    for k in range(1, 5):
        cols[f"i(vm{k})"] = np.full_like(t, 20e-6)
    margins(cols, len(t))
    return cols


def test_outok_false_known_answer(tmp_path, capsys):
    write(tmp_path, "outok_false.dat", outok_false_record(trip=1.0))
    post.outok_false(tmp_path)
    f = figures(capsys)
    assert f["outok_min_frac"] == [pytest.approx(1.0)]
    assert f["outok_trip_v"] == [pytest.approx(1.0, abs=0.002)]
    # a false flag at 1.9 V inside the range: OUTOK at 1 V of 3.3
    write(tmp_path, "outok_false.dat", outok_false_record(trip=1.0, dip_at=100e-6))
    post.outok_false(tmp_path)
    assert figures(capsys)["outok_min_frac"] == [pytest.approx(1.0 / 3.3)]


def test_outok_false_never_trips_and_dead_output(tmp_path, capsys):
    write(tmp_path, "outok_false.dat", outok_false_record(trip=0.5))
    post.outok_false(tmp_path)
    out = capsys.readouterr().out
    assert "no figure: OUTOK did not fall" in out and "outok_trip_v" not in post.parse_figures(out)
    write(tmp_path, "outok_false.dat", dead(outok_false_record(), 2))
    post.outok_false(tmp_path)
    assert printed_no_figure(capsys)


def detect_record(t_flag=0.5e-6, t_clear=0.2e-6, skip=None, shift=0.0):
    t = np.linspace(0, 360e-6, 72001)
    ok = np.full_like(t, 3.3)
    outs = [np.full_like(t, 20e-6 + 0.1e-6 * k) for k in range(1, 5)]
    for n, (k, te, tr) in enumerate(post.DETECT_EVENTS, start=1):
        if n != skip:
            ok = np.where((t >= te + t_flag) & (t < tr + t_clear), 0.0, ok)
        outs[k - 1] = np.where((t >= te) & (t < tr), 0.0, outs[k - 1])
        for j in range(4):
            if n == 1 and j != k - 1:     # a lasting shift of the others after the first event
                outs[j] = np.where(t >= te, outs[j] * (1 + shift), outs[j])
    cols = {"time": t, "v(vdd)": np.full_like(t, 3.3), "v(outok)": ok}
    for k in range(1, 5):
        cols[f"i(vm{k})"] = outs[k - 1]
    margins(cols, len(t))
    return cols


def test_outok_detect_known_answer(tmp_path, capsys):
    write(tmp_path, "outok_detect.dat", detect_record(t_flag=0.5e-6, t_clear=2e-6))
    post.outok_detect(tmp_path)
    f = figures(capsys)
    assert f["t_flag_us"] == [pytest.approx(0.5, abs=0.01)] * 8
    assert f["t_clear_us"] == [pytest.approx(2.0, abs=0.01)] * 8
    assert max(f["shift_pct"]) < 1e-9


def test_outok_detect_shift_of_the_others(tmp_path, capsys):
    write(tmp_path, "outok_detect.dat", detect_record(shift=0.002))
    post.outok_detect(tmp_path)
    # the first event shifts the others by 0.2 % for good: it reads 0.2 %, and so does every
    # later event's (against the values settled before the first), never twice it
    assert figures(capsys)["shift_pct"] == [pytest.approx(0.2, rel=1e-6)] * 8


def test_outok_detect_missed_event_prints_no_flag_time(tmp_path, capsys):
    write(tmp_path, "outok_detect.dat", detect_record(skip=6))
    post.outok_detect(tmp_path)
    out = capsys.readouterr().out
    assert "no figure: event 6 (IOUT2)" in out
    assert "t_flag_us" not in post.parse_figures(out)


def test_outok_detect_missing_file_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        post.outok_detect(tmp_path)


M3 = {f"IOUT{k}": [f"m.x{k}.m3a", f"m.x{k}.m3b"] for k in range(1, 5)}


def order_record(fall_at_drop_pct=0.5):
    """Each cell's M3 falls linearly from 20 uA by 10 % over its ramp; OUTOK falls when the
    ramped cell's current is fall_at_drop_pct below its regulated value."""
    t = np.linspace(0, 320e-6, 32001)
    ok = np.full_like(t, 3.3)
    cols = {"time": t, "v(vdd)": np.full_like(t, 3.3)}
    roles = json.loads(json.dumps(ROLES))
    for k, ts in post.ORDER_RAMPS:
        frac = np.clip((t - ts) / 40e-6, 0, 1) * np.where(t < ts + 45e-6, 1.0, 0.0)
        i3 = 20e-6 * (1 - 0.1 * frac)
        # two fingers, one with its drain and source exchanged (negative [id])
        cols[f"@m.x{k}.m3a[id]"] = 0.5 * i3
        cols[f"@m.x{k}.m3b[id]"] = -0.5 * i3
        tf = ts + 40e-6 * fall_at_drop_pct / 10
        ok = np.where((t >= tf) & (t < ts + 45e-6), 0.0, ok)
        roles[f"IOUT{k}"]["M3"] = M3[f"IOUT{k}"]
        cols[f"i(vm{k})"] = np.full_like(t, 20e-6)
    cols["v(outok)"] = ok
    for cell in roles.values():
        for devs in cell.values():
            for d in devs:
                cols[f"@{d}[vds]"] = np.full_like(t, 0.7)
                cols[f"@{d}[vdsat]"] = np.full_like(t, 0.3)
    return cols, roles


@pytest.mark.parametrize("drop", [0.3, 1.5])
def test_outok_order_known_answer(tmp_path, capsys, drop):
    cols, roles = order_record(drop)
    write(tmp_path, "outok_order.dat", cols, roles)
    post.outok_order(tmp_path)
    assert figures(capsys)["m3_drop_pct"] == [pytest.approx(drop, abs=0.02)] * 4


def test_outok_order_never_falls_prints_no_figure(tmp_path, capsys):
    cols, roles = order_record()
    cols["v(outok)"] = np.full_like(cols["time"], 3.3)
    write(tmp_path, "outok_order.dat", cols, roles)
    post.outok_order(tmp_path)
    out = capsys.readouterr().out
    assert "no figure: IOUT1" in out and not post.parse_figures(out)


def test_mode_current_known_answer_and_missing_list(tmp_path):
    t = np.linspace(0, 1e-6, 11)
    data = {"time": t, "@m.a[id]": np.full_like(t, 1e-6), "@m.b[id]": np.full_like(t, -0.5e-6)}
    (tmp_path / post.MODE_FILE).write_text(json.dumps(["m.a", "m.b"]))
    total = post.device_current(data, tmp_path, post.MODE_FILE, "diagnostic-mode")
    assert total == pytest.approx(np.full_like(t, 1.5e-6))
    (tmp_path / post.MODE_FILE).write_text("[]")
    with pytest.raises(m.MeasureError, match="no diagnostic-mode devices"):
        post.device_current(data, tmp_path, post.MODE_FILE, "diagnostic-mode")
    (tmp_path / post.MODE_FILE).unlink()
    with pytest.raises(m.MeasureError, match="missing"):
        post.device_current(data, tmp_path, post.MODE_FILE, "diagnostic-mode")


# --- the mode's pfets, found by their nets (cgmbias/loopcut.py mode_pfets) -------------------

def schematic_core():
    from pathlib import Path
    root = Path(__file__).resolve().parents[1]
    core = (root / "netlist" / "out_core.spice").read_text()
    return core.replace(".include rc_cell.spice", (root / "netlist" / "rc_cell.spice").read_text())


def test_mode_pfets_on_the_schematic():
    from cgmbias import loopcut
    text = schematic_core()
    found = {(f.path, f.name) for f in loopcut.mode_pfets(text)}
    # every cell's window and flag sources and its flag switch, none of its M7
    for k in range(1, 5):
        assert {((f"x{k}",), n) for n in ("xmls", "xmhs", "xmfs", "xmsl")} <= found
        assert ((f"x{k}",), "xm7") not in found
    # the AND's reference and PGOOD pull-up, and the output inverter's pfet
    assert {((), "xmar"), ((), "xmaq"), ((), "xmop")} <= found
    assert all(f.kind == "p" for f in loopcut.mode_pfets(text))


def test_mode_pfets_refuses_a_core_without_the_mode():
    from cgmbias import loopcut
    text = schematic_core()
    # drop every pfet but the cells' M7 (the core as it was before the mode)
    kept = [ln for ln in text.splitlines()
            if "pfet" not in ln or ln.split()[0].lower() == "xm7"]
    with pytest.raises(loopcut.CutError, match="no diagnostic mode"):
        loopcut.mode_pfets("\n".join(kept))


def test_logic_floor_hides_no_level_a_device_can_drive():
    # ringing through zero in the first nanoseconds (PGOOD lagging VDD) is below the floor; a
    # PGOOD driven high at 0.5 V of supply (above the floor, below any real trip) still counts
    vdd = np.concatenate([[7e-3, -3e-3, 7e-7, 2e-5], np.linspace(0.2, 3.6, 341)])
    pg = np.where(vdd > 2.5, vdd, 0.0)
    pg[:4] = [1e-3, -4e-4, 1.5e-5, 1.8e-5]
    assert m.lowest_high_supply(vdd, pg, post.LOGIC_VDD_MIN) == pytest.approx(vdd[vdd > 2.5].min())
    pg[4 + 30] = vdd[4 + 30]          # high at 0.5 V
    assert m.lowest_high_supply(vdd, pg, post.LOGIC_VDD_MIN) == pytest.approx(0.5)
    assert 0.0 < post.LOGIC_VDD_MIN < 0.45     # below every device's threshold
