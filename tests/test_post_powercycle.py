"""Tests of the power-cycle bench's figures (cgmbias/post.py powercycle) on made-up records in the
form benches/powercycle.sp writes: known answers, each event's figure in its own place (a fault
in one event and then in another), the bench rule, missing or garbled input."""
import numpy as np
import pytest

from cgmbias import measure as m
from cgmbias import post
from test_post_short_gm import dead, figures, margins, printed_no_figure, write

VDD = 3.3
# the deck's supply (benches/powercycle.sp VSUP)
SUPPLY = ([0, 10, 60, 61, 63, 73, 130, 131, 331, 341, 400, 401, 403, 404, 460, 463, 465, 475,
           530], [0, VDD, VDD, 0, 0, VDD, VDD, 0, 0, VDD, VDD, 0.5, 0.5, VDD, VDD, 0, 0, VDD, VDD])


def record(trip=2.5, ok_trip=2.6, stuck=None, settle_us=4.0):
    """PGOOD = VDD above `trip`, OUTOK above `ok_trip`, else 0. stuck = (event index, level): in
    that event PGOOD and OUTOK keep `level` from its fall until VDD is back at 1 V. Each output
    is 20 uA, 0 while VDD is below 2 V, and back `settle_us` after VDD passes 2 V again."""
    # 0.05 us steps, 5 ns on the 1 us and 3 us edges (as ngspice refines its steps there)
    fine = [np.arange(a, b, 0.005) for a, b in ((60, 61), (130, 131), (400, 401), (403, 404),
                                                 (460, 463))]
    base = np.arange(0, 530.0001, 0.05)
    t = np.union1d(np.round(base, 3), np.round(np.concatenate(fine), 3)) * 1e-6
    vdd = np.interp(t, np.array(SUPPLY[0]) * 1e-6, SUPPLY[1])
    pg = np.where(vdd > trip, vdd, 0.0)
    ok = np.where(vdd > ok_trip, vdd, 0.0)
    if stuck is not None:
        k, level = stuck
        fall = post.PC_EVENTS[k][0]
        after = t >= fall
        back = np.nonzero(after & (t > post.PC_EVENTS[k][1]) & (vdd > 1.0))[0][0]
        hold = after & (t < t[back]) & (vdd < trip)
        pg = np.where(hold, level, pg)
        ok = np.where(hold, level, ok)
    low = vdd < 2.0
    # the outputs come back settle_us after the last sample below 2 V
    last_low = np.maximum.accumulate(np.where(low, t, -1.0))
    on = (~low) & (t - last_low >= settle_us * 1e-6)
    cols = {"time": t, "v(vdd)": vdd, "v(pgood)": pg, "v(outok)": ok}
    for k in range(1, 5):
        cols[f"i(vm{k})"] = np.where(on, 20e-6 + 0.1e-6 * k, 0.0)
    margins(cols, len(t))
    return cols


def ramp_time(level):
    """From the start of a 10 us ramp to VDD at `level`."""
    return 10.0 * level / VDD


def test_powercycle_known_answer(tmp_path, capsys):
    write(tmp_path, "powercycle.dat", record(trip=2.5, ok_trip=2.6))
    post.powercycle(tmp_path)
    f = figures(capsys)
    assert f["pc_pg_v"] == [pytest.approx(2.5, abs=0.02)] * 4
    assert f["pc_outok_v"] == [pytest.approx(2.6, abs=0.02)] * 4
    # three 10 us ramps: PGOOD high where VDD passes 2.5 V, 7.58 us in
    assert f["pc_pgood_us"] == [pytest.approx(ramp_time(2.5), abs=0.03)] * 3
    # the outputs back 4 us after VDD passes 2 V (6.06 us into the ramp)
    assert f["pc_settle_us"] == [pytest.approx(ramp_time(2.0) + 4.0, abs=0.06)] * 3


@pytest.mark.parametrize("event", [0, 1, 2, 3])
def test_a_stuck_flag_reads_in_its_own_event(tmp_path, capsys, event):
    # PGOOD and OUTOK left at 0.4 V through one event's collapse: that event alone reads high
    # down to VDD = 0.1 V (or, for the dip to 0.5 V, at 0.5 V), the others at their trips
    write(tmp_path, "powercycle.dat", record(stuck=(event, 0.4)))
    post.powercycle(tmp_path)
    f = figures(capsys)
    for name, trip in (("pc_pg_v", 2.5), ("pc_outok_v", 2.6)):
        got = f[name]
        assert len(got) == 4
        low = 0.5 if event == 2 else 0.1
        assert got[event] == pytest.approx(low, abs=0.04)
        assert [g for k, g in enumerate(got) if k != event] == [pytest.approx(trip, abs=0.02)] * 3


def test_powercycle_slower_settling_reads_longer(tmp_path, capsys):
    write(tmp_path, "powercycle.dat", record(settle_us=8.0))
    post.powercycle(tmp_path)
    assert figures(capsys)["pc_settle_us"] == [pytest.approx(ramp_time(2.0) + 8.0, abs=0.06)] * 3


def test_powercycle_worse_of_two_codes():
    for runs in ([{"pc_pg_v": [2.5, 0.1]}, {"pc_pg_v": [2.4, 2.6]}],
                 [{"pc_pg_v": [2.4, 2.6]}, {"pc_pg_v": [2.5, 0.1]}]):
        assert post.combine_worse(runs)[0] == {"pc_pg_v": [2.4, 0.1]}
    for runs in ([{"pc_pgood_us": [7.0, 9.0]}, {"pc_pgood_us": [8.0, 6.0]}],
                 [{"pc_pgood_us": [8.0, 6.0]}, {"pc_pgood_us": [7.0, 9.0]}]):
        assert post.combine_worse(runs)[0] == {"pc_pgood_us": [8.0, 9.0]}


def test_powercycle_dead_output_gives_no_figure(tmp_path, capsys):
    write(tmp_path, "powercycle.dat", dead(record(), 3))
    post.powercycle(tmp_path)
    assert printed_no_figure(capsys)


def test_powercycle_flag_never_high_fails(tmp_path):
    cols = record()
    cols["v(pgood)"] = np.zeros_like(cols["time"])
    write(tmp_path, "powercycle.dat", cols)
    with pytest.raises(m.MeasureError):
        post.powercycle(tmp_path)


def test_powercycle_missing_or_garbled_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        post.powercycle(tmp_path)                               # no data file
    cols = record()
    del cols["v(outok)"]
    write(tmp_path, "powercycle.dat", cols)
    with pytest.raises(m.MeasureError):
        post.powercycle(tmp_path)                               # a column missing
    (tmp_path / "powercycle.dat").write_text("time v(vdd)\n0 x\n")
    with pytest.raises(m.MeasureError):
        post.powercycle(tmp_path)
