"""The datasheet's main curves as small PNGs in doc/plots/, with their index doc/plots/README.md
(`make plots`; not in CI):

    python3 benches/plots.py [rout|startup|loop|trim|gm ...]     default: all five

Each curve comes from a simulation run here and now: the project's benches run through the
sign-off (`signoff sim -j 3 --out build/plots/NAME signoff/cgm_bias.toml BENCH --corner C`, at
most 3 simulations at a time, each output folder emptied first), and each deck's data file is
read from the run folders that this command left, with cgmbias/measure.py's read_wrdata. The
netlist is the sign-off's: each drawn block extracted (capacitance only) from its GDS in
build/layout/, the others schematic, as each run's cells.spice says and each caption repeats.

    rout.png     rout bench, code 32, tt, slow and fast: dV/dI between the sweep's points
    startup.png  startup bench, code 32, tt: the 10 us ramp and settling, and the EN edges
    loop.png     loop bench, tt: cell 1's loop gain and phase at 2.0 V, code 32, from the two
                 probe spectra that benches/loop.py writes (ac_2.0_10.dat, ac_2.0_01.dat),
                 combined by cgmbias/measure.py's tian_loop_gain as the bench combines them
    trim.png     function bench at codes 0 .. 63 (`--at code=N`), tt, against the designed law
    gm.png       gm bench at -40, 0, 27, 85 and 125 C (`--at temp=T`), tt, slow and fast: the gm
                 of a pair whose tail is one output, and of the same pair on a fixed 20 uA tail

Every figure this command reads off a curve is checked against the same figure as the bench
printed it (its command.log), so that a file read wrongly stops it. A missing run folder, data
file or printed figure, a garbled file, or a disagreement stops it with exit 1, before it draws
that plot: no plot is ever drawn empty. The sign-off's own exit status is not the judge of a
run here (the function_tt row misses by design away from code 32); the run folders are.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cgmbias import measure as m                     # noqa: E402
from cgmbias import post, trim                       # noqa: E402
from cgmbias.measure import MeasureError             # noqa: E402

CONFIG = "signoff/cgm_bias.toml"
BUILD = ROOT / "build" / "plots"
DOC = ROOT / "doc" / "plots"
SELF = "benches/plots.py"
JOBS = 3                                # simulations at a time
WIDTH_PX, HEIGHT_PX, DPI = 600, 400, 100

N_OUT = 4
CODE = trim.CENTRE                      # the curves of rout, startup and loop: code 32
ROUT_CORNERS = ("tt", "slow", "fast")
ROUT_LIMIT_GOHM, ROUT_STRETCH_GOHM = 1.0, 5.0
LOOP_CELL, LOOP_VOUT = 1, 2.0
TRIM_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)
GM_TEMPS = (-40, 0, 27, 85, 125)
LAYOUTS = ("out_core", "bm_core", "trim_dac", "startup", "pgood")   # doc/NAME_layout.png
I32_DESIGN_UA = 20.48                   # bm_core's centring: an output at code 32, tt, 27 C
AGREE = 1e-3                            # a figure read here against the bench's, relative

# the simulations: output folder -> (benches, corners, --at)
RUNS = {
    "rout": (("rout",), ROUT_CORNERS, None),
    "tt": (("startup", "loop"), ("tt",), None),
    "trim": (("function",), ("tt",), "code=" + ",".join(str(c) for c in TRIM_CODES)),
    "gm": (("gm",), ROUT_CORNERS, "temp=" + ",".join(str(t) for t in GM_TEMPS)),
}
PLOT_RUN = {"rout": "rout", "startup": "tt", "loop": "tt", "trim": "trim", "gm": "gm"}


class PlotError(RuntimeError):
    """A plot cannot be drawn from what the runs left."""


# --- measurements on the records (tests/test_plots.py) -------------------------------------

def resistance_curve(v, i):
    """Small-signal resistance dV/dI between the points of a DC sweep: (the midpoints of v,
    dV/dI in ohms), signed, so that a current that falls as the voltage rises reads negative.
    A step with no current change at all (infinite resistance) is an error, not a point."""
    v, i = m._xy(v, i)
    di = np.diff(i)
    if np.any(di == 0):
        raise MeasureError("a step of the sweep with no current change (infinite resistance)")
    return 0.5 * (v[:-1] + v[1:]), np.diff(v) / di


def designed_current_ua(code):
    """The designed trim law: an output at `code`, 20.48 uA x (60 + code) / 92."""
    code = np.asarray(code)
    if np.any((code < 0) | (code > trim.CODE_MAX)):
        raise MeasureError(f"trim code outside 0 .. {trim.CODE_MAX}")
    return I32_DESIGN_UA * (trim.F + code) / (trim.F + trim.CENTRE)


def loop_gain(folder: Path, vout: float):
    """Frequency and loop gain T (complex) of one cell at one output voltage, from the two probe
    spectra that benches/loop.py writes in its session folder: ac_<vout>_10.dat (1 V in series)
    and ac_<vout>_01.dat (1 A injected), columns fr, vre, vim, ire, iim."""
    runs = []
    for tag in ("10", "01"):
        d = m.read_wrdata(Path(folder) / f"ac_{vout}_{tag}.dat")
        runs.append((m.column(d, "fr"), m.column(d, "vre") + 1j * m.column(d, "vim"),
                     m.column(d, "ire") + 1j * m.column(d, "iim")))
    (f, vv, iv), (f2, vi, ii) = runs
    if f.shape != f2.shape or not np.array_equal(f, f2):
        raise MeasureError(f"{folder}: the two probe runs at {vout} V have other frequencies")
    return f, m.tian_loop_gain(vv, iv, vi, ii)


def netlist_view(cells_text: str) -> str:
    """The view a run simulated, from the sign-off's cells.spice: each block's subcircuit follows
    a comment line that names it ("* out_core, extracted by Magic", "* bm_core"). Returns
    "schematic", or "X extracted (C), the rest schematic"; a named block without its .subckt,
    or a file that names none, is an error."""
    lines = cells_text.splitlines()
    blocks = {}
    for n, ln in enumerate(lines):
        mt = re.match(r"^\*\s+([A-Za-z_][A-Za-z0-9_]*)(, extracted by \w+)?\s*$", ln)
        if mt:
            nxt = lines[n + 1].split() if n + 1 < len(lines) else []
            if [w.lower() for w in nxt[:2]] != [".subckt", mt[1].lower()]:
                raise MeasureError(f"block {mt[1]}: its .subckt does not follow its name")
            blocks[mt[1]] = bool(mt[2])
    if not blocks:
        raise MeasureError("the netlist names no block")
    extracted = [b for b, x in blocks.items() if x]
    if not extracted:
        return "schematic"
    if len(extracted) == len(blocks):
        return "all extracted (C)"
    return f"{', '.join(extracted)} extracted (C), the rest schematic"


def code_figures(log_text: str, code: int) -> dict:
    """The figures that benches/at_codes.py printed for one code, on its line
    "note: code N: name v v v, name v" (its other lines for that code carry the deck's notes,
    "note: code N: note: ..." or "note: code N: no figure: ..."): {name: [values]}."""
    prefix = f"note: code {code}: "
    found = [ln.strip()[len(prefix):] for ln in log_text.splitlines()
             if ln.strip().startswith(prefix)
             and not ln.strip()[len(prefix):].startswith(("note:", "no figure:"))]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} figure lines for code {code}, need one")
    out = {}
    for part in found[0].split(", "):
        name, *values = part.split()
        if not re.fullmatch(r"[a-z_][a-z0-9_]*", name):
            raise MeasureError(f"a figure of code {code} has no name: {part!r}")
        try:
            vals = [float(v) for v in values]
        except ValueError:
            raise MeasureError(f"a figure of code {code} does not read: {part!r}") from None
        if not vals or not all(math.isfinite(v) for v in vals):
            raise MeasureError(f"a figure of code {code} has no finite value: {part!r}")
        out[name] = vals
    return out


def agree(what: str, mine: float, bench: float, rel: float = AGREE, abs_: float = 0.0):
    """Stops when a figure read here differs from the bench's own."""
    if not (math.isfinite(mine) and abs(mine - bench) <= max(rel * abs(bench), abs_)):
        raise PlotError(f"{what}: read {mine:.6g} here, the bench printed {bench:.6g}")


