"""Figures of the deck benches, from what each deck wrote with `wrdata` in its run folder.

    python3 -m cgmbias.post BENCH [RUN_FOLDER]       (RUN_FOLDER defaults to $SIGNOFF_DIR)

Prints each figure as "name = number". A bench whose outputs are not a valid operating point
(plan's bench rule: every output within 8 to 48 uA and M3, M5, M7 of every cell saturated, each
role by its least device) prints its reasons and no figure, so that its rows fail rather than
read a dead output as a perfect one. The devices of each role are those the bench found in its
netlist and wrote to roles.json in the run folder (cgmbias/bench.py). A missing or garbled data
or roles file is an error (exit 1).
"""
from __future__ import annotations

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure as m

N_OUT = 4
ROLES_FILE = "roles.json"        # written by cgmbias/bench.py beside the deck's data
KICK_FILE = "kick.json"          # the startup deck's kick devices, written there too
MODE_FILE = "mode.json"          # the function deck's diagnostic-mode pfets, written there too

# the function bench's timing (benches/function.sp): 10 us ramp, averaged over 70..80 us
FUNCTION_AVG = (70e-6, 80e-6)
# the psrr bench (benches/psrr.sp): 1 MHz on VDD from 40 us; pk-pk over the last 5 cycles
PSRR_WINDOW = (45e-6, 50e-6)
# the match bench (benches/match.sp): averaged over 50..60 us
MATCH_AVG = (50e-6, 60e-6)
# the startup bench (benches/startup.sp): see its header for the sequence
SU = dict(ramp_settled=(50e-6, 60e-6), en_off=60e-6, off_avg=(90e-6, 100e-6), en_on=100e-6,
          en_settled=(150e-6, 160e-6), fall_rise=(160e-6, 2200e-6),
          end_settled=(2250e-6, 2300e-6), outok_off_after=2e-6)
# V: PGOOD's and OUTOK's levels are read only where VDD is above 0.1 V. Below it no device of the
# macro conducts (the lowest threshold, ff at 125 C, is about 0.45 V), so no output is driven
# either way, while the record's VDD rings through zero by some mV in its first nanoseconds (the
# ramp's corner on the bench's 5 nH) and sits at nanovolts while it is held at 0 V: there a level
# is a lagging ratio of capacitances, and "above VDD/2" a matter of where a sample falls (design
# notes 41, 61, 64).
LOGIC_VDD_MIN = 0.1


def outputs(data) -> list:
    return [m.column(data, f"i(vm{k})") for k in range(1, N_OUT + 1)]


def roles(folder):
    return m.read_roles(folder / ROLES_FILE)


def invalid(currents_ua, margins) -> bool:
    """Prints the bench rule's reasons; True if the outputs are not a valid operating point."""
    why = m.check_operating_point(currents_ua, margins)
    for w in why:
        print(f"no figure: {w}")
    return bool(why)


def margin_notes(margins, what):
    for cell, by_role in margins.items():
        for role, (mg, dev, n) in by_role.items():
            print(f"note: {what}, {cell} {role} ({n} device{'s' if n > 1 else ''}, least {dev}): "
                  f"{mg:.3f} V")


def figure(name, value):
    print(f"{name} = {value:.6g}")


def function(folder):
    d = m.read_wrdata(folder / "function.dat")
    t = m.column(d, "time")
    iout = [1e6 * m.window_mean(t, i, *FUNCTION_AVG) for i in outputs(d)]
    idd = -1e6 * m.window_mean(t, m.column(d, "i(vsup)"), *FUNCTION_AVG)
    mode = 1e6 * m.window_mean(t, device_current(d, folder, MODE_FILE, "diagnostic-mode"),
                               *FUNCTION_AVG)
    if invalid(iout, m.role_margins(d, roles(folder))):
        return
    for i in iout:
        figure("iout_ua", i)
    figure("idd_ua", idd)
    # the supply current that the diagnostic mode adds: its pfets' drain currents (all that it
    # draws from VDD), part of idd_ua
    figure("mode_idd_ua", mode)


