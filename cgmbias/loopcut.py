"""The output cells found by their nets in a SPICE netlist: the bench rule's devices, and the
cut of a regulated-cascode loop for Tian's probe.

Devices are found by what they connect to, never by their names, so that the same code serves
the schematic (out_core holding four rc_cell instances) and the flat extracted out_core (kit
devices renumbered X0, X1, ..., the mirror device in fingers, M7 as eleven devices, Magic's net
names, parasitic capacitors as C lines). An extraction does not know a MOS's drain from its
source, so a channel is taken as the unordered pair of its two terminals wherever a role allows.

The roles of output k (out_core's port IOUTk, or the macro's):
  M5  the nfet(s) whose channel joins IOUTk to X_k, gate G_k (the cascode)
  M3  the nfet(s) whose channel joins X_k to the subcircuit's VSS (the mirror device, gate GL)
  M7  the pfet(s) whose channel touches G_k, gate on VBP (M4's bias source)
  M4  the nfet(s) gated by X_k whose channel joins G_k to their own bulk (the feedback device)
VBP is out_core's port of that name. The whole macro extracted flat (one subcircuit cgm_bias,
its inner nets under Magic's names, VBP perhaps unlabelled) has no such port: there VBP is the
gate net of M7, the one net that gates a pfet on every cell's G.

The cut moves every device of one loop's M4 to a new gate net and joins it to X through the
probe, named after the loop (n = 1..4, in the order of the outputs the loops drive):

    Vtiann tiann_fwd X DC 0 AC {tian_v}    series voltage injection (i(Vtiann): tiann_fwd -> X)
    Itiann 0 tiann_fwd DC 0 AC {tian_i}    shunt current injection into the forward side

Every subcircuit on the instance path to the cut loop is copied under a new name, so the other
loops, in other instances or in the same flat subcircuit, stay closed.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

FET = re.compile(r"^sky130_fd_pr__(?P<kind>[np])fet_\w+$", re.IGNORECASE)
KIT = re.compile(r"^sky130_fd_pr__\w+$", re.IGNORECASE)
ROLES = ("M3", "M5", "M7")


class CutError(ValueError):
    """The netlist does not hold the cells or loops that were asked for, or does not read."""


@dataclass
class Subckt:
    name: str
    header: str
    ports: list
    body: list = field(default_factory=list)


_INCLUDE = re.compile(r"""^\s*\.include\s+(?:"([^"]+)"|'([^']+)'|(\S+))\s*$""", re.IGNORECASE)


