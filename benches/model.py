"""cgm_bias model bench (a command): the behavioural model (cgmbias/model.py) against the
transistors on the trimmed output current, at the corner's supply and temperature.

    python3 benches/model.py          (run by the sign-off: $SIGNOFF_* set)

1. The production procedure on the transistors at 27 C and 3.3 V picks this part's code (one
   ngspice session, as the trim bench; cgmbias/bench.py production_trim).
2. Block simulations at the corner's process fit the model, each in a folder of its own, on the
   sign-off's header and blocks: the core with its start-up alone (benches/model_core.sp) at -40,
   -25, -10, 27, 70, 100 and 125 C at 3.3 V and at 3.0 and 3.6 V at 70 C, leaving out every point
   at the corner's own temperature (at 70 C the supply points go to -10 C), so that the row
   measures the law's prediction there; the output core alone (benches/model_out.sp, the
   extracted core when the sign-off gives it) at the corner's supply and temperature, with VBP's
   unit current from the law. The core's devices are found by their nets (cgmbias/loopcut.py
   core_devices), so the drawn core's extraction serves as the schematic does. The trim law
   stays as designed, (I_C/44)(F + code): nothing is taken from the trim DAC's own output.
3. The whole circuit at that same integer code, at the corner's supply and temperature (the
   function deck, benches/function.sp, with the bench rule), against the model there.

Prints err_pct, the model's error on the trimmed output current (the worst of the four outputs,
in percent of the circuit's), the code, the model's parameters, its mismatch estimate and the
output noise at the code (cgmbias/noise.py: .noise on the whole macro at the corner). A part the procedure refuses, a dead
block or a fit that cannot be made prints no err_pct, so the row fails.
"""
import dataclasses
import json
import math
from dataclasses import dataclass
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np                                            # noqa: E402

from cgmbias import bench, loopcut, measure, model, noise, trim     # noqa: E402
from cgmbias.spice import Session, SpiceError, env_paths    # noqa: E402

# the core's block points: at 3.3 V over the temperatures, and at other supplies at one
# temperature; none at the corner's own temperature, so the row measures the law's prediction there
CORE_TEMPS_C = (-40.0, -25.0, -10.0, 27.0, 70.0, 100.0, 125.0)   # at 3.3 V
CORE_VDDS = (3.0, 3.6)
SUPPLY_TEMPS_C = (70.0, -10.0)   # the supply points' temperature: the first not the corner's
DRIFT_MAX = 1e-4         # the core's current must have settled within 0.01 % over the last 5 us
TRIM_DAC = ROOT / "netlist" / "trim_dac.spice"

# the kit's mismatch coefficients (models_global.spice: sw_mm_vth0_... of the 5 V MOS, in V um)
# and res_high_po's body (sw_mm_sky130_fd_pr__res_high_po, sigma(R)/R x sqrt(W L)), read from the
# kit's files where the header points; the device areas are the netlists'
AREA_M1 = 40.0 * 20.0
AREA_M2 = 4 * 40.0 * 20.0
AREA_P_UNIT = 1.0 * 10.0
N_P = 44
AREA_R = 2.85 * 105.84
AREA_M3 = 28.0 * 12.0


def dac_f() -> int:
    """F as netlist/trim_dac.spice writes it (the subcircuit parameter)."""
    text = TRIM_DAC.read_text()
    mt = re.search(r"(?im)^\.subckt\s+trim_dac\b.*\bF\s*=\s*(\d+)\s*$", text)
    if not mt:
        raise SpiceError(f"{TRIM_DAC}: no F= on the .subckt trim_dac line")
    return int(mt.group(1))


def block_deck(deck: Path, header: Path, netlist: Path, params: dict, saves: str = "") -> str:
    """A plain block deck of benches/ on the sign-off's header and blocks: its own includes of
    netlist/ dropped, its parameters set, and `saves` written before its .control."""
    text = deck.read_text()
    title, rest = text.split("\n", 1)
    rest, n = re.subn(r"(?m)^\.include \.\./netlist/\S+\.spice\n", "", rest)
    if n == 0:
        raise SpiceError(f"{deck}: no '.include ../netlist/...' line")
    for name, value in params.items():
        rest, k = re.subn(rf"(?m)^(\.param .*\b{name}=)\S+", rf"\g<1>{value}", rest)
        if k != 1:
            raise SpiceError(f"{deck}: expected one .param line with {name}=")
    if saves:
        rest, k = re.subn(r"(?m)^\.control$", lambda mt: f"{saves}.control", rest, count=1)
        if k != 1:
            raise SpiceError(f"{deck}: no .control line to write the saves before")
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