# --- runs ----------------------------------------------------------------------------------

def simulate(name: str) -> Path:
    """Runs one entry of RUNS through the sign-off into an emptied build/plots/NAME; returns
    its spec folder."""
    benches, corners, at = RUNS[name]
    out = BUILD / name
    shutil.rmtree(out, ignore_errors=True)
    cmd = ["signoff", "sim", "-j", str(JOBS), "--out", str(out.relative_to(ROOT)), CONFIG,
           *benches, "--corner", ",".join(corners)] + (["--at", at] if at else [])
    print("== " + " ".join(cmd), flush=True)
    out.mkdir(parents=True)
    with open(out.parent / f"{name}.log", "w") as log:
        p = subprocess.run(cmd, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, text=True)
    # 0: every row met; 1: a row missed or a run failed (judged below, from the run folders)
    if p.returncode not in (0, 1):
        raise PlotError(f"{' '.join(cmd)}: exit {p.returncode}; see {out.parent / name}.log")
    return out / "spec"


def run_folder(spec: Path, bench: str, where: str) -> Path:
    """One run's folder, which must hold the bench's log and the netlist it simulated."""
    folder = spec / bench / where
    for f in ("command.log", "cells.spice", "header.spice"):
        if not (folder / f).is_file():
            raise PlotError(f"{folder}: no {f}: the run is missing")
    return folder


