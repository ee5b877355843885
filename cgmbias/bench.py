"""Helpers of the command benches: the standard deck around the macro, the bench rule's saves
generated from the netlist that is simulated, plain decks run with those saves, and the
production trim procedure run on the transistors in one ngspice session.

The sign-off's netlist holds either the leaf blocks, under the top netlist/cgm_bias.spice that
the benches add (signoff/cgm_bias.toml), or the whole macro, drawn and extracted as one flat
subcircuit cgm_bias (a configuration whose one cell is cgm_bias): the benches then use that and
add no top (has_own_top). Its ports must be the top's, in the top's order, since the bench drive
(benches/drive.inc) connects by position.

The bench rule (plan: "Benches") judges M3, M5 and M7 of every output cell. Their devices are
found by their nets in the netlist the sign-off gives (cgmbias/loopcut.py output_cells): the
schematic's rc_cell instances, the flat extracted out_core with its fingers, or the whole macro
flat, where VBP is found as M7's gate. Every device of each role is saved ([vds] and [vdsat])
and the role is judged by its least margin.
"""
from __future__ import annotations

import json
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import loopcut
from . import measure as m
from . import trim
from .spice import ERROR_LINE, SPICEINIT, Session, SpiceError

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "netlist" / "cgm_bias.spice"
DRIVE = ROOT / "benches" / "drive.inc"
DUT = "xdut"                    # the bench's instance of cgm_bias (benches/drive.inc)
ROLES_FILE = "roles.json"       # the bench rule's devices, beside a deck's data, for cgmbias/post.py
KICK_FILE = "kick.json"         # the start-up kick's devices, beside the startup deck's data
MODE_FILE = "mode.json"         # the diagnostic mode's pfets, beside the function deck's data
N_OUT = 4                       # output cells, IOUT1..IOUT4

# tester readings: 1 us averages, 15 us apart (more than 10 gate-line time constants of 1.2 us)
READ_1 = (39e-6, 40e-6)
READ_2 = (54e-6, 55e-6)
T_STOP = "55u"

STANDARD_SOURCES = """VSUP VSUP 0 PWL(0 0 {tramp} {vdd})
VEN ENS 0 PWL(0 0 {tramp} {vdd})
"""


@dataclass
class RuleProbes:
    """The devices of each role of each output cell, by ngspice name:
    {"IOUT1": {"M3": [...], "M5": [...], "M7": [...]}, ...}."""
    roles: dict

    def save_lines(self) -> str:
        return "".join(f".save @{d}[vds] @{d}[vdsat]\n"
                       for cell in self.roles.values() for devs in cell.values() for d in devs)

    def write(self, folder: Path) -> Path:
        out = Path(folder) / ROLES_FILE
        out.write_text(json.dumps(self.roles, indent=1) + "\n")
        return out

    def summary(self) -> str:
        counts = {r: sorted({len(c[r]) for c in self.roles.values()}) for r in loopcut.ROLES}
        return ", ".join(f"{r} {'/'.join(map(str, n))}" for r, n in counts.items())


def has_own_top(netlist: Path) -> bool:
    """True when the sign-off's netlist itself defines the subcircuit cgm_bias (the whole macro
    drawn and extracted): the benches then use it and include no top. Its ports must then be
    netlist/cgm_bias.spice's, in that order; otherwise, or when the netlist does not read, it
    raises."""
    try:
        subckts, _ = loopcut.parse(loopcut.read_expanded(netlist))
        if "cgm_bias" not in subckts:
            return False
        want, _ = loopcut.parse(TOP.read_text())
    except loopcut.CutError as e:
        raise SpiceError(f"the sign-off's netlist: {e}") from None
    got = [p.lower() for p in subckts["cgm_bias"].ports]
    ports = [p.lower() for p in want["cgm_bias"].ports]
    if got != ports:
        raise SpiceError(f"{netlist}: its cgm_bias has ports {' '.join(got)}; the bench drive "
                         f"connects by position to {TOP.name}'s: {' '.join(ports)}")
    return True


def top_text_for(netlist: Path) -> str:
    """The top to add to the sign-off's netlist: netlist/cgm_bias.spice's text, or nothing when
    the netlist defines cgm_bias itself."""
    return "" if has_own_top(netlist) else TOP.read_text()