def read_expanded(path, depth: int = 0) -> str:
    """A netlist file's text with its .include lines replaced by the files they name (relative
    to the including file), as a block's netlist given to a bench may include another file."""
    path = Path(path)
    if depth > 10:
        raise CutError(f"{path}: includes nested deeper than 10")
    if not path.is_file():
        raise CutError(f"{path}: missing")
    out = []
    for line in path.read_text().splitlines():
        mt = _INCLUDE.match(line)
        if mt:
            name = next(g for g in mt.groups() if g)
            out.append(read_expanded(path.parent / name, depth + 1))
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def logical_lines(text: str) -> list:
    """Lines with '+' continuations joined and comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].split(" $ ", 1)[0].rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise CutError(f"continuation with nothing before it: {raw!r}")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def parse(text: str):
    """Subcircuits by lower-case name, and the lines outside any subcircuit."""
    subckts, top, cur = {}, [], None
    for line in logical_lines(text):
        tok = line.split()
        key = tok[0].lower()
        if not (key[0].isalpha() or key[0] == "."):
            raise CutError(f"line does not read as SPICE: {line!r}")
        if key == ".subckt":
            if cur is not None:
                raise CutError(f"nested .subckt {tok[1] if len(tok) > 1 else ''} inside {cur.name}")
            if len(tok) < 2:
                raise CutError(f".subckt without a name: {line!r}")
            ports = [t for t in tok[2:] if "=" not in t]
            cur = Subckt(tok[1].lower(), line, ports)
        elif key == ".ends":
            if cur is None:
                raise CutError(".ends without .subckt")
            if cur.name in subckts:
                raise CutError(f"subcircuit {cur.name} defined twice")
            subckts[cur.name] = cur
            cur = None
        elif cur is not None:
            cur.body.append(line)
        else:
            top.append(line)
    if cur is not None:
        raise CutError(f"subcircuit {cur.name} has no .ends")
    return subckts, top


def instance(line: str):
    """(name, nodes, subckt) of an X line, else None."""
    tok = line.split()
    if not tok[0].lower().startswith("x"):
        return None
    plain = [t for t in tok[1:] if "=" not in t]
    if len(plain) < 2:
        raise CutError(f"instance without nodes: {line!r}")
    return tok[0].lower(), [t.lower() for t in plain[:-1]], plain[-1].lower()


@dataclass(frozen=True)
class Fet:
    """One kit MOS of a flattened subcircuit: its instance path below that subcircuit, its name,
    'n' or 'p', and its nets (d, g, s, b) as named in that subcircuit (an inner net of instance
    x1 is 'x1.n')."""
    path: tuple
    name: str
    model: str
    kind: str
    d: str
    g: str
    s: str
    b: str

    @property
    def channel(self) -> set:
        return {self.d, self.s}

    def spice_name(self, prefix: str) -> str:
        """ngspice's name of the kit subcircuit's MOS, seen from a bench whose instance path to
        the flattened subcircuit is prefix (e.g. 'xdut.xout'): m.xdut.xout.x1.xm3.m<model>."""
        return "m." + ".".join([prefix, *self.path, self.name, "m" + self.model])


_TWO_TERMINAL = re.compile(r"^[rcl]", re.IGNORECASE)


def _check_element(line: str, where: str):
    tok = line.split()
    if _TWO_TERMINAL.match(tok[0]) and len([t for t in tok if "=" not in t]) < 4:
        raise CutError(f"{where}: element line with too few fields: {line!r}")


def walk_hierarchy(subckts: dict, top: str, visit) -> None:
    """Calls visit(sub, path, net, line) for every line of subcircuit `top` and, depth first in
    line order, of every instance of a subcircuit that the netlist defines below it; `net` names a
    net of `sub` at `top`'s level. A kit MOS is never descended into. An instance whose node count
    does not match its subcircuit, or a hierarchy deeper than 20, is an error."""
    top = top.lower()
    if top not in subckts:
        raise CutError(f"no subcircuit {top}")

    def walk(name, path, nets, depth):
        if depth > 20:
            raise CutError("hierarchy deeper than 20 (a loop in the netlist?)")
        sub = subckts[name]

        def net(n):
            n = n.lower()
            return nets.get(n, ".".join([*path, n]) if path else n)

        visit(sub, path, net, None)
        for line in sub.body:
            visit(sub, path, net, line)
            inst = instance(line)
            if inst is None or FET.match(inst[2]) or inst[2] not in subckts:
                continue
            iname, nodes, target = inst
            child = subckts[target]
            if len(nodes) != len(child.ports):
                raise CutError(f"{sub.name}: {iname} gives {len(nodes)} nodes to {target}, "
                               f"which has {len(child.ports)} ports")
            walk(target, path + [iname],
                 {p.lower(): net(n) for p, n in zip(child.ports, nodes)}, depth + 1)

    walk(top, [], {p.lower(): p.lower() for p in subckts[top].ports}, 0)


def flatten(subckts: dict, top: str) -> list:
    """Every kit MOS inside subcircuit `top`, through any depth of instances of subcircuits that
    the netlist defines, with nets named at `top`'s level. An instance of an undefined subcircuit
    (other than the kit's devices), a kit MOS without four nodes, a MOS given as an M line, or an
    instance whose node count does not match its subcircuit is an error."""
    fets = []

    def visit(sub, path, net, line):
        if line is None:
            return
        if line[0].lower() == "m":
            raise CutError(f"{sub.name}: a MOS as an M line is not read (kit devices are X "
                           f"instances): {line!r}")
        _check_element(line, sub.name)
        inst = instance(line)
        if inst is None:
            return
        iname, nodes, target = inst
        fm = FET.match(target)
        if fm:
            if len(nodes) != 4:
                raise CutError(f"{sub.name}: {iname} has {len(nodes)} nodes, a MOS has 4: "
                               f"{line!r}")
            d, g, s, b = (net(n) for n in nodes)
            fets.append(Fet(tuple(path), iname, target, fm["kind"].lower(), d, g, s, b))
        elif target not in subckts and not KIT.match(target):
            raise CutError(f"{sub.name}: {iname} is an instance of {target}, which is neither "
                           "defined here nor a kit device")

    walk_hierarchy(subckts, top, visit)
    return fets


# --- the bench rule's devices: M3, M5, M7 of each output, by their nets ----------------------

def _port(sub: Subckt, name: str) -> str:
    for p in sub.ports:
        if p.lower() == name.lower():
            return p.lower()
    raise CutError(f"{sub.name} has no port {name} (ports: {' '.join(sub.ports)})")


def _other(channel_of: Fet, net: str) -> str:
    """The channel terminal of a MOS that is not `net` (the device touches `net` by its channel)."""
    if channel_of.d == net:
        return channel_of.s
    if channel_of.s == net:
        return channel_of.d
    raise CutError(f"{channel_of.name}: channel does not touch {net}")


def output_cells(text: str, top: str = "out_core", n_out: int = 4, vbp: str | None = "VBP") -> list:
    """For each output k = 1..n_out of subcircuit `top`: a dict with the nets 'x' and 'g' of its
    cell and the lists of Fets of each role in ROLES (see the module's docstring). `vbp` is the
    port of `top` that gates M7; None where VBP is no port (the whole macro, flat): it is then
    the gate net of M7 (m7_gate). A role with no device, fingers of one role on different nets,
    or a net shared between two outputs is an error: never a cell with a role missing."""
    subckts, _ = parse(text)
    if top.lower() not in subckts:
        raise CutError(f"no subcircuit {top}")
    sub = subckts[top.lower()]
    vss = _port(sub, "VSS")
    vbp_net = _port(sub, vbp) if vbp is not None else None
    fets = flatten(subckts, top)
    nfets = [f for f in fets if f.kind == "n"]
    pfets = [f for f in fets if f.kind == "p"]
    cells, seen = [], {}
    for k in range(1, n_out + 1):
        out = _port(sub, f"IOUT{k}")
        m5 = [f for f in nfets if out in f.channel and f.d != f.s]
        if not m5:
            raise CutError(f"{top}: no cascode (M5) on IOUT{k}: no nfet channel touches {out}")
        xs = {_other(f, out) for f in m5}
        gs = {f.g for f in m5}
        if len(xs) != 1 or len(gs) != 1:
            raise CutError(f"{top}: the nfets on IOUT{k} ({', '.join(f.name for f in m5)}) are not "
                           f"one cascode: sources {sorted(xs)}, gates {sorted(gs)}")
        x, g = xs.pop(), gs.pop()
        if len({x, g, out, vss}) != 4:
            raise CutError(f"{top}: IOUT{k}'s cascode has X {x}, G {g}: not four distinct nets")
        m3 = [f for f in nfets if f.channel == {x, vss} and f.g != x]
        if not m3:
            raise CutError(f"{top}: IOUT{k} has no M3 (X {x}, G {g})")
        for n in (x, g):
            if n in seen:
                raise CutError(f"{top}: net {n} serves both IOUT{seen[n]} and IOUT{k}")
            seen[n] = k
        cells.append({"x": x, "g": g, "M3": m3, "M5": m5})
    if vbp_net is None:
        vbp_net = m7_gate(pfets, [c["g"] for c in cells], top)
    for k, c in enumerate(cells, start=1):
        c["M7"] = [f for f in pfets if c["g"] in f.channel and f.g == vbp_net]
        if not c["M7"]:
            raise CutError(f"{top}: IOUT{k} has no M7 (X {c['x']}, G {c['g']}, VBP {vbp_net})")
    return cells


def m7_gate(pfets: list, gs: list, top: str) -> str:
    """VBP where it is no port: the gate net of the pfets whose channel joins each cell's G to
    another net (a pfet with both channel ends on one net is a capacitor, not a source). Every
    cell must have such pfets, all on one gate net, and the cells must agree on it; a cell
    without one, or two candidate nets, is an error."""
    found = []
    for k, g in enumerate(gs, start=1):
        gates = sorted({f.g for f in pfets if g in f.channel and f.d != f.s})
        if not gates:
            raise CutError(f"{top}: IOUT{k} has no M7: no pfet's channel touches G {g}")
        if len(gates) > 1:
            raise CutError(f"{top}: IOUT{k}: the pfets on G {g} are gated by {len(gates)} nets "
                           f"({', '.join(gates)}): no one VBP")
        found.append(gates[0])
    if len(set(found)) != 1:
        raise CutError(f"{top}: the cells' M7 are gated by different nets (" +
                       ", ".join(f"IOUT{k} {n}" for k, n in enumerate(found, start=1)) +
                       "): no one VBP")
    vbp = found[0]
    if vbp in gs:
        raise CutError(f"{top}: M7's gate {vbp} is a cell's G: not a bias line")
    return vbp


def mode_pfets(text: str, top: str = "out_core") -> list:
    """The pfets of subcircuit `top` that are not an output cell's M7: the diagnostic mode's
    (its window's and flag's sources from VBP, the AND's reference, its PGOOD pull-up and its
    output inverter), whose drain currents are the whole supply current that the mode adds (every
    other device of out_core that draws from VDD is an M7, or MPX, an nfet off while running).
    None found is an error."""
    subckts, _ = parse(text)
    if top.lower() not in subckts:
        raise CutError(f"no subcircuit {top}")
    m7 = {(f.path, f.name) for c in output_cells(text, top) for f in c["M7"]}
    found = [f for f in flatten(subckts, top) if f.kind == "p" and (f.path, f.name) not in m7]
    if not found:
        raise CutError(f"{top}: no pfet besides the cells' M7: no diagnostic mode")
    return found


def instance_of(text: str, parent: str, child: str) -> str:
    """The name of the one instance of subcircuit `child` inside `parent`."""
    subckts, _ = parse(text)
    if parent.lower() not in subckts:
        raise CutError(f"no subcircuit {parent}")
    found = [inst[0] for inst in map(instance, subckts[parent.lower()].body)
             if inst and inst[2] == child.lower()]
    if len(found) != 1:
        raise CutError(f"{parent} holds {len(found)} instances of {child}, expected one")
    return found[0]


# --- devices that other benches read, by their nets ---------------------------------------------

def kick_devices(text: str, top: str = "startup") -> list:
    """The start-up kick: every nfet of subcircuit `top` whose channel touches its port VBP (the
    kick sinks VBP's node to VSS; netlist/startup.spice MK1, in fingers once drawn). None, or a
    pfet there, is an error."""
    subckts, _ = parse(text)
    if top.lower() not in subckts:
        raise CutError(f"no subcircuit {top}")
    vbp = _port(subckts[top.lower()], "VBP")
    on_vbp = [f for f in flatten(subckts, top) if vbp in f.channel and f.d != f.s]
    if not on_vbp or any(f.kind != "n" for f in on_vbp):
        raise CutError(f"{top}: the kick is the nfets whose channel touches VBP; found "
                       f"{', '.join(f'{f.name} ({f.kind})' for f in on_vbp) or 'none'}")
    return on_vbp


def core_devices(text: str, top: str = "bm_core") -> dict:
    """The beta multiplier's devices that the model bench reads (netlist/bm_core.spice):
      M1   nfets gated by VBN whose channel touches VSS (the diode side)
      M2   nfets gated by VBN whose channel does not touch VSS (R in their source)
      MP1  pfets gated by VBP from VDD into a node that a pfet gated by VBPC joins to VBN (the
           mirror's cascoded side)
    and S2, the one node of M2's channel that no other MOS touches (R's top). Dummies (gate on
    VSS) and shorted devices are left out. A role with no device, or no single S2, is an error."""
    subckts, _ = parse(text)
    if top.lower() not in subckts:
        raise CutError(f"no subcircuit {top}")
    sub = subckts[top.lower()]
    vss, vdd, vbn, vbp, vbpc = (_port(sub, p) for p in ("VSS", "VDD", "VBN", "VBP", "VBPC"))
    fets = [f for f in flatten(subckts, top) if f.d != f.s]
    m1 = [f for f in fets if f.kind == "n" and f.g == vbn and vss in f.channel]
    m2 = [f for f in fets if f.kind == "n" and f.g == vbn and vss not in f.channel]
    cascoded = {_other(f, vbn) for f in fets
                if f.kind == "p" and f.g == vbpc and vbn in f.channel}
    mp1 = [f for f in fets if f.kind == "p" and f.g == vbp and vdd in f.channel
           and _other(f, vdd) in cascoded]
    others = set().union(*(f.channel for f in fets if f not in m2)) if fets else set()
    s2 = set().union(*(f.channel for f in m2)) - others if m2 else set()
    for role, devs in (("M1", m1), ("M2", m2), ("MP1", mp1)):
        if not devs:
            raise CutError(f"{top}: no {role} found by its nets")
    if len(s2) != 1:
        raise CutError(f"{top}: M2's source node (R's top) is not one node: {sorted(s2)}")
    return {"M1": m1, "M2": m2, "MP1": mp1, "S2": s2.pop()}


# --- the loop cut ------------------------------------------------------------------------------

@dataclass
class Loop:
    path: list          # instance path from the top to the subcircuit holding the loop
    subckt: str         # that subcircuit
    x: str              # X and G, as named in that subcircuit
    g: str
    out: str            # the net the cascode drives, as named at the top
    fb: list            # line indices of the feedback device(s) M4 in the subcircuit's body


def _local_fets(sub: Subckt) -> list:
    """(line index, Fet) of each kit MOS written directly in one subcircuit."""
    out = []
    for k, line in enumerate(sub.body):
        inst = instance(line)
        if inst and FET.match(inst[2]):
            if len(inst[1]) != 4:
                raise CutError(f"{sub.name}: {inst[0]} has {len(inst[1])} nodes, a MOS has 4")
            d, g, s, b = inst[1]
            out.append((k, Fet((), inst[0], inst[2], FET.match(inst[2])["kind"].lower(), d, g, s, b)))
    return out


def feedback_loops(sub: Subckt) -> list:
    """(X, G, feedback line indices, cascode drain) of each loop written in one subcircuit.

    A feedback device a and a cascode b are nfets where b's channel touches a's gate (X), a's
    channel touches b's gate (G), X is not G and a is not a diode. The pair reads the same the
    other way round, so the cascode is told by its far terminal: never on its own bulk (the
    feedback device's far terminal, its source, is on its bulk). All devices on one (X, G) are
    one loop: M4 and M5 may be in fingers."""
    nf = [(k, f) for k, f in _local_fets(sub) if f.kind == "n" and f.d != f.s]
    loops: dict = {}
    for ka, a in nf:
        if a.g in a.channel:
            continue
        for _kb, b in nf:
            if b is a or a.g not in b.channel or b.g not in a.channel or a.g == b.g:
                continue
            far = _other(b, a.g)
            if far == b.b:
                continue
            entry = loops.setdefault((a.g, b.g), (set(), set()))
            entry[0].add(ka)
            entry[1].add(far)
    out = []
    for (x, g), (fb, fars) in sorted(loops.items()):
        if len(fars) != 1:
            raise CutError(f"{sub.name}: the cascode of the loop X {x}, G {g} drives "
                           f"{len(fars)} nets: {sorted(fars)}")
        out.append((x, g, sorted(fb), fars.pop()))
    return out


def loop_paths(subckts: dict, top: str) -> list:
    """Every regulated-cascode loop under `top`, in the order of the nets their cascodes drive
    (named at the top)."""
    found = []

    def visit(sub, path, net, line):
        if line is None:
            for x, g, fb, far in feedback_loops(sub):
                found.append(Loop(list(path), sub.name.lower(), x, g, net(far), fb))

    walk_hierarchy(subckts, top, visit)
    outs = [lp.out for lp in found]
    if len(set(outs)) != len(outs):
        raise CutError(f"two loops drive one net: {sorted(outs)}")
    return sorted(found, key=lambda lp: lp.out)


@dataclass
class Cut:
    text: str           # the netlist with one loop cut
    path: list          # instance path from the top to the subcircuit that holds the probe
    probe: str          # the probe's name: its nets are <probe>_fwd, source V<probe>
    out: str            # the net the cut loop's cascode drives, named at the top
    devices: list       # the feedback devices that were moved to the probe

    def names(self, prefix: str):
        """(forward net, series source) as ngspice names them from a bench whose instance of
        the top is `prefix` (e.g. 'xdut'): v(...) and i(...) of these."""
        where = ".".join([prefix, *self.path])
        return f"{where}.{self.probe}_fwd", f"v.{where}.v{self.probe}"


def cut(text: str, top: str, which: int, expect: int) -> Cut:
    """A copy of the netlist with loop `which` (0-based, in the order of the outputs) cut for the
    probe. Fails unless exactly `expect` loops are found."""
    subckts, outside = parse(text)
    loops = loop_paths(subckts, top)
    if len(loops) != expect:
        raise CutError(f"found {len(loops)} regulated-cascode loops under {top}, expected {expect}")
    if not 0 <= which < expect:
        raise CutError(f"loop {which} asked for, of {expect}")
    lp = loops[which]
    probe = f"tian{which + 1}"
    new = {name: Subckt(s.name, s.header, list(s.ports), list(s.body)) for name, s in subckts.items()}
    # clone the subcircuits on the path below the top, renaming each instance's target
    parent = top.lower()
    for inst_name in lp.path:
        body = new[parent].body
        for j, line in enumerate(body):
            inst = instance(line)
            if inst and inst[0] == inst_name:
                child = inst[2]
                clone = f"{child}_tiancut"
                if clone not in new:
                    src = subckts[child]
                    hdr = re.sub(rf"(?i)^(\.subckt\s+){re.escape(src.name)}\b", rf"\g<1>{clone}",
                                 src.header)
                    new[clone] = Subckt(clone, hdr, list(src.ports), list(src.body))
                toks = line.split()
                for t in range(len(toks) - 1, 0, -1):
                    if "=" not in toks[t]:
                        toks[t] = clone
                        break
                body[j] = " ".join(toks)
                parent = clone
                break
        else:
            raise CutError(f"instance {inst_name} not found in {parent}")
    body = new[parent].body
    moved = []
    for k in lp.fb:
        toks = body[k].split()
        # nodes are tokens 1..4 (d g s b); move the gate
        if toks[2].lower() != lp.x:
            raise CutError(f"{toks[0]}: gate token {toks[2]} is not X {lp.x}")
        toks[2] = f"{probe}_fwd"
        body[k] = " ".join(toks)
        moved.append(toks[0])
    at = max(lp.fb) + 1
    body[at:at] = [f"V{probe} {probe}_fwd {lp.x} DC 0 AC {{tian_v}}",
                   f"I{probe} 0 {probe}_fwd DC 0 AC {{tian_i}}"]
    lines = list(outside)
    for s in new.values():
        lines.append(s.header)
        lines.extend(s.body)
        lines.append(f".ends {s.name}")
    return Cut("\n".join(lines) + "\n", lp.path, probe, lp.out, moved)