def printed(folder: Path) -> dict:
    """The figures the bench printed ("name = number") in its command.log."""
    return post.parse_figures((folder / "command.log").read_text())


def corner_words(folder: Path) -> str:
    """'125 C, 3.6 V' from a run's header."""
    text = (folder / "header.spice").read_text()
    t = re.search(r"(?m)^\.temp\s+(\S+)", text)
    v = re.search(r"(?m)^\.param\s+vdd\s*=\s*(\S+)", text)
    if not (t and v):
        raise PlotError(f"{folder}/header.spice: no .temp or .param vdd")
    return f"{float(t[1]):g} C, {float(v[1]):.1f} V"


def view_of(folders) -> str:
    views = {netlist_view((f / "cells.spice").read_text()) for f in folders}
    if len(views) != 1:
        raise PlotError(f"the runs simulated different views: {sorted(views)}")
    return views.pop()


# --- drawing -------------------------------------------------------------------------------

def figure(rows=1, cols=1, **kw):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 7, "axes.titlesize": 7.5, "legend.fontsize": 6.5,
                         "lines.linewidth": 1.0})
    return plt.subplots(rows, cols, figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI), dpi=DPI, **kw)


def save(fig, name: str, title: str) -> Path:
    import matplotlib.pyplot as plt
    fig.suptitle(title, fontsize=7.5)
    fig.tight_layout(rect=(0, 0, 1, 0.94))
    DOC.mkdir(parents=True, exist_ok=True)
    out = DOC / name
    fig.savefig(out, dpi=DPI, metadata={
        "Software": "matplotlib",
        "Comment": f"generated by {SELF} (make plots) from simulations it ran; do not edit"})
    plt.close(fig)
    return out


# --- the plots -------------------------------------------------------------------------------

