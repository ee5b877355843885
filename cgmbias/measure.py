"""Measurements of the benches: figures from waveforms and sweeps that ngspice wrote.

Each function takes plain arrays and raises MeasureError where its input cannot give a figure
(missing, garbled, too short, or a signal that never does what is measured), so that a bench
prints no figure rather than a wrong one.
"""
from __future__ import annotations

import json
import math
import re
from pathlib import Path

import numpy as np

I_MIN_UA, I_MAX_UA = 8.0, 48.0      # plan's bench rule: a live output lies within 8 to 48 uA
SAT_MARGIN_V = 0.1                  # and M3, M5, M7 have Vds > Vdsat + 0.1 V


class MeasureError(ValueError):
    """No figure can be taken from this input."""


def read_wrdata(path) -> dict:
    """Columns of an ngspice `wrdata` file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0].split()
    rows = []
    for n, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(names):
            raise MeasureError(f"{path}:{n}: {len(parts)} columns, header has {len(names)}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError:
            raise MeasureError(f"{path}:{n}: not a number in {ln.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    out = {}
    for k, name in enumerate(names):
        key = vector_name(name)
        if key in out:
            if not np.array_equal(out[key], data[:, k]):
                raise MeasureError(f"{path}: two different columns named {key}")
            continue
        out[key] = data[:, k]
    return out


_SCALES = {"time", "frequency", "v-sweep", "i-sweep", "temp-sweep"}


def vector_name(name: str) -> str:
    """ngspice's vector names as written with `wrdata all` in the forms a deck uses:
    "vm1#branch" is i(vm1), a bare node "vdd" is v(vdd)."""
    n = name.lower()
    if n.endswith("#branch"):
        return f"i({n[:-7]})"
    if n in _SCALES or n.startswith("@") or "(" in n:
        return n
    return f"v({n})"


def column(data: dict, name: str) -> np.ndarray:
    try:
        return data[vector_name(name)]
    except KeyError:
        raise MeasureError(f"no vector {name!r} (have: {', '.join(sorted(data))[:300]})") from None


def _xy(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise MeasureError("need two arrays of equal length, at least two points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("non-finite values")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("abscissa is not strictly increasing")
    return x, y


def window_mean(t, y, t0, t1) -> float:
    """Time average of y over [t0, t1]; the record must cover the window."""
    t, y = _xy(t, y)
    if not t0 < t1 or t0 < t[0] or t1 > t[-1] + 1e-15:
        raise MeasureError(f"window {t0}..{t1} not inside the record {t[0]}..{t[-1]}")
    grid = np.union1d(t[(t > t0) & (t < t1)], [t0, t1])
    return float(np.trapezoid(np.interp(grid, t, y), grid) / (t1 - t0))


def window_pkpk(t, y, t0, t1) -> float:
    """Peak-to-peak of y over [t0, t1]."""
    t, y = _xy(t, y)
    if not t0 < t1 or t0 < t[0] or t1 > t[-1] + 1e-15:
        raise MeasureError(f"window {t0}..{t1} not inside the record {t[0]}..{t[-1]}")
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 8:
        raise MeasureError("fewer than 8 samples in the window")
    return float(np.ptp(y[sel]))


def window_peak(t, y, t0, t1) -> tuple:
    """The largest value of y over [t0, t1] and the time at which it occurs."""
    t, y = _xy(t, y)
    if not t0 < t1 or t0 < t[0] or t1 > t[-1] + 1e-15:
        raise MeasureError(f"window {t0}..{t1} not inside the record {t[0]}..{t[-1]}")
    sel = np.nonzero((t >= t0) & (t <= t1))[0]
    if len(sel) < 2:
        raise MeasureError("fewer than 2 samples in the window")
    k = sel[int(np.argmax(y[sel]))]
    return float(y[k]), float(t[k])


def time_above(t, y, level, t0, t1) -> float:
    """How long y stays above level within [t0, t1], in all (crossings interpolated)."""
    t, y = _xy(t, y)
    if not t0 < t1 or t0 < t[0] or t1 > t[-1] + 1e-15:
        raise MeasureError(f"window {t0}..{t1} not inside the record {t[0]}..{t[-1]}")
    if not math.isfinite(level):
        raise MeasureError(f"level {level!r} unusable")
    grid = np.union1d(t[(t > t0) & (t < t1)], [t0, t1])
    e = np.interp(grid, t, y) - level
    total = 0.0
    for a, b, ea, eb in zip(grid[:-1], grid[1:], e[:-1], e[1:]):
        if ea > 0 and eb > 0:
            total += b - a
        elif ea > 0 or eb > 0:                        # one crossing in this interval
            total += (b - a) * max(ea, eb) / abs(ea - eb)
    return float(total)


def settle_time(t, y, final, tol, t_from=0.0) -> float:
    """Time from t_from until y stays within tol*|final| of final to the end of the record."""
    t, y = _xy(t, y)
    if not final or not math.isfinite(final) or tol <= 0:
        raise MeasureError(f"final value {final!r} or tolerance {tol!r} unusable")
    out = np.abs(y - final) > tol * abs(final)
    out &= t >= t_from
    if out[-1]:
        raise MeasureError("not within the band at the end of the record")
    if not np.any(out):
        return 0.0
    k = int(np.nonzero(out)[0][-1])               # last sample outside the band
    # the crossing into the band, between samples k and k+1
    e0 = abs(y[k] - final) - tol * abs(final)
    e1 = abs(y[k + 1] - final) - tol * abs(final)
    tc = t[k] + (t[k + 1] - t[k]) * e0 / (e0 - e1) if e0 != e1 else t[k + 1]
    return float(tc - t_from)


def time_high(t, v, ref, t_from=0.0) -> float:
    """Time from t_from until v rises above ref (array or number) and stays above it."""
    t, v = _xy(t, v)
    ref = np.broadcast_to(np.asarray(ref, dtype=float), t.shape)
    high = v > ref
    if not high[-1]:
        raise MeasureError("not high at the end of the record")
    low = np.nonzero(~high & (t >= t_from))[0]
    if len(low) == 0:
        return 0.0
    k = int(low[-1])
    d0, d1 = v[k] - ref[k], v[k + 1] - ref[k + 1]
    tc = t[k] + (t[k + 1] - t[k]) * (-d0) / (d1 - d0) if d1 != d0 else t[k + 1]
    return float(tc - t_from)


def first_crossing(t, v, ref, t0, t1, rising: bool):
    """Time from t0 until v first crosses ref (array or number) upward (rising) or downward
    within [t0, t1], interpolated; None if it does not cross there. A window outside the record
    is an error."""
    t, v = _xy(t, v)
    if not t0 < t1 or t0 < t[0] or t1 > t[-1] + 1e-15:
        raise MeasureError(f"window {t0}..{t1} not inside the record {t[0]}..{t[-1]}")
    ref = np.broadcast_to(np.asarray(ref, dtype=float), t.shape)
    d = v - ref
    k0 = int(np.searchsorted(t, t0, side="left"))
    k1 = int(np.searchsorted(t, t1, side="right"))
    for k in range(max(k0, 1), k1):
        a, b = d[k - 1], d[k]
        if (rising and a <= 0 < b) or (not rising and a >= 0 > b):
            tc = t[k - 1] + (t[k] - t[k - 1]) * (-a) / (b - a)
            if tc >= t0:
                return float(tc - t0)
    return None


def lowest_high_supply(vdd, v, vdd_min: float = 0.0) -> float:
    """Lowest supply at which v reads high (v > vdd/2, and vdd above vdd_min), over the whole
    record."""
    vdd = np.asarray(vdd, dtype=float)
    v = np.asarray(v, dtype=float)
    if vdd.shape != v.shape or vdd.ndim != 1 or len(vdd) < 2:
        raise MeasureError("need two arrays of equal length")
    if not (np.all(np.isfinite(vdd)) and np.all(np.isfinite(v))):
        raise MeasureError("non-finite values")
    high = v > vdd / 2
    high &= vdd > max(vdd_min, 0.0)    # at VDD = 0 nothing reads high (0 > 0 is false anyway)
    if not np.any(high):
        raise MeasureError("never high")
    return float(np.min(vdd[high]))


def least_resistance(v, i) -> float:
    """Least small-signal resistance dV/dI over a DC sweep, from the largest |dI/dV|."""
    v, i = _xy(v, i)
    if len(v) < 3:
        raise MeasureError("a sweep of at least three points is needed")
    g = np.abs(np.diff(i) / np.diff(v))
    gmax = float(np.max(g))
    if gmax == 0:
        raise MeasureError("no current change at all over the sweep (a dead output?)")
    return 1.0 / gmax


def tian_loop_gain(v_vinj, i_vinj, v_iinj, i_iinj):
    """Loop gain (return ratio) from Tian's two injections.

    v_* is the voltage on the probe's forward side (the amplifier input, where the current is
    injected), i_* the current through the probe's series source from that side to the return
    side; *_vinj from the run with 1 V in series, *_iinj from the run with 1 A injected.
    Negative feedback gives T > 0 at low frequency.
    """
    vv, iv, vi, ii = (np.asarray(a, dtype=complex) for a in (v_vinj, i_vinj, v_iinj, i_iinj))
    d = 2.0 * (vi * iv - vv * ii) + vv + ii
    return -1.0 / (1.0 - 1.0 / d)


def unity_crossings(f, t_complex) -> list:
    """Every crossing of |T| = 1 of a return ratio T(f), T > 0 at DC, in frequency order: a list
    of (frequency, margin in deg, 'down' or 'up').

    The margin at a crossing is 180 deg less the size of T's phase there, the phase unwrapped
    from 0 at the lowest frequency: for the usual lagging loop this is 180 + phase; a phase
    that has lagged past -180 deg reads negative; a lead near +180 deg reads as small as a lag
    near -180 deg. Frequency and phase are interpolated in log |T| and log f between samples.
    A sweep that does not start above one with T > 0, or does not end below one, gives none.
    """
    f = np.asarray(f, dtype=float)
    tc = np.asarray(t_complex, dtype=complex)
    if f.ndim != 1 or f.shape != tc.shape or len(f) < 3 or np.any(np.diff(f) <= 0):
        raise MeasureError("need a rising frequency sweep of at least three points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(tc))) or np.any(f <= 0):
        raise MeasureError("non-finite loop gain or frequency")
    mag = np.abs(tc)
    if tc[0].real <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency (wrong sense or dead loop)")
    if mag[0] <= 1:
        raise MeasureError("loop gain below one at the lowest frequency")
    if mag[-1] >= 1:
        raise MeasureError("loop gain still above one at the highest frequency")
    if np.any(mag == 0):
        raise MeasureError("loop gain is zero at some frequency")
    lm = np.log(mag)
    ph = np.unwrap(np.angle(tc))
    ph = ph - 2 * np.pi * round(ph[0] / (2 * np.pi))
    out = []
    for k in np.nonzero(np.sign(lm[:-1]) != np.sign(lm[1:]))[0]:
        k = int(k)
        if lm[k] == 0 and k > 0:
            continue                                  # counted at the sample before
        a = lm[k] / (lm[k] - lm[k + 1])
        lf = math.log(f[k]) + a * (math.log(f[k + 1]) - math.log(f[k]))
        phase = ph[k] + a * (ph[k + 1] - ph[k])
        out.append((float(math.exp(lf)), 180.0 - abs(math.degrees(phase)),
                    "down" if lm[k] > lm[k + 1] else "up"))
    if not out:
        raise MeasureError("no crossing of unit loop gain found")
    return out


def phase_margin(f, t_complex):
    """Phase margin (deg) and its frequency: the worst margin over EVERY crossing of |T| = 1
    (unity_crossings), not only the last, so that a notch or a second crossing can neither hide
    nor fake one. A loop whose gain never exceeds one, or whose sweep does not reach beyond its
    last crossing, gives no figure."""
    pm, fc, _ = min((pm, fc, d) for fc, pm, d in unity_crossings(f, t_complex))
    return pm, fc


_DEV = re.compile(r"^@(?P<dev>.+)\[(?P<par>vds|vdsat)\]$")


def saturation_margins(data: dict, whole=False) -> dict:
    """Vds - Vdsat of each device whose [vds] and [vdsat] were saved: at the record's end, or
    (whole=True) the least over the whole record (a sweep)."""
    pairs: dict = {}
    for name, col in data.items():
        m = _DEV.match(name)
        if m:
            pairs.setdefault(m["dev"], {})[m["par"]] = np.asarray(col, dtype=float)
    if not pairs:
        raise MeasureError("no device Vds/Vdsat saved")
    out = {}
    for dev, p in pairs.items():
        if set(p) != {"vds", "vdsat"}:
            raise MeasureError(f"{dev}: needs both vds and vdsat")
        margin = np.abs(p["vds"]) - np.abs(p["vdsat"])
        out[dev] = float(np.min(margin) if whole else margin[-1])
    return out


ROLES = ("M3", "M5", "M7")


def read_roles(path) -> dict:
    """The bench rule's devices as a bench wrote them (cgmbias/bench.py RuleProbes):
    {"IOUT1": {"M3": [device, ...], "M5": [...], "M7": [...]}, ...}. Missing, garbled, or a cell
    with a role missing or empty is an error."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    try:
        roles = json.loads(path.read_text())
    except ValueError as e:
        raise MeasureError(f"{path}: does not read: {e}") from None
    if not isinstance(roles, dict) or not roles:
        raise MeasureError(f"{path}: no cells")
    for cell, by_role in roles.items():
        if not isinstance(by_role, dict) or set(by_role) != set(ROLES):
            raise MeasureError(f"{path}: {cell} must list exactly the roles {ROLES}")
        for role, devs in by_role.items():
            if (not isinstance(devs, list) or not devs
                    or not all(isinstance(d, str) and d for d in devs)):
                raise MeasureError(f"{path}: {cell} {role} has no devices")
    return roles


