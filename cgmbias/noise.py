"""Output noise current of cgm_bias, from ngspice's .noise on the transistors.

    output_noise(header, netlist, folder, code) -> NoiseResult

The deck is the whole macro as the benches build it (netlist/cgm_bias.spice through
benches/drive.inc, the sign-off's header and blocks), at the given trim code, with the supply and
EN at {vdd} DC and every output held at 2.0 V by an ideal source. ngspice's .noise gives the noise
of a node voltage, so output 1's current is sensed by a current-controlled voltage source: the
H element HSEN drives its output node NS to 1 V/A times the current through VH1, IOUT1's 2.0 V
hold, and makes no noise of its own. The input source of the analysis is the supply (its
input-referred figure is not used).

Result, at the header's corner (its .temp and .param vdd):
  - the density spectrum of IOUT1's current, A/sqrt(Hz), 1 Hz to 10 MHz, 20 points a decade;
  - the density at 1 kHz and 100 kHz;
  - the rms current integrated over BAND, 10 Hz to 1 MHz: the sensor front ends that the outputs
    bias work from about 10 Hz (below it 1/f noise is drift, which their offset handling and the
    trim absorb, and it adds only by the log law) to about 1 MHz (the supply-ripple row is set at
    1 MHz), and the band holds the gate-line filter's pole (161 to 188 kHz, out_core) with most
    of a decade above it;
  - each device's share of the noise power in the band, from ngspice's contributions per device
    (their sum is checked against the total).

It raises NoiseError rather than give a figure that is not one:
  - the operating point that .noise computes for itself is checked: IOUT1's DC current (the sum
    of the drain currents of its cascode M5, found by its nets, read after the analysis) must lie
    within 8 to 48 uA at code 32 (the plan's bench rule), scaled by the trim's gain (60 + code)/92
    at another code (slow at code 0 sinks 7.45 uA, alive). A bare operating point of the core
    can settle at zero current (design notes, 13); then the node voltages at the end of a
    transient power-up are given as .nodeset and the analysis is run again, and if IOUT1 is
    still outside the range, it raises;
  - a nan, negative or non-finite value in the spectrum or in a device's contribution, a missing
    or garbled table;
  - device contributions that do not add up to the total (within 1e-4 at every frequency);
  - no noise from the poly resistors (res_high_po, the core's R and the gate line's RF): each of
    them must contribute at every frequency, and together at least 1 % of the noise in the band;
    a drawn dummy strip, a resistor with both ends on one net (found by its nets), carries no
    signal and is left out of the first check (its share is counted, about zero);
  - contributions of the wrong sign (the kit gives a fully-on nfet_g5v0d10v5 negative thermal
    noise) larger than NEG_LIMIT of the noise power at any frequency of the band, counting each
    MOS's channel thermal part apart from the rest of its noise (so that a negative part is not
    hidden by the device's flicker noise);
  - the switches in IREF's path (trim_dac's six TRIM switches, nfets gated by the pins, and its PD
    switch, found by their nets) carrying more than SWITCH_LIMIT of the noise power at any
    frequency of the band, each part counted by its magnitude.

The switches in IREF's path, and what they mean for the figure. Each TRIM switch that is on
(gate at VDD) sits between its bit's cascoded unit source and the summing node, and the PD switch
(a pfet, on) between that node and IREF: each in series with a cascoded current source, so
its channel noise, a voltage in series, barely reaches the current. The on switches
carry their bit's current (Vds about 8 mV for bit 5 at tt), and the kit gives them positive noise;
the devices it gives negative noise are those fully on at zero Vds, the startup block's EN
inverter nfet and kick enable, which lie outside the output's path (1e-7 of the noise power at
most). The figure counts every device as the kit models it. Measured on the transistors (tt,
slow and fast; codes 0, 32 and 63), the seven switches together carry at most 6.5e-7 of the
noise power at any frequency of the band, so a switch noise 1000 times the kit's, or of the other
sign, would move the figure by under 0.1 % in power; the checks above give no figure once
either share passes 1e-3. The path is not changed for the analysis (no switch is shorted or
removed): the figure is that of the macro as built.

The bench drive's own resistors (the supply's 1 ohm, the pins' 1 kOhm) are counted too: under 1e-9
of the noise power in the band at tt.

The kit's res_high_po makes thermal noise only (its model has no flicker term); the figure holds
the resistors' thermal noise as modelled.

Run as a command bench: `python3 -m cgmbias.noise [--code N]`, with $SIGNOFF_HEADER,
$SIGNOFF_NETLIST and $SIGNOFF_DIR set by the sign-off (a [[bench]] entry with this command and
the five blocks in `cell`, then `signoff sim signoff/cgm_bias.toml BENCH --corner tt`); it prints
in_1k_pa and in_100k_pa (density, pA/sqrt(Hz)), irms_na (the band's rms current) and iout_dc_ua
(IOUT1 at the operating point), the largest shares, and writes the spectrum to
noise_spectrum.csv in the run folder. At code 32, out_core extracted, the other blocks schematic:
tt 16.3 and 8.75 pA/sqrt(Hz), 4.87 nA rms; slow 12.0 and 6.85, 3.85 nA; fast 23.5 and 11.4,
6.38 nA; the gate line's RF carries 27 to 31 % of the band's power, the core's M1, R and MP2
12 to 17 % each.
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import bench, loopcut, trim
from .measure import I_MAX_UA, I_MIN_UA
from .spice import Session, SpiceError, env_paths

F_START, F_STOP, PER_DECADE = 1.0, 10e6, 20     # the analysed spectrum
BAND = (10.0, 1e6)                              # the integrated band (see the module's docstring)
SPOTS = (1e3, 1e5)                              # spot densities
NEG_LIMIT = 1e-3            # contributions of the wrong sign: largest share of the noise power
SWITCH_LIMIT = 1e-3         # switches in IREF's path: largest share of the noise power
RES_MIN_SHARE = 0.01        # poly resistors together: least share of the band's noise power
SUM_TOL = 1e-4              # device contributions against ngspice's total
CHUNK = 25                  # vectors a wrdata command
SENSE = "ns"                # the H element's output node: 1 V/A of IOUT1's current
SPECTRUM = "onoise_spectrum"
CHANNEL = ".id"             # a MOS's channel thermal part, onoise.m.<device>.id

SOURCES = """* supply and EN: DC for the operating point and .noise, the same 10 us ramp as the
* other benches for a transient power-up (used only to find .nodeset values)
VSUP VSUP 0 DC {vdd} PWL(0 0 {tramp} {vdd}) AC 1
VEN ENS 0 DC {vdd} PWL(0 0 {tramp} {vdd})
""" + bench.HELD_OUTPUTS + """\
* IOUT1's noise current as a voltage: HSEN's output NS is 1 V/A times the current
* through VH1 (IOUT1's 2.0 V hold); ngspice's .noise takes a node voltage, and an H element is
* noiseless
HSEN NS 0 VH1 1
"""


class NoiseError(RuntimeError):
    """No noise figure can be given: a failed run, a dead operating point, a bad spectrum."""


@dataclass
class NoiseResult:
    code: int
    temp_c: float
    vdd_v: float
    iout_ua: float                  # IOUT1's DC current at the analysis's operating point
    freq_hz: np.ndarray             # the spectrum: frequency
    density: np.ndarray             # and IOUT1's noise current density, A/sqrt(Hz)
    band_hz: tuple                  # the integrated band
    irms_a: float                   # rms current over the band, A
    spot: dict                      # density at SPOTS, A/sqrt(Hz), by frequency
    shares: dict                    # each device's share of the band's noise power
    resistor_share: float           # the poly resistors' share of the band's noise power
    switches: list                  # the switches in IREF's path (ngspice names)
    switch_share: float             # their largest share of the noise power in the band
    negative: dict                  # devices with a negative contribution: largest |share|
    nodeset: bool = False           # the operating point needed .nodeset from a power-up
    notes: list = field(default_factory=list)

    def figures(self) -> dict:
        return {"in_1k_pa": 1e12 * self.spot[SPOTS[0]], "in_100k_pa": 1e12 * self.spot[SPOTS[1]],
                "irms_na": 1e9 * self.irms_a, "iout_dc_ua": self.iout_ua}

    def csv(self) -> str:
        rows = "".join(f"{f:.6e},{d:.6e}\n" for f, d in zip(self.freq_hz, self.density))
        return "frequency_hz,density_a_rthz\n" + rows

    def top(self, n: int = 8) -> list:
        return sorted(self.shares.items(), key=lambda kv: -kv[1])[:n]


# --- the spectrum's arithmetic -----------------------------------------------------------------

def _spectrum(f, psd):
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.ndim != 1 or f.shape != psd.shape or len(f) < 2:
        raise NoiseError(f"a spectrum needs two or more points, equal lengths ({f.shape}, "
                         f"{psd.shape})")
    if not (np.all(np.isfinite(f)) and np.all(f > 0) and np.all(np.diff(f) > 0)):
        raise NoiseError("frequencies must be finite, positive and increasing")
    check_psd(psd, "spectrum")
    return f, psd


def check_psd(psd, what: str):
    """A power density must be finite and positive everywhere: nan, inf, zero or a negative value
    (the kit's negative thermal noise, or a dead circuit) raises."""
    psd = np.asarray(psd, dtype=float)
    if not np.all(np.isfinite(psd)):
        raise NoiseError(f"{what}: nan or infinite values")
    if np.any(psd <= 0):
        k = int(np.argmin(psd))
        raise NoiseError(f"{what}: non-positive power density {psd[k]:.3g} (point {k})")


def _power_law_at(f, psd, f0: float) -> float:
    """The power density at f0, interpolated as a power law between the neighbouring points."""
    k = int(np.searchsorted(f, f0))
    if k < len(f) and math.isclose(f[k], f0, rel_tol=1e-9):
        return float(psd[k])
    if k == 0 or k == len(f):
        raise NoiseError(f"{f0:g} Hz lies outside the spectrum ({f[0]:g} to {f[-1]:g} Hz)")
    a = math.log(psd[k] / psd[k - 1]) / math.log(f[k] / f[k - 1])
    return float(psd[k - 1] * (f0 / f[k - 1]) ** a)


def integrate_psd(f, psd, f_lo: float, f_hi: float) -> float:
    """The integral of a power density (A^2/Hz) from f_lo to f_hi, taking it as a power law
    between points (exact for flat, 1/f and 1/f^2 stretches); the band must lie in the spectrum."""
    f, psd = _spectrum(f, psd)
    if not (f_lo > 0 and f_hi > f_lo):
        raise NoiseError(f"band {f_lo:g} to {f_hi:g} Hz: needs 0 < low < high")
    if f_lo < f[0] * (1 - 1e-9) or f_hi > f[-1] * (1 + 1e-9):
        raise NoiseError(f"band {f_lo:g} to {f_hi:g} Hz lies outside the spectrum "
                         f"({f[0]:g} to {f[-1]:g} Hz)")
    inner = (f > f_lo) & (f < f_hi)
    fs = np.concatenate([[f_lo], f[inner], [f_hi]])
    ps = np.array([_power_law_at(f, psd, f_lo), *psd[inner], _power_law_at(f, psd, f_hi)])
    total = 0.0
    for f1, f2, p1, p2 in zip(fs[:-1], fs[1:], ps[:-1], ps[1:]):
        r = f2 / f1
        a = math.log(p2 / p1) / math.log(r)
        if abs(a + 1) < 1e-9:
            total += p1 * f1 * math.log(r)
        else:
            total += p1 * f1 / (a + 1) * (r ** (a + 1) - 1)
    return total


def rms_in_band(f, density, f_lo: float, f_hi: float) -> float:
    """The rms current (A) of a density spectrum (A/sqrt(Hz)) over f_lo to f_hi."""
    d = np.asarray(density, dtype=float)
    if not np.all(np.isfinite(d)) or np.any(d <= 0):
        raise NoiseError("density: nan, infinite or non-positive values")
    return math.sqrt(integrate_psd(f, d ** 2, f_lo, f_hi))


def density_at(f, density, f0: float) -> float:
    """The density at f0, interpolated as a power law between the neighbouring points."""
    d = np.asarray(density, dtype=float)
    if not np.all(np.isfinite(d)) or np.any(d <= 0):
        raise NoiseError("density: nan, infinite or non-positive values")
    f, psd = _spectrum(f, d ** 2)
    return math.sqrt(_power_law_at(f, psd, f0))


def band_shares(f, total, parts: dict, f_lo: float, f_hi: float) -> dict:
    """Each part's share of the total's power over the band (trapezoids in log f, which take
    parts of either sign; the shares of parts that make up the total add up to 1)."""
    f = np.asarray(f, dtype=float)
    sel = (f >= f_lo * (1 - 1e-9)) & (f <= f_hi * (1 + 1e-9))
    if sel.sum() < 2:
        raise NoiseError(f"fewer than two points in {f_lo:g} to {f_hi:g} Hz")
    x = np.log(f[sel])

    def trap(y):
        y = np.asarray(y, dtype=float)[sel] * f[sel]
        return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)

    t = trap(total)
    if not t > 0:
        raise NoiseError("no noise power in the band")
    return {k: trap(v) / t for k, v in parts.items()}


# --- ngspice's tables ---------------------------------------------------------------------------

def read_table(path, scale: str = "frequency") -> dict:
    """The columns of an ngspice `wrdata` table written with wr_singlescale and wr_vecnames (the
    scale first, 'frequency' for a noise analysis, then the vectors by ngspice's names), by
    lower-case name ('wrdata all' writes the scale twice). A missing file, a short or garbled
    row, two different columns of one name, or no data raises NoiseError; values are not judged
    here (see check_psd)."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: missing")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 3:
        raise NoiseError(f"{path}: no table (a header and two rows at least)")
    names = lines[0].split()
    if not names or names[0].lower() != scale:
        raise NoiseError(f"{path}: the first column is not {scale}: {lines[0][:80]!r}")
    rows = []
    for n, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(names):
            raise NoiseError(f"{path}:{n}: {len(parts)} columns, the header has {len(names)}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError:
            raise NoiseError(f"{path}:{n}: not a number in {ln.strip()[:80]!r}") from None
    data = np.array(rows)
    out = {}
    for k, name in enumerate(names):
        key = name.lower()
        if key in out and not np.array_equal(out[key], data[:, k]):
            raise NoiseError(f"{path}: two different columns named {key}")
        out[key] = data[:, k]
    return out


def read_spectrum(path) -> tuple:
    """(frequency, power density) of IOUT1's noise from a table with columns frequency and
    onoise_spectrum (ngspice run with `set sqrnoise`: A^2/Hz at 1 V/A). Raises on nan, negative or
    zero values and on frequencies that do not increase."""
    cols = read_table(path)
    if SPECTRUM not in cols:
        raise NoiseError(f"{path}: no column {SPECTRUM}")
    try:
        return _spectrum(cols["frequency"], cols[SPECTRUM])
    except NoiseError as e:
        raise NoiseError(f"{path}: {e}") from None


def device_totals(names) -> list:
    """The per-device noise vectors of ngspice's noise1 plot that are a device's total, not one
    of its parts: a part's name is its device's name with one more '.part' or '_part' (MOS
    'onoise.m.<dev>.id', resistor 'onoise_r.<dev>.rbody_thermal')."""
    have = set(names)
    out = []
    for n in names:
        if not n.startswith("onoise") or n == SPECTRUM:
            continue
        stripped = [n[:k] for k in (n.rfind("."), n.rfind("_")) if k > 0]
        if not any(s in have for s in stripped):
            out.append(n)
    return out


RESISTOR = re.compile(r"^sky130_fd_pr__res_\w+$", re.IGNORECASE)


def is_poly_resistor(name: str) -> bool:
    """The kit's res_high_po subcircuit holds two resistors, rhead and rbody."""
    return name.startswith("onoise_r.") and name.rsplit(".", 1)[-1] in ("rbody", "rhead")


# --- the deck and its run -----------------------------------------------------------------------

def header_corner(header: Path) -> tuple:
    """(temperature, supply) that the sign-off's header sets."""
    text = Path(header).read_text()
    t = re.findall(r"(?im)^\.temp\s+(\S+)", text)
    v = re.findall(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", text)
    if len(t) != 1 or len(v) != 1:
        raise NoiseError(f"{header}: expected one .temp and one .param vdd line")
    return float(t[0]), float(v[0])


def deck(header: Path, netlist: Path, code: int, nodesets: str = "") -> str:
    """The macro at `code` with the sources above (cgmbias/bench.py's deck, with no saves)."""
    return (f"* cgm_bias output noise: IOUT1's current noise, code {code}\n"
            f".include {header}\n.include {netlist}\n{bench.top_include(netlist)}"
            f".param code={code} tramp=10u\n.include {bench.DRIVE}\n{SOURCES}{nodesets}.end\n")


def path_switches(netlist: Path) -> list:
    """trim_dac's switches in IREF's path, found by their nets in the blocks that are simulated:
    each nfet gated by a TRIM pin whose channel does not touch VSS (the pins' pull-downs do), and
    each MOS gated by PD whose channel touches IREF. Six TRIM switches and at least one PD
    switch, or it raises. ngspice names, as seen from the bench."""
    try:
        text = loopcut.read_expanded(netlist) + "\n" + bench.top_text_for(netlist)
        xdac = loopcut.instance_of(text, "cgm_bias", "trim_dac")
        subckts, _ = loopcut.parse(text)
        fets = loopcut.flatten(subckts, "trim_dac")
    except (loopcut.CutError, SpiceError) as e:
        raise NoiseError(f"the switches in IREF's path: {e}") from None
    ports = [p.lower() for p in subckts["trim_dac"].ports]
    pins = {f"trim{k}" for k in range(6)}
    if not pins <= set(ports) or not {"vss", "pd", "iref"} <= set(ports):
        raise NoiseError(f"trim_dac's ports {ports}: expected TRIM0..5, VSS, PD, IREF")
    trims = [f for f in fets if f.kind == "n" and f.g in pins and "vss" not in f.channel]
    pds = [f for f in fets if f.g == "pd" and "iref" in f.channel]
    if len({f.g for f in trims}) != 6 or not pds:
        raise NoiseError(f"trim_dac: {len(trims)} TRIM switches on {len({f.g for f in trims})} "
                         f"pins and {len(pds)} PD switches in IREF's path; expected 6 and 1")
    prefix = f"{bench.DUT}.{xdac}"
    return [f.spice_name(prefix) for f in trims + pds]


def shorted_resistors(netlist: Path) -> list:
    """The kit resistors under the macro with both ends on one net (a drawn dummy strip), found
    by their nets in the blocks that are simulated: their instance paths as seen from the bench
    (xdut.xbm.x72), the prefix of their noise vectors."""
    out = []

    def visit(sub, path, net, line):
        inst = loopcut.instance(line) if line else None
        if inst is None or not RESISTOR.match(inst[2]):
            return
        if len(inst[1]) < 2:
            raise NoiseError(f"{sub.name}: resistor {inst[0]} with fewer than two nodes")
        if net(inst[1][0]) == net(inst[1][1]):
            out.append(".".join([bench.DUT, *path, inst[0]]))

    try:
        text = loopcut.read_expanded(netlist) + "\n" + bench.top_text_for(netlist)
        subckts, _ = loopcut.parse(text)
        loopcut.walk_hierarchy(subckts, "cgm_bias", visit)
    except (loopcut.CutError, SpiceError) as e:
        raise NoiseError(f"the resistors of the macro: {e}") from None
    return out


def _m5_names(netlist: Path) -> list:
    try:
        return bench.rule_probes(netlist).roles["IOUT1"]["M5"]
    except SpiceError as e:
        raise NoiseError(str(e)) from None


_VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def _print_values(s: Session, names: list) -> list:
    out = []
    for n in names:
        lines = [ln for ln in s.cmd(f"print {n}") if _VALUE.match(ln)]
        if len(lines) != 1:
            raise NoiseError(f"print {n}: no single value in ngspice's answer")
        try:
            out.append(float(_VALUE.match(lines[0]).group(2)))
        except ValueError:
            raise NoiseError(f"print {n}: {lines[0].strip()!r}") from None
    return out


def live_range(code: int) -> tuple:
    """IOUT1's DC current of a live macro at `code`, uA: the bench rule's 8 to 48 uA at code 32,
    scaled by the trim's gain."""
    g = trim.gain(code)
    return I_MIN_UA * g, I_MAX_UA * g


def _run(text: str, folder: Path, m5: list, code: int) -> tuple:
    """.noise on a deck, in a session of its own (the analysis computes its own operating point:
    no `op` before it, which in one session left .noise's own operating point unsolved).
    Returns IOUT1's DC current at that operating point, in uA, and the tables written (None when
    that current lies outside live_range(code)). The current is the sum of the channel currents of
    IOUT1's M5 fingers, read from the device state after the analysis (which keeps the operating
    point); the kit's [id] is the current in the conducting direction, whichever terminal the
    netlist names the drain (Magic's extraction may swap them)."""
    with Session(text, folder, "noise") as s:
        s.cmd("set sqrnoise")       # powers (A^2/Hz), so that a negative contribution shows
        s.cmd(f"noise v({SENSE}) vsup dec {PER_DECADE} {F_START:g} {F_STOP:g} 1")
        iout = 1e6 * sum(_print_values(s, [f"@{d}[id]" for d in m5]))
        lo, hi = live_range(code)
        if not lo <= iout <= hi:
            return iout, None
        return iout, _write_tables(s)


def _write_tables(s: Session) -> tuple:
    """The spectrum, every device's contribution and every MOS's channel thermal part (the part
    that the kit may give a negative sign), from the noise1 plot, as wrdata tables."""
    s.cmd("setplot noise1")
    s.cmd("set wr_singlescale")
    s.cmd("set wr_vecnames")
    names = []
    for ln in s.cmd("display"):
        mt = re.match(r"^\s+(onoise\S*?)\s*:\s", ln)
        if mt:
            names.append(mt.group(1).lower())
    devices = device_totals(names)
    if SPECTRUM not in names or not devices:
        raise NoiseError("noise1 holds no spectrum or no device contributions")
    have = set(names)
    vectors = devices + [d + CHANNEL for d in devices if d + CHANNEL in have]
    s.cmd(f"wrdata noise_spectrum.dat {SPECTRUM}")
    files = []
    for k in range(0, len(vectors), CHUNK):
        name = f"noise_devices_{k // CHUNK:02d}.dat"
        s.cmd(f"wrdata {name} " + " ".join(vectors[k:k + CHUNK]))
        files.append(s.folder / name)
    return s.folder / "noise_spectrum.dat", files


def _power_up_nodesets(header: Path, netlist: Path, code: int, folder: Path) -> str:
    """.nodeset lines from the node voltages at the end of a transient power-up (all nodes at
    0 V, the supply and EN ramped in 10 us, as cgmbias/bench.py's power_up does)."""
    with Session(deck(header, netlist, code), folder, "powerup") as s:
        s.cmd(f"tran 20n {bench.T_STOP} 54u 50n uic")
        s.cmd("set wr_singlescale")
        s.cmd("set wr_vecnames")
        s.cmd("wrdata powerup.dat all")
    cols = read_table(folder / "powerup.dat", "time")
    lines = [f".nodeset v({n})={v[-1]:.9g}\n" for n, v in cols.items()
             if n != "time" and "#" not in n and re.fullmatch(r"[\w.]+", n)]
    if not lines:
        raise NoiseError("the power-up left no node voltages for .nodeset")
    return "".join(lines)


def output_noise(header: Path, netlist: Path, folder: Path, code: int = trim.CENTRE,
                 band: tuple = BAND) -> NoiseResult:
    """IOUT1's noise current at the header's corner and the given trim code (see the module's
    docstring): ngspice in pipe mode, one thread, in `folder` (made if missing)."""
    header, netlist, folder = (Path(p).resolve() for p in (header, netlist, folder))
    if not 0 <= code <= 63:
        raise NoiseError(f"trim code {code}: must be 0..63")
    temp_c, vdd_v = header_corner(header)
    m5 = _m5_names(netlist)
    switches = path_switches(netlist)
    dummies = shorted_resistors(netlist)
    notes = []
    try:
        iout, tables = _run(deck(header, netlist, code), folder / "noise", m5, code)
        used_nodeset = tables is None
        if used_nodeset:
            notes.append(f"the bare operating point gave IOUT1 {iout:.4g} uA; .nodeset from a "
                         "transient power-up")
            nodesets = _power_up_nodesets(header, netlist, code, folder / "powerup")
            iout, tables = _run(deck(header, netlist, code, nodesets), folder / "noise_nodeset",
                                m5, code)
            if tables is None:
                lo, hi = live_range(code)
                raise NoiseError(f"IOUT1 {iout:.4g} uA at the operating point of .noise, even "
                                 f"with .nodeset from a power-up: outside {lo:.4g} to {hi:.4g} uA "
                                 f"at code {code} (a dead circuit has no noise figure)")
    except SpiceError as e:
        raise NoiseError(f"ngspice: {e}") from None
    return judge(tables[0], tables[1], switches, band, dummies=dummies, code=code,
                 temp_c=temp_c, vdd_v=vdd_v, iout_ua=iout, nodeset=used_nodeset, notes=notes)


def judge(spectrum_file: Path, device_files: list, switches: list, band: tuple = BAND,
          dummies=(), **info) -> NoiseResult:
    """The figures and checks of one run, from its tables (see the module's docstring); dummies:
    the instance paths of resistors with both ends on one net (shorted_resistors)."""
    f, psd = read_spectrum(spectrum_file)
    parts = {}
    for p in device_files:
        cols = read_table(p)
        if not np.allclose(cols.pop("frequency"), f, rtol=1e-9, atol=0):
            raise NoiseError(f"{p}: frequencies differ from the spectrum's")
        parts.update(cols)
    if not parts:
        raise NoiseError("no device contributions")
    for name, v in parts.items():
        if not np.all(np.isfinite(v)):
            raise NoiseError(f"{name}: nan or infinite contribution")
    # a device's total, and for a MOS its channel thermal part beside it
    channel = {n[:-len(CHANNEL)]: parts.pop(n) for n in list(parts)
               if n.endswith(CHANNEL) and n[:-len(CHANNEL)] in parts}
    total = sum(parts.values())
    err = np.max(np.abs(total / psd - 1))
    if err > SUM_TOL:
        raise NoiseError(f"device contributions add up to the total only within {err:.2g}")
    sel = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))

    def leaves(n):
        """A device's contribution in parts whose signs are the kit's: the channel thermal part
        and the rest, for a MOS; the total, for any other device."""
        return [channel[n], parts[n] - channel[n]] if n in channel else [parts[n]]

    res = [n for n in parts if is_poly_resistor(n)]
    if not res:
        raise NoiseError("no poly resistor (res_high_po) among the noise contributions")
    shorted = tuple(f"onoise_r.{d.lower()}." for d in dummies)
    for n in res:
        if not n.startswith(shorted) and np.any(parts[n][sel] <= 0):
            raise NoiseError(f"{n}: a poly resistor without noise in the band")
    shares = band_shares(f, psd, parts, *band)
    res_share = sum(shares[n] for n in res)
    if res_share < RES_MIN_SHARE:
        raise NoiseError(f"the poly resistors carry {res_share:.3g} of the band's noise power, "
                         f"less than {RES_MIN_SHARE:g}")

    neg = {}
    neg_sum = np.zeros_like(psd)
    for n in parts:
        below = sum(np.minimum(v, 0) for v in leaves(n))
        if np.any(below < 0):
            neg[n] = float(np.max(-below[sel] / psd[sel]))
            neg_sum += below
    neg_worst = float(np.max(-neg_sum[sel] / psd[sel]))
    if neg_worst > NEG_LIMIT:
        raise NoiseError(f"contributions of the wrong sign reach {neg_worst:.3g} of the noise "
                         f"power ({', '.join(neg)}), above {NEG_LIMIT:g}")

    sw_vecs = ["onoise." + s.lower() for s in switches]
    missing = [s for s in sw_vecs if s not in parts]
    if missing:
        raise NoiseError(f"no noise contribution of the switch(es) {', '.join(missing)}")
    sw_sum = sum(np.abs(v) for s in sw_vecs for v in leaves(s))
    sw_worst = float(np.max(sw_sum[sel] / psd[sel]))
    if sw_worst > SWITCH_LIMIT:
        raise NoiseError(f"the switches in IREF's path carry {sw_worst:.3g} of the noise power, "
                         f"above {SWITCH_LIMIT:g}")

    density = np.sqrt(psd)
    return NoiseResult(freq_hz=f, density=density, band_hz=tuple(band),
                       irms_a=rms_in_band(f, density, *band),
                       spot={s: density_at(f, density, s) for s in SPOTS},
                       shares=shares, resistor_share=res_share, switches=list(switches),
                       switch_share=sw_worst, negative=neg, **info)