def plot_rout(spec: Path) -> dict:
    """Output resistance against output voltage, each output, at tt, slow and fast."""
    fig, ax = figure()
    colours = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
    styles = ("-", "--", ":", "-.")
    least = (math.inf, None)
    folders = []
    for corner in ROUT_CORNERS:
        folder = run_folder(spec, "rout", corner)
        folders.append(folder)
        bench = code_figures((folder / "command.log").read_text(), CODE).get("rout_gohm")
        if not bench or len(bench) != N_OUT:
            raise PlotError(f"{folder}: the bench printed no rout_gohm x{N_OUT} at code {CODE}")
        d = m.read_wrdata(folder / f"code{CODE}" / "rout.dat")
        v = m.column(d, "v-sweep")
        for k in range(1, N_OUT + 1):
            vm, r = resistance_curve(v, m.column(d, f"i(vm{k})"))
            r = r / 1e9
            if np.any(r <= 0):
                raise PlotError(f"{corner} IOUT{k}: dV/dI not positive over the sweep "
                                f"(a log axis cannot show it)")
            agree(f"rout {corner} IOUT{k} least", float(np.min(r)), bench[k - 1])
            j = int(np.argmin(r))
            if r[j] < least[0]:
                least = (float(r[j]), (corner, k, v[j], v[j + 1]))
            ax.plot(vm, r, styles[k - 1], color=colours[corner], marker=".", markersize=3,
                    label=f"{corner} ({corner_words(folder)})" if k == 1 else None)
    ax.axhline(ROUT_LIMIT_GOHM, color="k", lw=1.2)
    ax.axhline(ROUT_STRETCH_GOHM, color="k", lw=0.8, ls="--")
    ax.text(1.62, ROUT_LIMIT_GOHM * 1.08, "limit 1 GOhm", fontsize=6.5)
    ax.text(1.62, ROUT_STRETCH_GOHM * 1.08, "stretch 5 GOhm", fontsize=6.5)
    ax.set_yscale("log")
    ax.set_ylim(0.5, 200)
    ax.set_xlim(1.6, 3.0)
    ax.set_xlabel("output voltage (V), each dV/dI at the midpoint of a 0.1 V step")
    ax.set_ylabel("output resistance dV/dI (GOhm)")
    ax.grid(True, which="both", lw=0.3, alpha=0.5)
    ax.legend(title="IOUT1 solid, 2 dashed, 3 dotted, 4 dash-dot", title_fontsize=6.5,
              loc="lower right")
    view = view_of(folders)
    out = save(fig, "rout.png", f"Output resistance: rout bench, code {CODE}, tt / slow / fast; "
               f"{view}")
    r, (corner, k, v0, v1) = least
    return {"png": out, "view": view, "least": (
        f"least {r:.2f} GOhm at {corner}, IOUT{k}, between {v0:.1f} and {v1:.1f} V")}