def rout(folder):
    d = m.read_wrdata(folder / "rout.dat")
    v = m.column(d, "v-sweep")
    outs = outputs(d)
    # the bench rule over the whole sweep: the least and the largest current, the least margin
    low = [1e6 * float(np.min(i)) for i in outs]
    high = [1e6 * float(np.max(i)) for i in outs]
    margins = m.role_margins(d, roles(folder), whole=True)
    if invalid(low, margins) or invalid(high, margins):
        return
    margin_notes(margins, "least Vds - Vdsat over the sweep")
    for i in outs:
        figure("rout_gohm", m.least_resistance(v, i) / 1e9)


def psrr(folder):
    d = m.read_wrdata(folder / "psrr.dat")
    t = m.column(d, "time")
    outs = outputs(d)
    iout = [1e6 * m.window_mean(t, i, *PSRR_WINDOW) for i in outs]
    if invalid(iout, m.role_margins(d, roles(folder))):
        return
    for i in outs:
        figure("ripple_uapp", 1e6 * m.window_pkpk(t, i, *PSRR_WINDOW))


def match(folder):
    d = m.read_wrdata(folder / "match.dat")
    t = m.column(d, "time")
    iout = [1e6 * m.window_mean(t, i, *MATCH_AVG) for i in outputs(d)]
    if invalid(iout, m.role_margins(d, roles(folder))):
        return
    figure("mismatch_pct", 100.0 * (iout[0] - iout[1]) / (0.5 * (iout[0] + iout[1])))


# the crosstalk bench (benches/short.sp): IOUT1 shorted at 50 us, released at 80 us
SHORT = dict(settled=(40e-6, 50e-6), short=50e-6, release=80e-6, end=110e-6)


def short(folder):
    d = m.read_wrdata(folder / "short.dat")
    t = m.column(d, "time")
    outs = outputs(d)
    final = [m.window_mean(t, i, *SHORT["settled"]) for i in outs]
    end = [float(i[-1]) for i in outs]
    margins = m.role_margins(d, roles(folder))
    if invalid([1e6 * f for f in final], margins) or invalid([1e6 * e for e in end], margins):
        return
    others, settled = outs[1:], final[1:]
    for what, t0, t1 in (("short", SHORT["short"], SHORT["release"]),
                         ("release", SHORT["release"], SHORT["end"])):
        x = m.crosstalk(t, others, settled, t0, t1)
        figure(f"{what}_low_pct", x["low_pct"])
        figure(f"{what}_high_pct", x["high_pct"])
        figure(f"t_back_{what}_us", 1e6 * x["t_back_s"])
        figure(f"shift_{what}_pct", x["shift_pct"])


# the gm bench (benches/gm.sp): one side of a pair whose tail is IOUT1, read at the record's end
GM_DEVICE = "@m.xpa.msky130_fd_pr__nfet_g5v0d10v5"
GM_FIXED = "@m.xqa.msky130_fd_pr__nfet_g5v0d10v5"      # the same pair on a fixed 20 uA tail
GM_COMPLIANCE = (1.6, 3.0)      # V: the output's range, where the pair's tail must sit


def gm(folder):
    d = m.read_wrdata(folder / "gm.dat")
    end = [1e6 * float(i[-1]) for i in outputs(d)]
    if invalid(end, m.role_margins(d, roles(folder))):
        return
    vs = float(m.column(d, "v(out1)")[-1])
    if not GM_COMPLIANCE[0] <= vs <= GM_COMPLIANCE[1]:
        print(f"no figure: the pair's common source (IOUT1) at {vs:.3f} V, outside the output's "
              f"compliance range {GM_COMPLIANCE[0]} to {GM_COMPLIANCE[1]} V")
        return
    print(f"note: the pair's common source at {vs:.3f} V")
    figure("gm_us", 1e6 * float(m.column(d, f"{GM_DEVICE}[gm]")[-1]))
    figure("tail_ua", end[0])
    figure("gm_fixed_us", 1e6 * float(m.column(d, f"{GM_FIXED}[gm]")[-1]))


