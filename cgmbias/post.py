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

# the function bench's timing (benches/function.sp): 10 us ramp, averaged over 70..80 us
FUNCTION_AVG = (70e-6, 80e-6)
# the psrr bench (benches/psrr.sp): 1 MHz on VDD from 40 us; pk-pk over the last 5 cycles
PSRR_WINDOW = (45e-6, 50e-6)
# the match bench (benches/match.sp): averaged over 50..60 us
MATCH_AVG = (50e-6, 60e-6)
# the startup bench (benches/startup.sp): see its header for the sequence
SU = dict(ramp_settled=(50e-6, 60e-6), en_off=60e-6, off_avg=(90e-6, 100e-6), en_on=100e-6,
          en_settled=(150e-6, 160e-6), fall_rise=(160e-6, 2200e-6),
          end_settled=(2250e-6, 2300e-6))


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
    if invalid(iout, m.role_margins(d, roles(folder))):
        return
    for i in iout:
        figure("iout_ua", i)
    figure("idd_ua", idd)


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


def kick_current(data, folder):
    """The start-up kick's drain current: the sum over its devices (kick.json beside the data,
    written by cgmbias/bench.py) of each one's |[id]| (an extracted finger may have its drain
    and source exchanged, so each is taken by its size; every finger conducts one way)."""
    path = Path(folder) / KICK_FILE
    if not path.is_file():
        raise m.MeasureError(f"{path}: missing")
    try:
        devs = json.loads(path.read_text())
    except ValueError as e:
        raise m.MeasureError(f"{path}: does not read: {e}") from None
    if not isinstance(devs, list) or not devs or not all(isinstance(d, str) and d for d in devs):
        raise m.MeasureError(f"{path}: no kick devices")
    return sum(np.abs(m.column(data, f"@{d}[id]")) for d in devs)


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
    figure("vdd_pg_v", m.lowest_high_supply(vdd, pg))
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
    figure("pg_dev_pct", m.deviation_while_high(t, outs, final_en, vdd, pg, *SU["fall_rise"]))


# which way is worse for each figure of the benches run at two codes (the row's limit side)
WORSE = {"rout_gohm": min, "ripple_uapp": max, "t_settle_us": max, "t_pgood_us": max,
         "vdd_pg_v": min, "t_en_us": max, "idd_off_ua": max, "iout_off_na": max, "kick_ua": max,
         "pg_dev_pct": max, "idd_peak_ramp_ua": max, "idd_peak_en_ua": max,
         "idd_2x_ramp_us": max, "idd_2x_en_us": max}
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


BENCHES = {"function": function, "rout": rout, "psrr": psrr, "match": match, "startup": startup,
           "short": short, "gm": gm}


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