def plot_startup(spec: Path) -> dict:
    """The power-up at tt: VDD, PGOOD and the four outputs over the ramp and settling, and
    the EN edges."""
    folder = run_folder(spec, "startup", "tt")
    bench = code_figures((folder / "command.log").read_text(), CODE)
    for name in ("t_settle_us", "t_pgood_us", "t_en_us"):
        if len(bench.get(name, [])) != 1:
            raise PlotError(f"{folder}: the bench printed no {name} at code {CODE}")
    d = m.read_wrdata(folder / f"code{CODE}" / "startup.dat")
    t = m.column(d, "time")
    vdd, pg = m.column(d, "v(vdd)"), m.column(d, "v(pgood)")
    outs = [m.column(d, f"i(vm{k})") for k in range(1, N_OUT + 1)]
    # the bench's figures, read again here from the same record (cgmbias/post.py's windows)
    ramp = t <= post.SU["en_off"]
    final = [m.window_mean(t, i, *post.SU["ramp_settled"]) for i in outs]
    t_settle = 1e6 * max(m.settle_time(t[ramp], i[ramp], f, 0.1) for i, f in zip(outs, final))
    t_pg = 1e6 * m.time_high(t[ramp], pg[ramp], vdd[ramp] / 2)
    on = (t >= post.SU["en_on"]) & (t <= post.SU["en_settled"][1])
    final_en = [m.window_mean(t, i, *post.SU["en_settled"]) for i in outs]
    t_en = 1e6 * max(m.settle_time(t[on], i[on], f, 0.1, t_from=post.SU["en_on"])
                     for i, f in zip(outs, final_en))
    for name, mine in (("t_settle_us", t_settle), ("t_pgood_us", t_pg), ("t_en_us", t_en)):
        agree(f"startup {name}", mine, bench[name][0], abs_=0.01)

    fig, axes = figure(2, 2, sharex="col", gridspec_kw={"height_ratios": (1, 1.3)})
    i_top = 1.25e6 * max(final)                     # the current axes' top
    t_en0, t_off = 1e6 * post.SU["en_on"], 1e6 * post.SU["en_off"]
    windows = ((0.0, 40.0), (t_off - 5, t_en0 + 25))
    for col, (a, b) in enumerate(windows):
        sel = (t >= a * 1e-6) & (t <= b * 1e-6)
        tv, top, low = 1e6 * t[sel], axes[0][col], axes[1][col]
        top.plot(tv, vdd[sel], color="k", label="VDD")
        top.plot(tv, pg[sel], color="tab:purple", label="PGOOD")
        for k, i in enumerate(outs, start=1):
            low.plot(tv, 1e6 * i[sel], lw=0.9, label=f"IOUT{k}")
        top.set_ylabel("V")
        low.set_ylabel("output current (uA)")
        low.set_xlabel("time (us)")
        low.set_xlim(a, b)
        low.set_ylim(-0.1 * i_top, i_top)
        over = max(float(np.max(i[sel])) for i in outs)
        if 1e6 * over > i_top:
            k = int(np.argmax([np.max(i[sel]) for i in outs]))
            tk_ns = 1e3 * float(tv[np.argmax(outs[k][sel])])
            low.text(a + 0.3 * (b - a), 0.4 * i_top,
                     f"off scale: {1e6 * over:.0f} uA at {tk_ns:.1f} ns, as the\nheld outputs "
                     f"charge to 2.0 V from 0 V", fontsize=6)
        for ax in (top, low):
            ax.grid(True, lw=0.3, alpha=0.5)
    top0, low0, top1, low1 = axes[0][0], axes[1][0], axes[0][1], axes[1][1]
    top0.set_title(f"power-up: VDD ramps 0 to {vdd[-1]:.1f} V in 10 us, EN with it")
    low0.axvline(t_settle, color="tab:red", ls="--", lw=0.8)
    low0.text(t_settle + 0.8, 2, f"every output within 10 %\nat {t_settle:.2f} us", fontsize=6.5)
    top0.axvline(t_pg, color="tab:purple", ls="--", lw=0.8)
    top0.text(t_pg + 0.8, 1.0, f"PGOOD high at {t_pg:.2f} us", fontsize=6.5)
    top0.legend(loc="center right")
    top1.set_title(f"EN falls at {t_off:g} us, rises at {t_en0:g} us (100 ns edges)")
    for x in (t_off, t_en0):
        top1.axvline(x, color="tab:gray", ls=":", lw=0.8)
        low1.axvline(x, color="tab:gray", ls=":", lw=0.8)
    low1.axvline(t_en0 + t_en, color="tab:red", ls="--", lw=0.8)
    low1.text(t_off + 5, 0.08 * i_top, f"every output within 10 %\n{t_en:.2f} us after EN "
              f"rises", fontsize=6.5)
    low1.legend(loc="center", bbox_to_anchor=(0.45, 0.62), ncol=2)
    view = view_of([folder])
    out = save(fig, "startup.png", f"Start-up: startup bench, code {CODE}, tt "
               f"({corner_words(folder)}), outputs held at 2.0 V; {view}")
    return {"png": out, "view": view, "least": (
        f"settling {t_settle:.2f} us, PGOOD {t_pg:.2f} us from the ramp's start; outputs "
        f"{t_en:.2f} us after EN rises; settled {1e6 * min(final):.3f} uA")}


