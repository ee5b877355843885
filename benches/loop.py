"""cgm_bias loop bench (a command): phase margin of each regulated-cascode loop by Tian's probe.

Each cell's loop is cut at its feedback device's gate, found by its nets (cgmbias/loopcut.py) in
a copy of the netlist the sign-off gives (schematic, the flat extracted out_core where all
four loops sit in one subcircuit and M4 and M5 may be several devices, or the whole macro flat,
which the sign-off's netlist then defines as cgm_bias, with no top added): every device of that
loop's M4 moves to the probe, the other loops stay closed. The loops are run at code 32 and at
the code the production procedure picks for this part at 27 C and 3.3 V (run first, on the
uncut netlist); each pm_deg printed (4 cells x 3 voltages) is the worse of the two codes, and
each is the worst margin over every crossing of unit loop gain (cgmbias/measure.py). A loop
whose operating point breaks the bench rule, or whose gain never crosses one, prints no figure.

The output's load and DC hold. Each output carries the specification's 2 pF and is held at Vout
(1.6, 2.0, 3.0 V) through RHOLD = 100 kOhm from its own source, which is set to Vout + I x RHOLD
(the output current read at the operating point, a few rounds until the output sits within
1 mV of Vout) so that the resistor's DC drop is restored. The output then sees 100 kOhm || 2 pF:
one real pole at 0.8 MHz, a decade below the loops' crossover (8 to 13 MHz), with no resonance
anywhere; above 0.8 MHz the 2 pF is the load. Below it the output stays held: a cascode drain
left floating on 2 pF alone would, below about 1 kHz, see more than gm5 ro5 x ro3 (75 MOhm at
fast, 230 MOhm at tt), past which M5 no longer carries G's swing to X, and the loop's gain would
go there. The hold this replaces, a 1 H
bench inductor, resonated with the 2 pF at 112 kHz, inside the loop's band, and cut a notch in
the loop gain (design review L8).
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from cgmbias import bench, loopcut                  # noqa: E402
from cgmbias import measure as m                    # noqa: E402
from cgmbias.spice import Session, env_paths        # noqa: E402

VOUTS = (1.6, 2.0, 3.0)
N_CELLS = 4
AC = "ac dec 20 10 10g"
RHOLD = 100e3                 # the DC hold's resistor (see the docstring)
HOLD_TOL_V = 1e-3             # the output within 1 mV of Vout
HOLD_ROUNDS = 8               # rounds of restoring the hold's drop, at most
I_GUESS = 20e-6               # the first round's guess of the output current

LOADS = "".join(f"VHOLD{k} OUTS{k} 0 {{vh{k}}}\nRH{k} OUTS{k} OUT{k} {RHOLD:g}\nCL{k} IOUT{k} 0 2p\n"
                for k in range(1, N_CELLS + 1))
DC_SOURCES = "VSUP VSUP 0 DC {vdd}\nVEN ENS 0 DC {vdd}\n"
PARAMS = ".param tian_v=0 tian_i=0 " + " ".join(f"vh{k}=2.0" for k in range(1, N_CELLS + 1)) + "\n"
SAVES = ".save " + " ".join(f"v(iout{k})" for k in range(1, N_CELLS + 1)) + "\n"


def wr(s, name, vectors):
    s.cmd("set wr_singlescale")
    s.cmd("set wr_vecnames")
    s.cmd(f"wrdata {name}.dat {' '.join(vectors)}")
    return m.read_wrdata(s.folder / f"{name}.dat")


def set_holds(s, values):
    for k, v in enumerate(values, start=1):
        s.cmd(f"alterparam vh{k}={v:.9g}")
    s.cmd("reset")


def hold_outputs(s, vout, name):
    """Operating points with the hold sources moved to Vout + I x RHOLD until every output sits
    within HOLD_TOL_V of Vout; returns the last point's data and the hold values, or raises
    MeasureError when the rounds run out."""
    holds = [vout + I_GUESS * RHOLD] * N_CELLS
    for rnd in range(HOLD_ROUNDS):
        set_holds(s, holds)
        s.cmd("op")
        d = wr(s, f"{name}_r{rnd}", ["all"])
        currents = [float(m.column(d, f"i(vm{k})")[-1]) for k in range(1, N_CELLS + 1)]
        volts = [float(m.column(d, f"v(iout{k})")[-1]) for k in range(1, N_CELLS + 1)]
        if max(abs(v - vout) for v in volts) < HOLD_TOL_V:
            return d, holds
        holds = [vout + i * RHOLD for i in currents]
    raise m.MeasureError(f"outputs not held within {HOLD_TOL_V * 1e3:g} mV of {vout} V after "
                         f"{HOLD_ROUNDS} rounds (last: {', '.join(f'{v:.4f}' for v in volts)} V)")


def loop_gain(s, fwd, src, name):
    runs = []
    for tv, ti in ((1, 0), (0, 1)):
        s.cmd(f"alterparam tian_v={tv}")
        s.cmd(f"alterparam tian_i={ti}")
        s.cmd("reset")
        s.cmd(AC)
        s.cmd(f"let vre = real(v({fwd}))")
        s.cmd(f"let vim = imag(v({fwd}))")
        s.cmd(f"let ire = real(i({src}))")
        s.cmd(f"let iim = imag(i({src}))")
        s.cmd("let fr = real(frequency)")
        d = wr(s, f"{name}_{tv}{ti}", ["fr", "vre", "vim", "ire", "iim"])
        runs.append((m.column(d, "fr"), m.column(d, "vre") + 1j * m.column(d, "vim"),
                     m.column(d, "ire") + 1j * m.column(d, "iim")))
    s.cmd("alterparam tian_v=0")
    s.cmd("alterparam tian_i=0")
    (f, vv, iv), (_, vi, ii) = runs
    return f, m.tian_loop_gain(vv, iv, vi, ii)


def main() -> int:
    header, netlist, folder = env_paths()
    top_text = bench.top_text_for(netlist)      # none when the netlist is the whole macro
    probes = bench.rule_probes(netlist)
    print(f"note: the bench rule's devices found by their nets: {probes.summary()} a cell")
    codes = bench.codes_to_run(header, netlist, folder, "cgm_bias loop bench")
    worst = {}
    failed = set()
    for k in range(N_CELLS):
        cut = loopcut.cut(loopcut.read_expanded(netlist) + "\n" + top_text, "cgm_bias", k,
                          N_CELLS)
        fwd, src = cut.names(bench.DUT)
        print(f"note: loop {k + 1} (drives {cut.out}): cut at {', '.join(cut.devices)}, "
              f"probe {src}")
        for code in codes:
            sources = DC_SOURCES + LOADS + PARAMS + SAVES + f".save v({fwd}) i({src})\n"
            text = bench.deck(header, None, sources, f"cgm_bias loop bench: cell {k + 1}", probes,
                              top_text=cut.text, code=code, ramp=False)
            with Session(text, folder / f"cell{k + 1}_code{code}", "loop") as s:
                for vout in VOUTS:
                    key = (k + 1, vout)
                    where = f"cell {k + 1}, code {code}, Vout {vout} V"
                    try:
                        d, holds = hold_outputs(s, vout, f"op_{vout}")
                    except m.MeasureError as e:
                        failed.add(key)
                        print(f"no figure: {where}: {e}")
                        continue
                    currents = [1e6 * float(m.column(d, f"i(vm{j})")[-1])
                                for j in range(1, N_CELLS + 1)]
                    why = m.check_operating_point(currents, m.role_margins(d, probes.roles))
                    if why:
                        failed.add(key)
                        for w in why:
                            print(f"no figure: {where}: {w}")
                        continue
                    f, t = loop_gain(s, fwd, src, f"ac_{vout}")
                    try:
                        crossings = m.unity_crossings(f, t)
                        pm, ugf = m.phase_margin(f, t)
                    except m.MeasureError as e:
                        failed.add(key)
                        print(f"no figure: {where}: {e}")
                        continue
                    print(f"note: {where}: PM {pm:.2f} deg at {ugf / 1e6:.3f} MHz, the worst of "
                          f"{len(crossings)} crossing(s); DC loop gain {abs(t[0]):.1f}; hold "
                          f"{holds[k]:.3f} V")
                    worst[key] = min(pm, worst.get(key, np.inf))
    for key in sorted(worst):
        if key not in failed:
            print(f"pm_deg = {worst[key]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