def top_include(netlist: Path) -> str:
    """The deck's line that includes the top, or a comment saying the netlist holds it."""
    if has_own_top(netlist):
        return f"* the top: cgm_bias as the sign-off's netlist defines it ({Path(netlist).name})\n"
    return f".include {TOP}\n"


def rule_probes(netlist: Path, top_text: str | None = None) -> RuleProbes:
    """The bench rule's devices, as seen from the bench's instance xdut: in the blocks of
    `netlist` (the sign-off's) under the top cgm_bias (netlist/cgm_bias.spice, or top_text), found
    in out_core's instance; or, when the netlist defines cgm_bias itself (and top_text is None),
    in that whole macro, with VBP found as M7's gate."""
    try:
        own = top_text is None and has_own_top(netlist)
        top = top_text if top_text is not None else ("" if own else TOP.read_text())
        text = loopcut.read_expanded(netlist) + "\n" + top
        if own:
            prefix = DUT
            cells = loopcut.output_cells(text, "cgm_bias", N_OUT, vbp=None)
        else:
            prefix = f"{DUT}.{loopcut.instance_of(text, 'cgm_bias', 'out_core')}"
            cells = loopcut.output_cells(text, "out_core", N_OUT)
    except loopcut.CutError as e:
        raise SpiceError(f"the bench rule's devices: {e}") from None
    return RuleProbes({f"IOUT{k}": {r: [f.spice_name(prefix) for f in c[r]] for r in loopcut.ROLES}
                       for k, c in enumerate(cells, start=1)})


def block_probes(netlist: Path, block: str, finder, what: str,
                 top_text: str | None = None) -> list:
    """The devices that `finder` (a cgmbias/loopcut.py function of a netlist's text and a
    subcircuit's name) finds in the netlist's instance of `block` under the top, as seen from the
    bench's instance xdut: ngspice names, for their [id]. The whole macro as one flat subcircuit
    has no such block: an error, as is a finder's."""
    if top_text is None and has_own_top(netlist):
        raise SpiceError(f"{what}: the sign-off's netlist is the whole macro (it defines "
                         f"cgm_bias), which has no {block} block to find them in")
    top = top_text if top_text is not None else TOP.read_text()
    try:
        text = loopcut.read_expanded(netlist) + "\n" + top
        inst = loopcut.instance_of(text, "cgm_bias", block)
        fets = finder(text, block)
    except loopcut.CutError as e:
        raise SpiceError(f"{what}: {e}") from None
    return [f.spice_name(f"{DUT}.{inst}") for f in fets]


def kick_probes(netlist: Path, top_text: str | None = None) -> list:
    """The start-up kick's devices (cgmbias/loopcut.py kick_devices) in the startup block."""
    return block_probes(netlist, "startup", loopcut.kick_devices, "the start-up kick's devices",
                        top_text)


def mode_probes(netlist: Path, top_text: str | None = None) -> list:
    """The diagnostic mode's pfets (cgmbias/loopcut.py mode_pfets) in the out_core block."""
    return block_probes(netlist, "out_core", loopcut.mode_pfets,
                        "the diagnostic mode's devices", top_text)


def deck(header: Path, netlist: Path | None, sources: str, title: str, probes: RuleProbes,
         top_text: str | None = None, code: int = trim.CENTRE, ramp: bool = True) -> str:
    """The macro with the bench drive of benches/drive.inc, the bench rule's saves and the given
    sources; with ramp, the supply and EN ramp up in 10 us (a power-up). netlist None: top_text
    holds the blocks too. With no top_text, the top is netlist/cgm_bias.spice, or none when the
    netlist defines cgm_bias itself."""
    if top_text is not None:
        top = top_text
    else:
        top = top_include(netlist) if netlist is not None else f".include {TOP}\n"
    cells = f".include {netlist}\n" if netlist is not None else ""
    supply = STANDARD_SOURCES if ramp else ""
    return (f"* {title}\n.include {header}\n{cells}{top}"
            f".param code={code} tramp=10u\n.include {DRIVE}\n{probes.save_lines()}"
            f"{supply}{sources}.save i(vm1) i(vm2) i(vm3) i(vm4)\n.end\n")