def run_block(deck: Path, header: Path, netlist: Path, folder: Path, params=None,
              saves: str = "") -> str:
    """ngspice in batch on a block deck, in a folder of its own; returns its output."""
    return bench.run_batch(folder, deck.name,
                           block_deck(deck, header, netlist, params or {}, saves), timeout=900)


CORE_INSTANCE = "xbm"       # benches/model_core.sp's instance of bm_core


@dataclass
class CoreProbes:
    """The core's devices that the model reads, by ngspice name as seen from model_core.sp
    (cgmbias/loopcut.py core_devices), and R's top node."""
    m1: list
    m2: list
    mp1: list
    s2: str

    def saves(self) -> str:
        lines = [f".save v({self.s2})"]
        lines += [f".save @{d}[id] @{d}[gm]" for d in self.m1 + self.mp1]
        lines += [f".save @{d}[id] @{d}[gm] @{d}[gmbs]" for d in self.m2]
        return "\n".join(lines) + "\n"


def core_probes(netlist: Path) -> CoreProbes:
    try:
        devs = loopcut.core_devices(loopcut.read_expanded(netlist), "bm_core")
    except loopcut.CutError as e:
        raise SpiceError(f"the core's devices: {e}") from None
    name = lambda fets: [f.spice_name(CORE_INSTANCE) for f in fets]     # noqa: E731
    return CoreProbes(name(devs["M1"]), name(devs["M2"]), name(devs["MP1"]),
                      f"{CORE_INSTANCE}.{devs['S2']}")


def core_figures(data: dict, p: CoreProbes, t_drift: float = 25e-6) -> dict:
    """The core's figures from model_core.sp's record, at its last point: each role's current
    and conductances summed over its devices (|Id| each, since an extracted finger may have its
    drain and source exchanged), R from its voltage and M2's current, and I_C's relative move
    from t_drift to the end."""
    t = measure.column(data, "time")
    if t.size < 2 or not t[0] <= t_drift < t[-1]:
        raise measure.MeasureError(f"the core's record ends at {t[-1] if t.size else None} s, "
                                   f"before {t_drift} s")
    col = lambda d, q: measure.column(data, f"@{d}[{q}]")                # noqa: E731
    total = lambda devs, q, f=(lambda a: a): sum(f(col(d, q)) for d in devs)  # noqa: E731
    i1 = total(p.m1, "id", abs)
    i2 = total(p.m2, "id", abs)
    ic, ic_at = float(i1[-1]), float(np.interp(t_drift, t, i1))
    return {"ic_a": ic,
            "i2_a": float(i2[-1]),
            "r_ohm": float(abs(measure.column(data, f"v({p.s2})")[-1]) / i2[-1]),
            "gm1_s": float(total(p.m1, "gm")[-1]),
            "gm2_s": float(total(p.m2, "gm")[-1]),
            "gmb2_s": float(total(p.m2, "gmbs")[-1]),
            "gmp_s": float(total(p.mp1, "gm")[-1]),
            "idp_a": float(total(p.mp1, "id", abs)[-1]),
            "drift": abs(ic - ic_at) / ic if ic > 0 else float("inf")}


def core_point(header: Path, netlist: Path, folder: Path, temp: float, vdd: float,
               probes: CoreProbes) -> dict:
    sub = folder / f"core_{temp:g}C_{vdd:g}V"
    sub.mkdir(parents=True, exist_ok=True)
    h = bench.header_at(header, sub, temp, vdd)
    run_block(ROOT / "benches" / "model_core.sp", h, netlist, sub, saves=probes.saves())
    got = core_figures(measure.read_wrdata(sub / "model_core.dat"), probes)
    if got["ic_a"] <= 0 or got["r_ohm"] <= 0:
        raise SpiceError(f"{sub}: the core is dead (I_C {got['ic_a']} A)")
    if got["drift"] > DRIFT_MAX:
        raise SpiceError(f"{sub}: the core has not settled (I_C moved {100 * got['drift']:.3f} %"
                         " over the last 5 us)")
    return got