def device_current(data, folder, name, what):
    """The summed drain current of the devices listed in the file `name` beside the data
    (written by cgmbias/bench.py): the sum of each one's |[id]| (an extracted finger may have
    its drain and source exchanged, so each is taken by its size; every one conducts one way)."""
    path = Path(folder) / name
    if not path.is_file():
        raise m.MeasureError(f"{path}: missing")
    try:
        devs = json.loads(path.read_text())
    except ValueError as e:
        raise m.MeasureError(f"{path}: does not read: {e}") from None
    if not isinstance(devs, list) or not devs or not all(isinstance(d, str) and d for d in devs):
        raise m.MeasureError(f"{path}: no {what} devices")
    return sum(np.abs(m.column(data, f"@{d}[id]")) for d in devs)


def kick_current(data, folder):
    """The start-up kick's drain current (its devices in kick.json)."""
    return device_current(data, folder, KICK_FILE, "kick")


def startup(folder):
    d = m.read_wrdata(folder / "startup.dat")
    t = m.column(d, "time")
    vdd = m.column(d, "v(vdd)")
    pg = m.column(d, "v(pgood)")
    outs = outputs(d)
    kick = kick_current(d, folder)
    final = [m.window_mean(t, i, *SU["ramp_settled"]) for i in outs]
    if invalid([1e6 * f for f in final], m.role_margins(d, roles(folder))):
        return
    ramp = t <= SU["en_off"]
    figure("t_settle_us", 1e6 * max(m.settle_time(t[ramp], i[ramp], f, 0.1)
                                    for i, f in zip(outs, final)))
    figure("t_pgood_us", 1e6 * m.time_high(t[ramp], pg[ramp], vdd[ramp] / 2))
    figure("vdd_pg_v", m.lowest_high_supply(vdd, pg, LOGIC_VDD_MIN))
    figure("idd_off_ua", -1e6 * m.window_mean(t, m.column(d, "i(vsup)"), *SU["off_avg"]))
    figure("iout_off_na", 1e9 * max(abs(m.window_mean(t, i, *SU["off_avg"])) for i in outs))
    on = (t >= SU["en_on"]) & (t <= SU["en_settled"][1])
    final_en = [m.window_mean(t, i, *SU["en_settled"]) for i in outs]
    figure("t_en_us", 1e6 * max(m.settle_time(t[on], i[on], f, 0.1, t_from=SU["en_on"])
                                for i, f in zip(outs, final_en)))
    figure("kick_ua", 1e6 * max(abs(m.window_mean(t, kick, *w))
                                for w in (SU["ramp_settled"], SU["en_settled"], SU["end_settled"])))
    # supply current peaks (design review L5; no row bounds them, the datasheet states them): the
    # largest supply current over the power-up (0..60 us) and over the EN edges (60..160 us), and
    # how long it stays above twice its settled value there
    idd = -m.column(d, "i(vsup)")
    idd_run = m.window_mean(t, idd, *SU["ramp_settled"])
    for what, win in (("ramp", (float(t[0]), SU["en_off"])),
                      ("en", (SU["en_off"], SU["en_settled"][1]))):
        figure(f"idd_peak_{what}_ua", 1e6 * m.window_peak(t, idd, *win)[0])
        figure(f"idd_2x_{what}_us", 1e6 * m.time_above(t, idd, 2 * idd_run, *win))
    # PGOOD's drop-out figure (design review L3): while PGOOD is high over the slow fall and rise,
    # every output within 2 % of its value settled before the fall
    figure("pg_dev_pct", m.deviation_while_high(t, outs, final_en, vdd, pg, *SU["fall_rise"],
                                                LOGIC_VDD_MIN))
    # the diagnostic mode (design review B1): OUTOK never high below 2.2 V, low with EN low, and
    # every output within 2 % of its settled value while OUTOK is high, over the whole record
    # (the ramp, the EN toggles, the slow fall and rise); read where VDD is above LOGIC_VDD_MIN
    ok = m.column(d, "v(outok)")
    figure("outok_vdd_v", m.lowest_high_supply(vdd, ok, LOGIC_VDD_MIN))
    off = (t >= SU["en_off"] + SU["outok_off_after"]) & (t <= SU["en_on"])
    figure("outok_off_v", float(np.max(ok[off])))
    ramp_dev = m.deviation_while_high(t, outs, final, vdd, ok, float(t[0]), SU["en_off"],
                                      LOGIC_VDD_MIN)
    rest_dev = m.deviation_while_high(t, outs, final_en, vdd, ok, SU["en_off"],
                                      SU["fall_rise"][1], LOGIC_VDD_MIN)
    figure("outok_dev_pct", max(ramp_dev, rest_dev))