# --- command bench ------------------------------------------------------------------------------

def short_name(vec: str) -> str:
    """A device's noise vector as its instance path (onoise.m.xdut.xbm.xm1.msky130_... is
    xbm.xm1)."""
    n = re.sub(r"^onoise[._](m\.|r\.)?", "", vec)
    n = re.sub(r"\.m?sky130_fd_pr__\w+$", "", n)
    return n.removeprefix(f"{bench.DUT}.")


def main(argv) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m cgmbias.noise",
                                 description="IOUT1's noise current on the transistors")
    ap.add_argument("--code", type=int, default=trim.CENTRE)
    args = ap.parse_args(argv)
    try:
        header, netlist, folder = env_paths()
        r = output_noise(header, netlist, folder, args.code)
    except (SpiceError, NoiseError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    (folder / "noise_spectrum.csv").write_text(r.csv())
    for line in r.notes:
        print(f"note: {line}")
    print(f"note: code {r.code}, {r.temp_c:g} C, {r.vdd_v:g} V; band {r.band_hz[0]:g} to "
          f"{r.band_hz[1]:g} Hz; spectrum in {folder / 'noise_spectrum.csv'}")
    print("note: largest shares of the band's noise power: "
          + ", ".join(f"{short_name(n)} {100 * v:.1f} %" for n, v in r.top()))
    print(f"note: poly resistors {100 * r.resistor_share:.1f} %; switches in IREF's path "
          f"({', '.join(short_name('onoise.' + s) for s in r.switches)}) at most "
          f"{r.switch_share:.2g} of the noise power; negative contributions: "
          + (", ".join(f"{short_name(n)} {v:.2g}" for n, v in r.negative.items()) or "none"))
    for k, v in r.figures().items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
