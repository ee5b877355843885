"""Behavioural model of cgm_bias: each output's current against temperature, supply, trim code and
output voltage, its mismatch and its noise, with every parameter named as in the circuit.

Core (netlist/bm_core.spice). M2 is K = 4 copies of M1 (W/L = 2) with R in its source, and a
1:1 PMOS mirror forces equal currents, so gm(M1) = 2 (1 - 1/sqrt K) / R and

    I_C(T, VDD) = 2 (1 - 1/sqrt K)^2 / (mu Cox(T) (W/L) R(T)^2) * (1 + s_vdd (VDD - 3.3 V))

    mu Cox(T) = mu Cox0 (T/T0)^-(m + m2 ln(T/T0))      mobility exponent m, its curvature m2
    R(T)      = R0 (1 + tc1 (T - 27 C) + tc2 (T - 27 C)^2)   res_high_po, head and body together

(T in kelvin, T0 = 300.15 K). I_C is M1's current. s_vdd is the core's line regulation.

Trim (netlist/trim_dac.spice), as designed and never fitted: F + code units of the core's
mirror unit, each I_C/44 (44 units carry M1's current), so

    IREF = (I_C / 44) (F + code),     g(code) = (F + code) / (F + 32),   F = 60.

Output (netlist/out_core.spice): each output copies IREF with the ratio a(IREF) = a0 + a1
(IREF - 20 uA), from the drawn core's own simulation, and rises with its voltage:

    IOUT = a(IREF) IREF (1 + lambda_out (VOUT - 2.0 V)).

Mismatch (Pelgrom: sigma(dVth) = A_VT / sqrt(W L), the kit's A_VT for each device and its R
coefficient; gm, gmbs and Id from the block simulation). M2's source sits on R, so its body
effect (eta = gmbs2/gm2) adds to R's feedback. A Vth offset d of M2 against M1, a ratio error e of
the PMOS mirror (I2 = (1 + e) I1) and an error dR of R move M1's current by

    dI1/I1 = -d / (I1 D),   -e ((1 + eta) R + 1/gm2) / D,   -(dR/R) (1 + eta) R / D,
    D = (1 + eta) R + 1/gm2 - 1/gm1

(with the square law and no body effect: 2 d/V_R, 3 e and 2 dR/R at K = 4). The untrimmed
output adds the trim DAC's units against the PMOS diode that they copy, and M3 against the input
diode MIN: with v1, v2 and vd the |Vth| errors of MP1, of MP2 and of the DAC's active units
(weighted by their currents), and G = ((1 + eta) R + 1/gm2)/D,

    dIOUT/IOUT = (gm/Id)_P (-(G - 1) v1 + G v2 - vd) + the M1-M2 and R terms - (gm/Id)_M3 dVth(M3 - MIN).

Output against output: M3 against M3, sqrt(2) (gm/Id)_M3 A_VT / sqrt(W L).

Noise: each output's noise current from .noise on the transistors at the corner
(cgmbias/noise.py), carried as its density and its integral over a stated band.

The core's law is fitted to its block simulations in two steps: ln mu Cox against ln(T/T0) by
linear least squares, then every parameter of the law jointly on the relative error of I_C over
all points (scipy.optimize.least_squares); R's law is its own quadratic fit.

The parameters come from block simulations at the corner that the model bench runs
(benches/model.py): the core with its start-up alone at several temperatures and supplies, none
at the temperature where the model is then compared with the circuit (so the row measures the
law's prediction there), and the drawn output core alone over IREF and over its output voltage. Nothing is taken from the
trim DAC's own output, so a fault of the DAC shows as a model error.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from . import trim

K = 4.0                     # M2 : M1
WL_M1 = 40.0 / 20.0         # M1's W/L
N_CORE = 44                 # core mirror units that carry M1's current: I_u = I_C / 44
F = trim.F                  # fixed units of the trim DAC (the step table's F)
T0_C = 27.0                 # reference temperature
VDD0 = 3.3                  # reference supply
VOUT0 = 2.0                 # output voltage of the specification's rows
IREF0 = 20e-6               # reference IREF of the output ratio
KELVIN = 273.15


class ModelError(ValueError):
    """A fit that cannot be made from the data given, or data that is not a number."""


def _finite(values, what: str) -> np.ndarray:
    a = np.asarray(values, dtype=float)
    if a.size == 0 or not np.all(np.isfinite(a)):
        raise ModelError(f"{what}: not a finite number in {values!r}")
    return a


# --- the core ----------------------------------------------------------------------------------

@dataclass
class Core:
    mucox0: float           # mu Cox of M1 at 27 C, A/V^2
    m: float                # mobility exponent
    m2: float               # its curvature: the exponent at T is m + m2 ln(T/T0)
    r0: float               # R at 27 C, ohm
    tc1: float              # 1/K
    tc2: float              # 1/K^2
    s_vdd: float            # line regulation, 1/V

    def mucox(self, t_c):
        x = np.log((np.asarray(t_c, dtype=float) + KELVIN) / (T0_C + KELVIN))
        return self.mucox0 * np.exp(-(self.m + self.m2 * x) * x)

    def r(self, t_c):
        dt = np.asarray(t_c, dtype=float) - T0_C
        return self.r0 * (1.0 + self.tc1 * dt + self.tc2 * dt ** 2)

    def i_c(self, t_c, vdd=VDD0):
        law = 2.0 * (1.0 - 1.0 / math.sqrt(K)) ** 2 / (self.mucox(t_c) * WL_M1 * self.r(t_c) ** 2)
        return law * (1.0 + self.s_vdd * (np.asarray(vdd, dtype=float) - VDD0))


def mucox_from(i_c, r):
    """mu Cox that the core's law gives for a measured I_C and R."""
    return 2.0 * (1.0 - 1.0 / math.sqrt(K)) ** 2 / (WL_M1 * np.asarray(r) ** 2 * np.asarray(i_c))