# the power-cycle bench (benches/powercycle.sp): (fall, start of the return, settled window, True
# for a return on the 10 us ramp) of each event, the window the last 10 us before the next fall
# or the record's end: a 1 us fall, off 2 us; the same off 200 us; a dip to 0.5 V with 1 us
# edges; a 3 us fall, off 2 us
PC_EVENTS = [(60e-6, 63e-6, (120e-6, 130e-6), True), (130e-6, 331e-6, (390e-6, 400e-6), True),
             (400e-6, 403e-6, (450e-6, 460e-6), False), (460e-6, 465e-6, (520e-6, 530e-6), True)]
PC_FIRST_SETTLED = (50e-6, 60e-6)


def powercycle(folder):
    d = m.read_wrdata(folder / "powercycle.dat")
    t = m.column(d, "time")
    vdd, pg, ok = m.column(d, "v(vdd)"), m.column(d, "v(pgood)"), m.column(d, "v(outok)")
    outs = outputs(d)
    margins = m.role_margins(d, roles(folder))
    for w in (PC_FIRST_SETTLED, PC_EVENTS[-1][2]):
        if invalid([1e6 * m.window_mean(t, i, *w) for i in outs], margins):
            return
    for fall, _, settled, _ in PC_EVENTS:
        span = (t >= fall) & (t <= settled[1])
        figure("pc_pg_v", m.lowest_high_supply(vdd[span], pg[span], LOGIC_VDD_MIN))
        figure("pc_outok_v", m.lowest_high_supply(vdd[span], ok[span], LOGIC_VDD_MIN))
    for _, back, settled, ramp in PC_EVENTS:
        if not ramp:
            continue
        span = (t >= back) & (t <= settled[1])
        figure("pc_pgood_us", 1e6 * m.time_high(t[span], pg[span], vdd[span] / 2, t_from=back))
        final = [m.window_mean(t, i, *settled) for i in outs]
        figure("pc_settle_us", 1e6 * max(m.settle_time(t[span], i[span], f, 0.1, t_from=back)
                                         for i, f in zip(outs, final)))


# which way is worse for each figure of the benches run at two codes (the row's limit side)
WORSE = {"rout_gohm": min, "ripple_uapp": max, "t_settle_us": max, "t_pgood_us": max,
         "vdd_pg_v": min, "t_en_us": max, "idd_off_ua": max, "iout_off_na": max, "kick_ua": max,
         "pg_dev_pct": max, "idd_peak_ramp_ua": max, "idd_peak_en_ua": max,
         "idd_2x_ramp_us": max, "idd_2x_en_us": max, "outok_vdd_v": min, "outok_off_v": max,
         "outok_dev_pct": max, "pc_pg_v": min, "pc_outok_v": min, "pc_pgood_us": max,
         "pc_settle_us": max}
FIGURE_LINE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