def role_margins(data: dict, roles: dict, whole=False) -> dict:
    """The least Vds - Vdsat over the devices of each role of each cell: {cell: {role: (margin,
    device with the least, number of devices)}}, at the record's end or (whole=True) the least
    over the whole record. Every device must have its [vds] and [vdsat] saved; a role with no
    device is an error, never a pass."""
    margins = saturation_margins(data, whole)
    out = {}
    for cell, by_role in roles.items():
        out[cell] = {}
        for role in ROLES:
            devs = by_role.get(role) or []
            if not devs:
                raise MeasureError(f"{cell}: no {role} device to judge")
            missing = [d for d in devs if d.lower() not in margins]
            if missing:
                raise MeasureError(f"{cell} {role}: no saved Vds/Vdsat for {missing[0]}"
                                   + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
            least = min(devs, key=lambda d: margins[d.lower()])
            out[cell][role] = (margins[least.lower()], least, len(devs))
    return out


def check_operating_point(currents_ua, margins: dict) -> list:
    """Reasons why the outputs are not a valid operating point (empty list: valid).

    The plan's bench rule: every output within 8 to 48 uA, and M3, M5, M7 of every cell, each
    role by its least device, with Vds > Vdsat + 0.1 V. margins is role_margins' result, and
    must hold every role of exactly the cells IOUT1 .. IOUTn of the currents given.
    """
    why = []
    cells = [f"IOUT{k}" for k in range(1, len(currents_ua) + 1)]
    for cell, i in zip(cells, currents_ua):
        if not (math.isfinite(i) and I_MIN_UA <= i <= I_MAX_UA):
            why.append(f"{cell} at {i:.4g} uA, outside {I_MIN_UA}..{I_MAX_UA} uA")
    if not cells:
        why.append("no output currents")
    if set(margins) != set(cells):
        why.append(f"cells judged {sorted(margins)} are not the outputs {cells}")
    for cell in cells:
        for role in ROLES:
            entry = margins.get(cell, {}).get(role)
            if entry is None:
                why.append(f"{cell}: {role} not judged")
                continue
            mg, dev, n = entry
            if not mg > SAT_MARGIN_V:
                why.append(f"{cell} {role} ({dev}, least of {n}): Vds - Vdsat is {mg:.3f} V, "
                           f"not above {SAT_MARGIN_V} V")
    return why


def deviation_while_high(t, currents, finals, vdd, flag, t0, t1, vdd_min: float = 0.0) -> float:
    """Largest deviation, in % of its settled value, of any output from that value over the
    samples in [t0, t1] where flag reads high (flag > vdd/2, vdd > vdd_min and > 0): the PGOOD
    drop-out figure (design review L3), and OUTOK's. currents and finals are lists, one entry per output. A flag that is never
    high in the window gives no figure (never 0 %)."""
    t = np.asarray(t, dtype=float)
    arrays = [np.asarray(a, dtype=float) for a in (vdd, flag, *currents)]
    if t.ndim != 1 or len(t) < 2 or any(a.shape != t.shape for a in arrays):
        raise MeasureError("need arrays of equal length, at least two points")
    if not all(np.all(np.isfinite(a)) for a in (t, *arrays)):
        raise MeasureError("non-finite values")
    if len(currents) == 0 or len(currents) != len(finals):
        raise MeasureError("need one settled value for each output")
    if not t0 < t1 or t0 < t[0] or t1 > t[-1] + 1e-15:
        raise MeasureError(f"window {t0}..{t1} not inside the record {t[0]}..{t[-1]}")
    vdd, flag = arrays[0], arrays[1]
    high = (flag > vdd / 2) & (vdd > max(vdd_min, 0.0)) & (t >= t0) & (t <= t1)
    if not np.any(high):
        raise MeasureError("the flag is never high in the window")
    worst = 0.0
    for i, final in zip(arrays[2:], finals):
        if not (math.isfinite(final) and final != 0):
            raise MeasureError(f"settled value {final!r} unusable")
        worst = max(worst, float(np.max(np.abs(i[high] - final))) / abs(final))
    return 100.0 * worst


def crosstalk(t, currents, finals, t_edge, t_end, tol=0.01, t_after=10e-6) -> dict:
    """What an event at t_edge does to the outputs that it does not touch, over [t_edge, t_end)
    (t_end is the next event's time, left out)
    (the crosstalk bench, design review R3). currents and finals: one array and one settled value
    per output. In % of each output's settled value, the worst over the outputs:
      low_pct, high_pct   the lowest and the highest deviation in the window (signed)
      shift_pct           the largest |deviation| at t_edge + t_after (the settled shift)
    and t_back_s, the time from t_edge until every output stays within tol of its settled
    value to the window's end. An output still outside the band at the window's end, or a
    window outside the record, is an error (no figure)."""
    t = np.asarray(t, dtype=float)
    arrays = [np.asarray(a, dtype=float) for a in currents]
    if t.ndim != 1 or len(t) < 2 or any(a.shape != t.shape for a in arrays):
        raise MeasureError("need arrays of equal length, at least two points")
    if not all(np.all(np.isfinite(a)) for a in (t, *arrays)):
        raise MeasureError("non-finite values")
    if not arrays or len(arrays) != len(finals):
        raise MeasureError("need one settled value for each output")
    if not t_edge + t_after < t_end or t_edge < t[0] or t_end > t[-1] + 1e-15:
        raise MeasureError(f"window {t_edge}..{t_end} (shift at +{t_after}) not inside the "
                           f"record {t[0]}..{t[-1]}")
    win = (t >= t_edge) & (t < t_end)
    low, high, shift, back = math.inf, -math.inf, 0.0, 0.0
    for i, final in zip(arrays, finals):
        if not (math.isfinite(final) and final != 0):
            raise MeasureError(f"settled value {final!r} unusable")
        dev = 100.0 * (i - final) / abs(final)
        low = min(low, float(np.min(dev[win])))
        high = max(high, float(np.max(dev[win])))
        shift = max(shift, abs(float(np.interp(t_edge + t_after, t, dev))))
        back = max(back, settle_time(t[win], i[win], final, tol, t_from=t_edge))
    return {"low_pct": low, "high_pct": high, "shift_pct": shift, "t_back_s": back}