def plot_loop(spec: Path) -> dict:
    """Cell 1's loop gain and phase at 2.0 V, tt, code 32."""
    folder = run_folder(spec, "loop", "tt")
    log = (folder / "command.log").read_text()
    where = f"cell {LOOP_CELL}, code {CODE}, Vout {LOOP_VOUT} V"
    mt = re.search(rf"(?m)^note: {re.escape(where)}: PM (\S+) deg at (\S+) MHz, .*; "
                   rf"DC loop gain (\S+);", log)
    if not mt:
        raise PlotError(f"{folder}: the bench printed no phase margin for {where}")
    f, t = loop_gain(folder / f"cell{LOOP_CELL}_code{CODE}", LOOP_VOUT)
    pm, fc = m.phase_margin(f, t)
    agree(f"loop {where} PM", pm, float(mt[1]), abs_=0.006)
    agree(f"loop {where} crossover", fc / 1e6, float(mt[2]), abs_=0.0006)
    agree(f"loop {where} DC loop gain", abs(t[0]), float(mt[3]), abs_=0.06)
    ph = np.unwrap(np.angle(t))
    ph = np.degrees(ph - 2 * np.pi * round(ph[0] / (2 * np.pi)))
    db = 20 * np.log10(np.abs(t))
    fig, (ax1, ax2) = figure(2, 1, sharex=True)
    ax1.semilogx(f, db, color="tab:blue")
    ax1.axhline(0, color="k", lw=0.6)
    ax1.axvline(fc, color="tab:red", ls="--", lw=0.8)
    ax1.set_ylabel("|T| (dB)")
    ax1.text(fc * 1.3, 25, f"crossover {fc / 1e6:.2f} MHz", fontsize=6.5)
    ax1.set_title(f"DC loop gain {abs(t[0]):.0f} ({db[0]:.1f} dB); 2 pF on the output, held "
                  f"through 100 kOhm")
    ax2.semilogx(f, ph, color="tab:blue")
    ax2.axhline(-180, color="k", lw=0.6)
    ax2.axvline(fc, color="tab:red", ls="--", lw=0.8)
    ax2.text(fc * 1.3, -60, f"phase margin {pm:.1f} deg", fontsize=6.5)
    ax2.set_ylabel("phase of T (deg)")
    ax2.set_xlabel("frequency (Hz)")
    ax2.set_xlim(f[0], f[-1])
    ax2.set_ylim(-270, 30)
    ax2.set_yticks([-270, -180, -90, 0])
    for ax in (ax1, ax2):
        ax.grid(True, which="both", lw=0.3, alpha=0.5)
    view = view_of([folder])
    out = save(fig, "loop.png", f"Loop gain of cell {LOOP_CELL} (IOUT{LOOP_CELL}), "
               f"{LOOP_VOUT} V out: loop bench, code {CODE}, tt ({corner_words(folder)}); {view}")
    return {"png": out, "view": view, "least": (
        f"crossover {fc / 1e6:.2f} MHz, phase margin {pm:.1f} deg, DC loop gain "
        f"{abs(t[0]):.0f}")}


def plot_trim(spec: Path) -> dict:
    """Output current against trim code at tt, 27 C, 3.3 V, with the designed law."""
    codes, currents, folders = [], [], []
    for code in TRIM_CODES:
        folder = run_folder(spec, "function", f"tt_code_{float(code)}")
        folders.append(folder)
        bench = printed(folder).get("iout_ua", [])
        if len(bench) != N_OUT:
            raise PlotError(f"{folder}: the bench printed no iout_ua x{N_OUT}")
        if f"note: run at code {code} " not in (folder / "command.log").read_text():
            raise PlotError(f"{folder}: the deck did not run at code {code}")
        d = m.read_wrdata(folder / "run" / "function.dat")
        t = m.column(d, "time")
        i = [1e6 * m.window_mean(t, m.column(d, f"i(vm{k})"), *post.FUNCTION_AVG)
             for k in range(1, N_OUT + 1)]
        for k in range(N_OUT):
            agree(f"function code {code} IOUT{k + 1}", i[k], bench[k])
        codes.append(code)
        currents.append(i)
    codes = np.array(codes)
    currents = np.array(currents)                     # [code][output]
    law = designed_current_ua(codes)
    dev = 100 * (currents - law[:, None]) / law[:, None]
    fig, (ax1, ax2) = figure(2, 1, sharex=True, gridspec_kw={"height_ratios": (2, 1)})
    full = np.arange(0, trim.CODE_MAX + 1)
    ax1.plot(full, designed_current_ua(full), color="k", lw=0.8,
             label=f"designed: {I32_DESIGN_UA} uA x (60 + code) / 92")
    for k in range(N_OUT):
        ax1.plot(codes, currents[:, k], "o", ms=3 + 1.2 * (N_OUT - 1 - k), mfc="none",
                 label=f"IOUT{k + 1}, transistors")
        ax2.plot(codes, dev[:, k], "o-", ms=2.5, lw=0.6, mfc="none")
    ax1.set_ylabel("output current (uA)")
    ax1.legend(loc="upper left")
    ax2.axhline(0, color="k", lw=0.6)
    ax2.set_ylabel("against the law (%)")
    ax2.set_xlabel("trim code (TRIM5..TRIM0)")
    ax2.set_xlim(-2, trim.CODE_MAX + 2)
    ax2.set_xticks(list(TRIM_CODES))
    for ax in (ax1, ax2):
        ax.grid(True, lw=0.3, alpha=0.5)
    view = view_of(folders)
    out = save(fig, "trim.png", f"Output current against trim code: function bench, tt "
               f"({corner_words(folders[0])}); {view}")
    return {"png": out, "view": view, "least": (
        f"code 0: {currents[0].mean():.3f} uA, code 32: "
        f"{currents[list(codes).index(32)].mean():.3f} uA, code 63: {currents[-1].mean():.3f} uA;"
        f" within {np.max(np.abs(dev)):.2f} % of the law")}