def fit_core(temps_c, i_c, r, vdds=(), i_c_vdd=(), t_vdd=T0_C) -> Core:
    """The core's parameters from its block simulation: I_C and R at VDD0 at several distinct
    temperatures (at least three; 27 C need not be among them, the law is written about it), and
    I_C at other supplies at the temperature t_vdd, which must be one of those temperatures (the
    supply term is anchored on the VDD0 point there)."""
    t = _finite(temps_c, "temperatures")
    ic = _finite(i_c, "I_C")
    rr = _finite(r, "R")
    if not (len(t) == len(ic) == len(r)) or len(t) < 3:
        raise ModelError(f"the core fit needs I_C and R at three temperatures or more "
                         f"({len(t)} temperatures, {len(ic)} currents, {len(rr)} resistances)")
    if np.any(ic <= 0) or np.any(rr <= 0):
        raise ModelError("the core fit needs positive currents and resistances (a dead core?)")
    if len(set(t.tolist())) != len(t):
        raise ModelError(f"the core fit needs distinct temperatures, got {t.tolist()}")
    dt = t - T0_C
    q = np.polyfit(dt, rr, 2)                       # R0 tc2 dT^2 + R0 tc1 dT + R0
    r0 = q[2]
    x = np.log((t + KELVIN) / (T0_C + KELVIN))
    y = np.log(mucox_from(ic, rr))
    if len(t) >= 4:                                  # ln mu Cox = ln mu Cox0 - m x - m2 x^2
        a = np.vstack([np.ones_like(x), x, x ** 2]).T
        p, *_ = np.linalg.lstsq(a, y, rcond=None)
        mucox0, m, m2 = math.exp(p[0]), -p[1], -p[2]
    else:
        a = np.vstack([np.ones_like(x), x]).T
        p, *_ = np.linalg.lstsq(a, y, rcond=None)
        mucox0, m, m2 = math.exp(p[0]), -p[1], 0.0
    core = Core(mucox0, m, m2, r0, q[1] / r0, q[0] / r0, 0.0)
    v = _finite(vdds, "supplies") if len(vdds) else np.array([])
    iv = _finite(i_c_vdd, "I_C at the supplies") if len(v) else np.array([])
    if len(iv) != len(v):
        raise ModelError("one I_C for each supply")
    if len(v) and not np.any(np.isclose(t, t_vdd)):
        raise ModelError(f"the supply points at {t_vdd} C need the {VDD0} V point at {t_vdd} C "
                         f"among the temperatures {t.tolist()}")
    # the linear fit above, in ln mu Cox, starts a joint fit of the law to every point in the
    # measured quantity itself: least squares of the relative error of I_C (scipy)
    temps = np.concatenate([t, np.full(len(v), float(t_vdd))])
    supplies = np.concatenate([np.full(len(t), VDD0), v])
    meas = np.concatenate([ic, iv])
    free = ["mucox0", "m"] + (["m2"] if len(t) >= 4 else []) + (["s_vdd"] if len(v) else [])

    def residual(p):
        trial = Core(**{**core.__dict__, **dict(zip(free, p))})
        return trial.i_c(temps, supplies) / meas - 1.0

    start = [getattr(core, k) for k in free]
    scale = [{"mucox0": core.mucox0, "s_vdd": 1e-3}.get(k, 1.0) for k in free]
    fit = least_squares(residual, start, x_scale=scale, xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not fit.success:
        raise ModelError(f"the core fit did not converge: {fit.message}")
    for k, val in zip(free, fit.x):
        setattr(core, k, float(val))
    return core


# --- the trim and the output --------------------------------------------------------------------

def i_ref(core: Core, t_c, vdd, code: int):
    """The trim DAC's output as designed: F + code units of I_C/44."""
    return core.i_c(t_c, vdd) / N_CORE * (F + code)


@dataclass
class Mirror:
    a0: float               # IOUT/IREF at 20 uA, 2.0 V
    a1: float               # its slope with IREF, 1/A
    lambda_out: float       # relative output conductance, 1/V: g_out / IOUT

    def ratio(self, iref):
        return self.a0 + self.a1 * (np.asarray(iref, dtype=float) - IREF0)

    def i_out(self, iref, vout=VOUT0):
        iref = np.asarray(iref, dtype=float)
        return self.ratio(iref) * iref * (1.0 + self.lambda_out * (np.asarray(vout) - VOUT0))


def fit_mirror(irefs, iouts, vouts, iouts_v) -> Mirror:
    """The output mirror from the drawn core alone: IOUT at 2.0 V for several IREF (at least two,
    20 uA within their span), and IOUT at 20 uA over the output voltage (at least two points)."""
    ir = _finite(irefs, "IREF")
    io = _finite(iouts, "IOUT")
    vo = _finite(vouts, "VOUT")
    iv = _finite(iouts_v, "IOUT over VOUT")
    if len(ir) != len(io) or len(ir) < 2 or len(vo) != len(iv) or len(vo) < 2:
        raise ModelError("the mirror fit needs IOUT at two IREF or more and at two VOUT or more")
    if np.any(ir <= 0) or np.any(io <= 0) or np.any(iv <= 0):
        raise ModelError("the mirror fit needs positive currents (a dead output?)")
    if not (ir.min() <= IREF0 <= ir.max()):
        raise ModelError(f"IREF {ir.tolist()} does not span {IREF0}")
    a1, a0 = np.polyfit(ir - IREF0, io / ir, 1)
    g, i2 = np.polyfit(vo - VOUT0, iv, 1)
    return Mirror(float(a0), float(a1), float(g / i2))


@dataclass
class Model:
    core: Core
    mirror: Mirror

    def i_ref(self, t_c, vdd, code):
        return i_ref(self.core, t_c, vdd, code)

    def i_out(self, t_c, vdd, code, vout=VOUT0):
        return self.mirror.i_out(self.i_ref(t_c, vdd, code), vout)

    def code(self) -> int:
        """The model's own code choice: the integer code whose output at 27 C and 3.3 V lies
        nearest 20 uA (the step table's rule applied to the model's untrimmed current)."""
        target = trim.I_NOM_UA * 1e-6
        return min(range(trim.CODE_MAX + 1),
                   key=lambda c: (abs(float(self.i_out(T0_C, VDD0, c)) - target), c))


def error_pct(model_a, circuit_a) -> float:
    """The model's error against the circuit, in percent of the circuit's current: the worst of
    the outputs given, signed."""
    circ = _finite(circuit_a, "circuit currents")
    if np.any(circ <= 0):
        raise ModelError(f"circuit currents {circ.tolist()} include a dead output")
    err = 100.0 * (float(model_a) - circ) / circ
    return float(err[np.argmax(np.abs(err))])


# --- mismatch -----------------------------------------------------------------------------------

@dataclass
class CoreMismatch:
    """Inputs of the core's mismatch: the block simulation's operating point and the kit's
    coefficients (A_VT in V um, the resistor's in um)."""
    i1: float               # M1's current, A
    r: float                # R, ohm
    gm1: float              # M1, S
    gm2: float              # M2 (all K copies), S
    gmb2: float             # M2's body transconductance (all K copies), S
    gmid_p: float           # the PMOS mirror units' gm/Id, 1/V
    avt_n: float            # V um
    avt_p: float            # V um
    a_r: float              # resistor body: sigma(R)/R = a_r / sqrt(W L)
    area_m1: float          # um^2
    area_m2: float          # um^2, all K copies
    area_p: float           # one PMOS unit, um^2
    n_p: int                # units a side of the PMOS mirror
    area_r: float           # um^2

    def terms(self) -> dict:
        """sigma(I1)/I1 of each source, as fractions."""
        rb = (1.0 + self.gmb2 / self.gm2) * self.r       # R with M2's body effect
        den = rb + 1.0 / self.gm2 - 1.0 / self.gm1
        if den <= 0 or self.i1 <= 0:
            raise ModelError("the core's operating point gives no finite mismatch (dead core?)")
        s_d = self.avt_n * math.sqrt(1.0 / self.area_m1 + 1.0 / self.area_m2)
        s_e = self.gmid_p * self.avt_p * math.sqrt(2.0 / (self.area_p * self.n_p))
        s_r = self.a_r / math.sqrt(self.area_r)
        return {"M1-M2 Vth": s_d / (self.i1 * den),
                "PMOS mirror": s_e * (rb + 1.0 / self.gm2) / den,
                "R": s_r * rb / den}

    def sigma(self) -> float:
        """sigma(I_C)/I_C, M1's current."""
        return math.sqrt(sum(v ** 2 for v in self.terms().values()))

    def untrimmed_terms(self, gmid_m3: float, area_m3: float, code: int = trim.CENTRE) -> dict:
        """sigma(IOUT)/IOUT of each source at a code, as fractions (see the module's text)."""
        t = self.terms()
        rb = (1.0 + self.gmb2 / self.gm2) * self.r
        g = (rb + 1.0 / self.gm2) / (rb + 1.0 / self.gm2 - 1.0 / self.gm1)
        sv = self.avt_p / math.sqrt(self.area_p * self.n_p)       # MP1 or MP2
        groups = [F] + [1 << b for b in range(6) if code >> b & 1]  # active DAC units by group
        n = sum(groups)
        svd = self.avt_p * math.sqrt(sum((k / n) ** 2 / (self.area_p * k) for k in groups))
        return {"M1-M2 Vth": t["M1-M2 Vth"], "R": t["R"],
                "PMOS mirror and DAC": self.gmid_p * math.sqrt(((g - 1) * sv) ** 2 + (g * sv) ** 2
                                                               + svd ** 2),
                "M3 against MIN": output_match_sigma(gmid_m3, self.avt_n, area_m3)}

    def untrimmed_sigma(self, gmid_m3: float, area_m3: float, code: int = trim.CENTRE) -> float:
        return math.sqrt(sum(v ** 2 for v in self.untrimmed_terms(gmid_m3, area_m3, code).values()))


def gmid_from_sweep(i, v, at: float) -> float:
    """gm/Id of a diode-connected device at the current `at`, from a sweep of its current i and
    its voltage v (d ln I / dV, interpolated at ln(at)); the sweep must hold `at` inside it."""
    ia = _finite(i, "diode current")
    va = _finite(v, "diode voltage")
    if len(ia) != len(va) or len(ia) < 3 or np.any(ia <= 0):
        raise ModelError("gm/Id needs three points or more of positive current")
    order = np.argsort(ia)
    ia, va = ia[order], va[order]
    if np.any(np.diff(va) <= 0):
        raise ModelError("the diode's voltage does not rise with its current")
    if not (ia[0] <= at <= ia[-1]):
        raise ModelError(f"{at} A is outside the sweep {ia[0]} .. {ia[-1]} A")
    slope = np.gradient(np.log(ia), va)
    return float(np.interp(math.log(at), np.log(ia), slope))


def output_match_sigma(gmid_m3: float, avt_n: float, area_m3: float) -> float:
    """sigma of (I1 - I2)/mean for two outputs: their M3 against each other."""
    if gmid_m3 <= 0 or area_m3 <= 0:
        raise ModelError("M3's gm/Id and area must be positive")
    return math.sqrt(2.0) * gmid_m3 * avt_n / math.sqrt(area_m3)