def parse_figures(text: str) -> dict:
    """The "name = number" lines of a bench's output, by name in order; other lines are ignored,
    a figure line whose number does not read is an error."""
    out: dict = {}
    for line in text.splitlines():
        mt = FIGURE_LINE.match(line.strip())
        if mt:
            try:
                value = float(mt.group(2))
            except ValueError:
                raise m.MeasureError(f"figure line does not read: {line!r}") from None
            if not math.isfinite(value):
                raise m.MeasureError(f"figure line is not finite: {line!r}")
            out.setdefault(mt.group(1), []).append(value)
    return out


def combine_worse(runs: list) -> tuple:
    """The worse value of each figure, element by element, over runs of one bench at several
    codes. A figure missing from a run, or printed a different number of times, is dropped and
    named in the second element (the row then fails for want of a figure)."""
    if not runs:
        raise m.MeasureError("no runs to combine")
    names = sorted(set().union(*runs))
    worse, dropped = {}, []
    for name in names:
        if name not in WORSE:
            raise m.MeasureError(f"no rule for which way {name} is worse")
        lists = [r.get(name) for r in runs]
        if any(v is None for v in lists) or len({len(v) for v in lists}) != 1:
            dropped.append(name)
            continue
        worse[name] = [WORSE[name](vals) for vals in zip(*lists)]
    return worse, dropped


# the diagnostic mode's benches (benches/outok_*.sp); OUTOK reads high above VDD/2
# outok_false: outputs swept together over 1.6 .. 3.0 V (40..120 us), then down to 0.8 V
# (120..160 us): OUTOK's compliance edge
FALSE = dict(settled=(30e-6, 39e-6), sweep=(40e-6, 120e-6), below=(120e-6, 160e-6))


def outok_false(folder):
    d = m.read_wrdata(folder / "outok_false.dat")
    t = m.column(d, "time")
    iout = [1e6 * m.window_mean(t, i, *FALSE["settled"]) for i in outputs(d)]
    if invalid(iout, m.role_margins(d, roles(folder))):
        return
    ok, vdd, vs = m.column(d, "v(outok)"), m.column(d, "v(vdd)"), m.column(d, "v(outs)")
    sweep = (t >= FALSE["sweep"][0]) & (t <= FALSE["sweep"][1])
    print(f"note: outputs swept over {float(np.min(vs[sweep])):.3f} .. "
          f"{float(np.max(vs[sweep])):.3f} V")
    figure("outok_min_frac", float(np.min(ok[sweep] / vdd[sweep])))
    tf = m.first_crossing(t, ok, vdd / 2, *FALSE["below"], rising=False)
    if tf is None:
        print("no figure: OUTOK did not fall with the outputs down to 0.8 V")
        return
    figure("outok_trip_v", float(np.interp(FALSE["below"][0] + tf, t, vs)))


# outok_detect: (output, event, release) for the eight events; the record ends at 360 us
DETECT_EVENTS = [(1, 40e-6, 55e-6), (2, 80e-6, 95e-6), (3, 120e-6, 135e-6), (4, 160e-6, 175e-6),
                 (1, 200e-6, 215e-6), (2, 240e-6, 255e-6), (3, 280e-6, 295e-6),
                 (4, 320e-6, 335e-6)]
DETECT = dict(settled=(30e-6, 39e-6), end=360e-6)