def gm_spread(gm) -> float:
    """The spread of a figure over temperature, in % of its 27 C value: 100 (max - min) / the
    value at 27 C (GM_TEMPS' order)."""
    gm = np.asarray(gm, dtype=float)
    if gm.shape != (len(GM_TEMPS),) or not np.all(np.isfinite(gm)) or np.any(gm <= 0):
        raise PlotError(f"gm {gm.tolist()}: need {len(GM_TEMPS)} positive values")
    return float(100.0 * (gm.max() - gm.min()) / gm[GM_TEMPS.index(27)])


def plot_gm(spec: Path) -> dict:
    """One side's gm of a pair whose tail is IOUT1, against temperature, at tt, slow and fast,
    with the same pair on a fixed 20 uA tail."""
    fig, ax = figure()
    colours = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
    folders, words = [], []
    for corner in ROUT_CORNERS:
        gm, fixed = [], []
        for temp in GM_TEMPS:
            folder = run_folder(spec, "gm", f"{corner}_temp_{float(temp)}")
            folders.append(folder)
            got = printed(folder)
            if len(got.get("gm_us", [])) != 1 or len(got.get("gm_fixed_us", [])) != 1:
                raise PlotError(f"{folder}: the bench printed no gm_us and gm_fixed_us")
            if not corner_words(folder).startswith(f"{float(temp):g} C"):
                raise PlotError(f"{folder}: not run at {temp} C")
            d = m.read_wrdata(folder / "run" / "gm.dat")
            agree(f"gm {corner} {temp} C", 1e6 * float(m.column(d, f"{post.GM_DEVICE}[gm]")[-1]),
                  got["gm_us"][0])
            gm.append(got["gm_us"][0])
            fixed.append(got["gm_fixed_us"][0])
        ax.plot(GM_TEMPS, gm, "o-", color=colours[corner], ms=3,
                label=f"{corner}: tail = IOUT1 (code 32)")
        ax.plot(GM_TEMPS, fixed, "s:", color=colours[corner], ms=2.5, mfc="none",
                label=f"{corner}: fixed 20 uA tail")
        words.append(f"{corner} {gm[0]:.1f} to {gm[-1]:.1f} uS ({gm_spread(gm):.1f} %; fixed "
                     f"tail {gm_spread(fixed):.0f} %)")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("gm of one side of the pair (uS)")
    ax.grid(True, lw=0.3, alpha=0.5)
    ax.legend(loc="lower left", ncol=2)
    view = view_of(folders)
    out = save(fig, "gm.png", f"gm held by the bias: gm bench, code 32, tt / slow / fast; {view}")
    return {"png": out, "view": view,
            "least": "-40 to 125 C, spread in % of the 27 C value: " + "; ".join(words)}


PLOTS = {"rout": plot_rout, "startup": plot_startup, "loop": plot_loop, "trim": plot_trim,
         "gm": plot_gm}

CAPTIONS = {
    "rout": ("Output resistance of each output against its voltage, 1.6 to 3.0 V: dV/dI "
             "between the points of the rout bench's DC sweep (0.1 V steps), code 32, at tt, "
             "slow and fast, with the 1 GOhm limit and the 5 GOhm stretch line."),
    "startup": ("The startup bench at tt, code 32, outputs held at 2.0 V: VDD, PGOOD and the "
                "four output currents over the 10 us ramp and settling (left), and EN falling "
                "and rising at full VDD (right), with the times that the bench prints."),
    "loop": ("Loop gain T and its phase of cell 1 (IOUT1) at 2.0 V out with 2 pF, tt, code 32, "
             "from the loop bench's two probe spectra (Tian's probe), combined as the bench "
             "combines them."),
    "trim": ("Each output's current against the trim code at tt (27 C, 3.3 V), from the "
             "function bench run at each code, with the designed law 20.48 uA x (60 + code) / 92 "
             "and the difference from it."),
    "gm": ("The gm of one side of an NMOS pair (W 10, L 2, gates at 3.3 V) whose tail is IOUT1 "
           "at code 32, against temperature, at tt, slow and fast (each corner's process and "
           "supply), with the same pair on a fixed 20 uA tail: what a constant-gm bias holds."),
}