HELD_OUTPUTS = "".join(f"VH{k} OUT{k} 0 2.0\n" for k in range(1, 5))


def header_at(header: Path, folder: Path, temp: float, vdd: float) -> Path:
    """A copy of the sign-off's header with another temperature and supply (same models, seed)."""
    text = header.read_text()
    text, nt = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temp}", text)
    text, nv = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", text)
    if nt != 1 or nv != 1:
        raise SpiceError(f"{header}: expected one .temp and one .param vdd line")
    out = folder / f"header_{temp}C_{vdd}V.spice"
    out.write_text(text)
    return out


def power_up(s: Session, name: str) -> dict:
    """A transient power-up from all nodes at 0 V; returns what wrdata wrote."""
    s.cmd(f"tran 20n {T_STOP} 0 50n uic")
    s.cmd("set wr_singlescale")
    s.cmd("set wr_vecnames")
    s.cmd(f"wrdata {name}.dat all")
    return m.read_wrdata(s.folder / f"{name}.dat")


def readings(data: dict, window) -> list:
    t = m.column(data, "time")
    return [1e6 * m.window_mean(t, m.column(data, f"i(vm{k})"), *window) for k in range(1, 5)]


def check_valid(data: dict, probes: RuleProbes) -> list:
    """The bench rule on a power-up record: reasons it is not a valid operating point."""
    return m.check_operating_point(readings(data, READ_2), m.role_margins(data, probes.roles))


@dataclass
class TrimRun:
    code: int | None                # the applied code; None if the part was refused
    untrimmed_ua: list              # the four outputs at code 32 (second reading)
    verdict: trim.Verdict | None    # after trim
    refused: str | None             # the procedure's reason, if it refused the part
    invalid: list                   # the bench rule's reasons after trim (empty: valid)

    @property
    def untrimmed_err_pct(self) -> float:
        return max(abs(100 * (i - trim.I_NOM_UA) / trim.I_NOM_UA) for i in self.untrimmed_ua)


def production_trim(s: Session, temp_c: float, probes: RuleProbes) -> TrimRun:
    """The production procedure on transistors: the session's deck must be deck(...) with the
    outputs held at 2.0 V and code 32, and these probes. Leaves the session at the chosen code."""
    d32 = power_up(s, "code32")
    r1, r2 = readings(d32, READ_1), readings(d32, READ_2)
    try:
        code = trim.choose_code(temp_c, sum(r1), sum(r2))
    except trim.TrimError as e:
        return TrimRun(None, r2, None, str(e), [])
    s.cmd(f"alterparam code={code}")
    s.cmd("reset")
    dt = power_up(s, f"code{code}")
    try:
        verdict = trim.verify(temp_c, readings(dt, READ_1), readings(dt, READ_2))
    except trim.TrimError as e:
        return TrimRun(code, r2, None, str(e), [])
    return TrimRun(code, r2, verdict, None, check_valid(dt, probes))


def plain_deck(deck_file: Path, header: Path, netlist: Path, probes: RuleProbes,
               code: int | None = None, extra_saves: str = "") -> str:
    """A plain bench deck of benches/ made ready to run on the sign-off's header and netlist:
    absolute includes, the bench rule's saves (and extra_saves) written after its `.include
    drive.inc` (or `.include dut.inc`, for a deck that drives the trim pins itself), and the
    given trim code (None: the deck's own). Its `.include` of the top becomes
    netlist/cgm_bias.spice's absolute path, or a comment when the netlist defines cgm_bias."""
    text = deck_file.read_text()
    title, rest = text.split("\n", 1)
    top = top_include(netlist).rstrip("\n")
    rest, n = re.subn(r"(?m)^\.include \.\./netlist/cgm_bias\.spice$", lambda mt: top, rest)
    if n != 1:
        raise SpiceError(f"{deck_file}: expected one '.include ../netlist/cgm_bias.spice' line")
    if re.search(r"(?im)^\.include\s+probes\.inc", rest):
        raise SpiceError(f"{deck_file}: the bench rule's saves are generated; no probes.inc")
    rest, n = re.subn(r"(?m)^\.include (drive|dut)\.inc$",
                      lambda mt: f".include {DRIVE.with_name(mt[1] + '.inc')}\n"
                                 f"{probes.save_lines()}{extra_saves}", rest)
    if n != 1:
        raise SpiceError(f"{deck_file}: expected one '.include drive.inc' (or dut.inc) line")
    if code is not None:
        rest, n = re.subn(r"(?m)^\.param code=\d+", f".param code={code}", rest)
        if n != 1:
            raise SpiceError(f"{deck_file}: expected one '.param code=' line")
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