def kit_coefficients(header: Path) -> dict:
    """The kit's mismatch coefficients, from the models_global.spice that the header includes."""
    for line in header.read_text().splitlines():
        mt = re.match(r"(?i)^\.include\s+(\S*models_global\.spice)\s*$", line.strip())
        if mt:
            text = Path(mt.group(1)).read_text()
            break
    else:
        raise SpiceError(f"{header}: includes no models_global.spice (the kit's coefficients)")
    out = {}
    for key, name in (("avt_n", "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5"),
                      ("avt_p", "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5"),
                      ("a_r", "sw_mm_sky130_fd_pr__res_high_po")):
        mt = re.search(rf"(?m)\b{name}\s*=\s*([-+0-9.eE]+)", text)
        if not mt:
            raise SpiceError(f"the kit's models_global.spice has no {name}")
        out[key] = float(mt.group(1))
    return out


def mirror_from(folder: Path) -> tuple:
    """The output core's sweeps: (IREF, mean IOUT) at 2.0 V, (VOUT, mean IOUT) at 20 uA, and
    the input diode's voltage over the IREF sweep."""
    out = []
    for name, scale in (("model_iref.dat", "i(vmr)"), ("model_vout.dat", "v-sweep")):
        data = measure.read_wrdata(folder / name)
        outs = [measure.column(data, f"i(vm{k})") for k in range(1, 5)]
        out.append((measure.column(data, scale), sum(outs) / 4.0))
        if name == "model_iref.dat":
            v_iref = measure.column(data, "v(iref)")
    return out[0], out[1], v_iref