# --- the index -----------------------------------------------------------------------------

def git(*args) -> str:
    p = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if p.returncode != 0:
        raise PlotError(f"git {' '.join(args)}: {p.stderr.strip()}")
    return p.stdout.rstrip("\n")


def commit_words() -> str:
    head = git("rev-parse", "--short", "HEAD")
    changed = [ln[3:] for ln in git("status", "--porcelain").splitlines()
               if ln.strip() and not ln[3:].startswith("doc/plots/")]
    if changed:
        return f"commit {head} with uncommitted changes in {', '.join(sorted(changed))}"
    return f"commit {head}"


def index(results: dict, stamp: str, seconds: float) -> str:
    head = (
        f"Generated files: the PNGs below and this index are written by `{SELF}` (`make plots`, "
        "outside CI), from simulations that it runs itself through the sign-off (`signoff sim "
        "signoff/cgm_bias.toml BENCH --corner C`, at most 3 simulations at a time); do not edit "
        f"them, run `make plots` again. This set was made on {stamp}; the run took "
        f"{seconds:.0f} s on {os.cpu_count()} cores. Each title names the bench, the corner and "
        "the view simulated, read from the netlist that the sign-off gave the run (its "
        "cells.spice), as the table's rows repeat. The curves are at code 32, where the sign-off's "
        "rout, loop and startup rows take the worse of code 32 and the part's trimmed code. Each "
        "figure marked on a curve (least resistance, times, crossover, margin, DC loop gain, "
        "currents) was read again here from the bench's data file and agrees with the figure "
        "the bench printed.")
    lines = ["# Plots", "", *textwrap.wrap(head, 100), "",
             "| file | what it shows | read off the curve |", "|---|---|---|"]
    for name in PLOTS:
        if name not in results:
            continue
        r = results[name]
        lines.append(f"| [{name}.png]({name}.png) | {CAPTIONS[name]} View: {r['view']}. | "
                     f"{r['least']} |")
    lines += [
        "| " + ", ".join(f"[../{b}_layout.png](../{b}_layout.png)" for b in LAYOUTS)
        + " | The drawn blocks, each generated by `layout/plot_layout.py` from the GDS of its "
        "script `layout/NAME.tcl` (`make layout-png`), not by this command. | |",
        "| [iout_temp.png](iout_temp.png) | Output current against temperature, -40 to 125 C, "
        "from the behavioural model (lines) and the transistors (circles) at codes 16, 32 and 48,"
        " at tt, slow and fast; generated by `benches/model_records.py` (`make model-records`) "
        "with the model's records, doc/model_records.md, not by this command. | |",
        "",
    ]
    return "\n".join(lines)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    names = argv or list(PLOTS)
    bad = [n for n in names if n not in PLOTS]
    if bad:
        print(f"usage: python3 {SELF} [{'|'.join(PLOTS)} ...]", file=sys.stderr)
        return 2
    t0 = time.monotonic()
    try:
        stamp = commit_words()
        specs = {}
        for run in dict.fromkeys(PLOT_RUN[n] for n in names):
            specs[run] = simulate(run)
        results = {}
        for n in names:
            results[n] = PLOTS[n](specs[PLOT_RUN[n]])
            print(f"{n}: {results[n]['png'].relative_to(ROOT)} "
                  f"({results[n]['png'].stat().st_size / 1024:.0f} kB): {results[n]['least']}")
    except (PlotError, MeasureError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    seconds = time.monotonic() - t0
    if set(names) == set(PLOTS):
        (DOC / "README.md").write_text(index(results, stamp, seconds))
        print(f"{(DOC / 'README.md').relative_to(ROOT)} written")
    else:
        print("the index is written only when every plot is made")
    print(f"make plots: {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