def run_deck(deck_file: Path, header: Path, netlist: Path, folder: Path,
             code: int | None = None) -> Path:
    """A plain bench deck of benches/ run by ngspice in batch, in a folder of its own, on the
    sign-off's header and netlist, with the bench rule's saves generated from that netlist (and
    the roles written to roles.json beside the data, for cgmbias/post.py); at a given trim code,
    or at the deck's own. The startup deck also saves the kick's drain current, its devices
    found by their nets and written to kick.json; the function deck the diagnostic mode's pfets'
    drain currents (mode.json); the outok_order deck each cell's M3 drain currents. Returns the
    folder (its data files)."""
    probes = rule_probes(netlist)
    folder.mkdir(parents=True, exist_ok=True)
    probes.write(folder)
    extra = ""
    if deck_file.stem == "startup":
        kick = kick_probes(netlist)
        (folder / KICK_FILE).write_text(json.dumps(kick, indent=1) + "\n")
        extra = "".join(f".save @{d}[id]\n" for d in kick)
    elif deck_file.stem == "function":
        mode = mode_probes(netlist)
        (folder / MODE_FILE).write_text(json.dumps(mode, indent=1) + "\n")
        extra = "".join(f".save @{d}[id]\n" for d in mode)
    elif deck_file.stem == "outok_order":
        extra = "".join(f".save @{d}[id]\n"
                        for cell in probes.roles.values() for d in cell["M3"])
    run_batch(folder, deck_file.name, plain_deck(deck_file, header, netlist, probes, code, extra))
    return folder


def run_batch(folder: Path, name: str, text: str, timeout: int = 1800) -> str:
    """ngspice in batch on a deck written as `name` in a run folder of its own (with the
    project's .spiceinit); its output goes to run.log and is returned. A non-zero exit or an
    error line raises SpiceError."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    run = folder / name
    run.write_text(text)
    sim = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True, text=True,
                         timeout=timeout)
    out = sim.stdout + sim.stderr
    (folder / "run.log").write_text(out)
    bad = [ln for ln in out.splitlines() if ERROR_LINE.search(ln)]
    if sim.returncode != 0 or bad:
        raise SpiceError(f"{run}: ngspice exit {sim.returncode}; {bad[:1]}")
    return out


def codes_to_run(header: Path, netlist: Path, folder: Path, title: str) -> list:
    """Code 32 and the code the production procedure picks for this part at 27 C and 3.3 V (on
    the transistors, in a session of its own); says so when the part is refused."""
    h27 = header_at(header, folder, 27.0, 3.3)
    probes = rule_probes(netlist)
    with Session(deck(h27, netlist, HELD_OUTPUTS, f"{title}: trim", probes), folder / "trim27",
                 "trim") as s:
        r = production_trim(s, 27.0, probes)
    codes = [trim.CENTRE]
    if r.code is None:
        print(f"note: the production procedure refused this part ({r.refused.replace('=', ':')});"
              " run at code 32 only")
    elif r.code != trim.CENTRE:
        codes.append(r.code)
    print("note: codes run: " + ", ".join(str(c) for c in codes))
    return codes


def post_figures(name: str, run: Path):
    """cgmbias/post.py on a run folder of deck `name`: (figures by name, its other lines).
    Raises SpiceError when post fails (a missing or garbled data file)."""
    p = subprocess.run([sys.executable, "-m", "cgmbias.post", name, str(run)], cwd=ROOT,
                       capture_output=True, text=True, timeout=600)
    if p.returncode != 0:
        raise SpiceError(f"cgmbias.post {name} {run}: exit {p.returncode}\n{p.stdout}{p.stderr}")
    from . import post
    figs = post.parse_figures(p.stdout)
    notes = [ln.strip() for ln in p.stdout.splitlines()
             if ln.strip() and not post.FIGURE_LINE.match(ln.strip())]
    return figs, notes