def main() -> int:
    header, netlist, folder = env_paths()
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if dac_f() != trim.F:
        print(f"no figure: F is {dac_f()} in netlist/trim_dac.spice and {trim.F} in the step table")
        return 0

    # 1. the production procedure at 27 C, 3.3 V picks the code
    h27 = bench.header_at(header, folder, 27.0, 3.3)
    probes = bench.rule_probes(netlist)
    with Session(bench.deck(h27, netlist, bench.HELD_OUTPUTS, "cgm_bias model bench: trim",
                            probes), folder / "trim27", "trim") as s:
        r = bench.production_trim(s, 27.0, probes)
    if r.code is None:
        print(f"no figure: the production procedure refused this part ({r.refused})")
        return 0
    code = r.code
    print(f"code = {code}")

    # 2. block simulations at the corner's process fit the model: the core at temperatures and
    # supplies that leave out the corner's own temperature (the law predicts there), the output
    # core alone at the corner (the mirror's ratio has no temperature law of its own)
    probes = core_probes(netlist)
    temps = [t for t in CORE_TEMPS_C if not math.isclose(t, temp)]
    t_vdd = next(t for t in SUPPLY_TEMPS_C if not math.isclose(t, temp))
    pts = {t: core_point(header, netlist, folder, t, 3.3, probes) for t in temps}
    vpts = {v: core_point(header, netlist, folder, t_vdd, v, probes) for v in CORE_VDDS}
    core = model.fit_core(temps, [pts[t]["ic_a"] for t in temps], [pts[t]["r_ohm"] for t in temps],
                          list(CORE_VDDS), [vpts[v]["ic_a"] for v in CORE_VDDS], t_vdd=t_vdd)
    print(f"core fit: {len(temps)} temperatures at 3.3 V ({', '.join(f'{t:g}' for t in temps)} C)"
          f" and {', '.join(f'{v:g}' for v in CORE_VDDS)} V at {t_vdd:g} C; none at {temp:g} C")
    # the core at the corner itself: not fitted; its operating point serves the mismatch estimate
    here = core_point(header, netlist, folder, temp, vdd, probes)
    fit_err = 100.0 * (float(core.i_c(temp, vdd)) / here["ic_a"] - 1.0)
    print(f"core: mu Cox0 {1e6 * core.mucox0:.2f} uA/V^2, m {core.m:.4f}, m2 {core.m2:.4f}, "
          f"R0 {core.r0:.1f} ohm, tc1 {core.tc1:.4g}/K, tc2 {core.tc2:.4g}/K^2, "
          f"s_vdd {100 * core.s_vdd:.4f} %/V; I_C here {1e6 * here['ic_a']:.4f} uA (the law "
          f"predicts {fit_err:+.4f} %)")
    out_dir = folder / "out_core"
    run_block(ROOT / "benches" / "model_out.sp", header, netlist, out_dir,
              {"iref": "20u", "ivbp": f"{float(core.i_c(temp, vdd)) / N_P:.6e}"})
    (ir, io), (vo, iv), v_iref = mirror_from(out_dir)
    gmid_m3 = model.gmid_from_sweep(ir, v_iref, model.IREF0)
    mirror = model.fit_mirror(ir, io, vo, iv)
    print(f"output mirror: a0 {mirror.a0:.6f}, a1 {mirror.a1:.4g}/A, lambda_out "
          f"{1e6 * mirror.lambda_out:.4f} ppm/V")
    mdl = model.Model(core, mirror)
    print(f"model's own code at 27 C, 3.3 V: {mdl.code()} (the procedure's on the transistors: "
          f"{code})")

    # 3. the whole circuit at that code, at the corner's supply and temperature
    run = bench.run_deck(ROOT / "benches" / "function.sp", header, netlist, folder / "circuit",
                         code)
    figs, notes = bench.post_figures("function", run)
    for line in notes:
        print(line)
    circuit = figs.get("iout_ua", [])
    if len(circuit) != 4:
        print("no figure: the whole circuit gave no valid output currents at the code")
        return 0
    i_model = float(mdl.i_out(temp, vdd, code))
    err = model.error_pct(i_model, [1e-6 * i for i in circuit])
    print("circuit: " + ", ".join(f"IOUT{k} {i:.4f} uA" for k, i in enumerate(circuit, 1))
          + f"; model {1e6 * i_model:.4f} uA ({err:+.4f} %)")

    # mismatch, from the kit's coefficients and the core's operating point at the corner
    kit = kit_coefficients(header)
    cm = model.CoreMismatch(here["ic_a"], here["r_ohm"], here["gm1_s"], here["gm2_s"],
                            here["gmb2_s"],
                            here["gmp_s"] / here["idp_a"], kit["avt_n"], kit["avt_p"], kit["a_r"],
                            AREA_M1, AREA_M2, AREA_P_UNIT, N_P, AREA_R)
    terms = ", ".join(f"{k} {100 * v:.3f} %" for k, v in cm.terms().items())
    print(f"mismatch: core current sigma {100 * cm.sigma():.3f} % ({terms})")
    ut = cm.untrimmed_terms(gmid_m3, AREA_M3)
    terms = ", ".join(f"{k} {100 * v:.3f} %" for k, v in ut.items())
    print(f"mismatch: untrimmed output sigma at code 32 {100 * cm.untrimmed_sigma(gmid_m3, AREA_M3):.3f}"
          f" % ({terms}); output against output "
          f"{100 * model.output_match_sigma(gmid_m3, kit['avt_n'], AREA_M3):.3f} % "
          f"(M3's gm/Id {gmid_m3:.2f}/V)")
    # output noise: .noise on the transistors at the corner, at the part's code (cgmbias/noise.py)
    nz = noise.output_noise(header, netlist, folder / "noise", code)
    (folder / "noise_spectrum.csv").write_text(nz.csv())
    nf = nz.figures()
    print(f"noise: IOUT1 {nf['in_1k_pa']:.2f} pA/rtHz at 1 kHz, {nf['in_100k_pa']:.2f} pA/rtHz at "
          f"100 kHz, {nf['irms_na']:.3f} nA rms over {nz.band_hz[0]:g} Hz to {nz.band_hz[1]:g} Hz"
          f" (resistors {100 * nz.resistor_share:.0f} % of the power; largest: "
          + ", ".join(f"{k} {100 * v:.0f} %" for k, v in nz.top(3)) + ")")
    for line in nz.notes:
        print(f"note: {line}")

    # the fitted model, for the records made from it outside CI (benches/model_records.py)
    (folder / "model.json").write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER", ""), "temp": temp, "vdd": vdd, "code": code,
         "core": dataclasses.asdict(core), "mirror": dataclasses.asdict(mirror),
         "circuit_ua": circuit, "model_ua": 1e6 * i_model, "err_pct": err,
         "noise": {**nf, "band_hz": list(nz.band_hz)}}, indent=1) + "\n")
    print(f"err_pct = {abs(err):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, model.ModelError, measure.MeasureError, trim.TrimError,
            noise.NoiseError) as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