def outok_detect(folder):
    d = m.read_wrdata(folder / "outok_detect.dat")
    t = m.column(d, "time")
    outs = outputs(d)
    settled = [m.window_mean(t, i, *DETECT["settled"]) for i in outs]
    if invalid([1e6 * s for s in settled], m.role_margins(d, roles(folder))):
        return
    ok, half = m.column(d, "v(outok)"), m.column(d, "v(vdd)") / 2
    ends = [e for _, e, _ in DETECT_EVENTS[1:]] + [DETECT["end"]]
    flags, clears, missing = [], [], []
    for n, ((k, te, tr), tn) in enumerate(zip(DETECT_EVENTS, ends), start=1):
        tf = m.first_crossing(t, ok, half, te, tr, rising=False)
        tc = m.first_crossing(t, ok, half, tr, tn, rising=True)
        if tf is None:
            missing.append(f"event {n} (IOUT{k}): OUTOK did not fall within its "
                           f"{1e6 * (tr - te):.0f} us")
        if tc is None:
            missing.append(f"event {n} (IOUT{k}): OUTOK did not rise again before "
                           f"{1e6 * tn:.0f} us")
        flags.append(tf)
        clears.append(tc)
    for w in missing:
        print(f"no figure: {w}")
    if all(f is not None for f in flags):
        for f in flags:
            figure("t_flag_us", 1e6 * f)
    if all(c is not None for c in clears):
        for c in clears:
            figure("t_clear_us", 1e6 * c)
    for (k, te, tr), tn in zip(DETECT_EVENTS, ends):
        others = [i for j, i in enumerate(outs, start=1) if j != k]
        finals = [s for j, s in enumerate(settled, start=1) if j != k]
        during = m.crosstalk(t, others, finals, te, tr)
        after = m.crosstalk(t, others, finals, tr, tn)
        figure("shift_pct", max(during["shift_pct"], after["shift_pct"]))
        figure("dip_low_pct", min(during["low_pct"], after["low_pct"]))
        figure("dip_high_pct", max(during["high_pct"], after["high_pct"]))
        figure("t_back_us", 1e6 * max(during["t_back_s"], after["t_back_s"]))


# outok_order: (output, start of its 40 us ramp from 2.0 V to 0 V, 50 mV/us); 5 us before it
# is the settled window of that cell's M3
ORDER_RAMPS = [(1, 40e-6), (2, 110e-6), (3, 180e-6), (4, 250e-6)]
ORDER = dict(ramp=40e-6, slope=2.0 / 40e-6, before=5e-6)


def m3_current(data, devices):
    """A cell's M3 drain current: the sum of its devices' |[id]|."""
    if not devices:
        raise m.MeasureError("a cell with no M3 device")
    return sum(np.abs(m.column(data, f"@{dev}[id]")) for dev in devices)


def outok_order(folder):
    d = m.read_wrdata(folder / "outok_order.dat")
    t = m.column(d, "time")
    iout = [1e6 * m.window_mean(t, i, ORDER_RAMPS[0][1] - ORDER["before"], ORDER_RAMPS[0][1])
            for i in outputs(d)]
    cells = roles(folder)
    if invalid(iout, m.role_margins(d, cells)):
        return
    ok, half = m.column(d, "v(outok)"), m.column(d, "v(vdd)") / 2
    drops, missing = [], []
    for k, ts in ORDER_RAMPS:
        i3 = m3_current(d, cells[f"IOUT{k}"]["M3"])
        reg = m.window_mean(t, i3, ts - ORDER["before"], ts)
        tf = m.first_crossing(t, ok, half, ts, ts + ORDER["ramp"], rising=False)
        if tf is None:
            missing.append(f"IOUT{k}: OUTOK did not fall during its ramp")
            continue
        drops.append(100.0 * (1.0 - float(np.interp(ts + tf, t, i3)) / reg))
        print(f"note: IOUT{k}: OUTOK fell {1e6 * tf:.2f} us into the ramp, the pin at "
              f"{2.0 - ORDER['slope'] * tf:.3f} V")
    for w in missing:
        print(f"no figure: {w}")
    if not missing:
        for p in drops:
            figure("m3_drop_pct", p)


BENCHES = {"function": function, "rout": rout, "psrr": psrr, "match": match, "startup": startup,
           "short": short, "gm": gm, "outok_false": outok_false, "outok_detect": outok_detect,
           "outok_order": outok_order, "powercycle": powercycle}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES or len(argv) > 2:
        print(f"usage: python3 -m cgmbias.post {{{'|'.join(BENCHES)}}} [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print(f"no run folder {str(folder)!r} (set SIGNOFF_DIR or name it)", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](folder)
    except m.MeasureError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
