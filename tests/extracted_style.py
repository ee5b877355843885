"""Writes out_core, or the whole macro, as an extraction gives it, from the schematic.

out_core (netlist/out_core.spice and rc_cell.spice): one flat subcircuit with the schematic's
ports, kit devices renumbered X0, X1, ... in no particular order, inner nets under Magic's kinds
of name (x1_X for net X of instance x1, a_<x>_<y># for an unlabelled net), the wire loads as C
lines; with fingers, each output's mirror device and the input diode in four fingers whose drain
and source alternate, M5 and M4 in two, and M7 as eleven devices.

The whole macro (--macro): the top netlist/cgm_bias.spice flattened over its five leaf blocks
(netlist/NAME.spice, or the files NAME.spice of a folder given with --leaves, e.g. the leaves
extracted by `signoff extract`) into one subcircuit cgm_bias with the top's ports, as the
sign-off hands a macro drawn as one cell: kit devices renumbered, a labelled inner net of an
instance path named as Magic names it (xout_x1_X for net X of xout's x1), every other inner net
unlabelled (a_<x>_<y>#), the top's own inner nets (VBP, VBPC, VBN, VBNC, PD, IREF) too, and
fingers as above in out_core's devices. From the schematic the labelled nets are LABELLED; from
extracted leaves every net that Magic left with a name of its own.

For the tests of the bench rule's device finder and the loop cut on the real cell and macro, and
for whole-macro runs of the benches on a flat netlist (build/, not committed):

    python3 tests/extracted_style.py OUT.spice [--fingers]
    python3 tests/extracted_style.py OUT.spice --macro [--fingers | --leaves DIR]
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# fingers of each rc_cell / out_core device when --fingers: (count, alternate drain and source)
FINGERS = {"xm3": (4, True), "xmin": (4, True), "xm5": (2, True), "xm4": (2, False),
           "xm7": (11, False)}


def _logical(text: str) -> list:
    out = []
    for raw in text.splitlines():
        s = raw.split(" $ ", 1)[0].strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def _subckt(lines: list, name: str):
    start = next(k for k, ln in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{name}\b", ln))
    end = next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))
    return lines[start].split()[2:], lines[start + 1:end]


def _params(tokens: list) -> dict:
    return {k.lower(): v for k, v in (t.split("=", 1) for t in tokens if "=" in t)}


def _magic_name(net: str, k: int) -> str:
    """An unlabelled net's name in Magic's manner, made up from the net's name and cell."""
    h = sum(ord(c) * (i + 7) for i, c in enumerate(net.lower())) + 1009 * k
    return f"a_n{h % 997 + 100}_{(h * 31) % 1999 + 200}#"


def flat_out_core(fingers: bool) -> str:
    core = (ROOT / "netlist" / "out_core.spice").read_text()
    cell = (ROOT / "netlist" / "rc_cell.spice").read_text()
    ports, core_body = _subckt(_logical(core), "out_core")
    cell_ports, cell_body = _subckt(_logical(cell), "rc_cell")
    devices, caps = [], []

    def add(line: str, nets):
        tok = line.split()
        name = tok[0].lower()
        plain = [t for t in tok[1:] if "=" not in t]
        par = _params(tok[1:])
        if name.startswith("c"):
            caps.append((nets(plain[0]), nets(plain[1]), plain[2]))
            return
        if not name.startswith("x"):
            raise ValueError(f"unexpected line {line!r}")
        model = plain[-1]
        nodes = [nets(n) for n in plain[:-1]]
        if not re.match(r"(?i)sky130_fd_pr__[np]fet", model):
            devices.append((nodes, model, {k: v for k, v in par.items()}))
            return
        count, alternate = FINGERS.get(name, (1, False)) if fingers else (1, False)
        w = float(par["w"])
        if count > 1 and "m" in par:               # m copies become that many devices
            if int(par.pop("m")) != count or int(par.pop("mult", count)) != count:
                raise ValueError(f"{line!r}: m is not {count}")
        else:
            w = w / count
        for j in range(count):
            d, g, s, b = nodes
            if alternate and j % 2:
                d, s = s, d
            p = dict(par, w=f"{w:g}")
            if fingers:
                p.update(ad=f"{0.29 * w:.4g}", pd=f"{2 * (w + 0.29):.4g}")
                p.update({"as": p["ad"], "ps": p["pd"]})
            devices.append(([d, g, s, b], model, p))

    core_nets = {p.lower(): p for p in ports}
    inner = {"gl": "GL"}

    def core_net(n):
        return core_nets.get(n.lower()) or inner.setdefault(n.lower(), _magic_name(n, 0))

    for line in core_body:
        tok = line.split()
        if tok[-1].lower() == "rc_cell":
            k = int(re.sub(r"\D", "", tok[0]))
            conn = {p.lower(): core_net(n) for p, n in zip(cell_ports, tok[1:-1])}

            def cell_net(n, k=k, conn=conn):
                n = n.lower()
                if n in conn:
                    return conn[n]
                return f"x{k}_X" if n == "x" else _magic_name(n, k)

            for cl in cell_body:
                add(cl, cell_net)
        else:
            add(line, core_net)

    # renumber in an order that is not the schematic's (an extraction lists by position)
    order = sorted(range(len(devices)), key=lambda i: (i * 7919) % len(devices))
    out = ["* out_core, extracted style, written by tests/extracted_style.py from the schematic "
           f"({'with' if fingers else 'without'} fingers)",
           ".subckt out_core " + " ".join(ports)]
    for n, i in enumerate(order):
        nodes, model, par = devices[i]
        out.append(f"X{n} {' '.join(nodes)} {model} " + " ".join(f"{k}={v}" for k, v in par.items()))
    for n, (a, b, v) in enumerate(caps):
        out.append(f"C{n} {a} {b} {v}")
    out.append(".ends out_core")
    return "\n".join(out) + "\n"


# --- the whole macro, flat ----------------------------------------------------------------------

LEAVES = ("startup", "bm_core", "trim_dac", "out_core", "pgood")
FINGERED = ("out_core", "rc_cell")          # the blocks whose devices get FINGERS
# the schematic's inner nets that the drawing labels (every other inner net is unlabelled)
LABELLED = {("rc_cell", "x"), ("out_core", "gl"), ("startup", "kg"), ("pgood", "ng")}
KIT_DEVICE = re.compile(r"(?i)^sky130_fd_pr__\w+$")
MAGIC_UNLABELLED = re.compile(r"^a_n?\d+_n?\d+#$")
# the schematic's devices whose place in the macro the known answer names: (block, name) -> role
ROLE_OF = {("rc_cell", "xm3"): "M3", ("rc_cell", "xm5"): "M5", ("rc_cell", "xm7"): "M7"}


def _read_blocks(text: str) -> dict:
    """Subcircuits by lower-case name: (ports, body lines, parameter defaults)."""
    lines, out = _logical(text), {}
    for k, ln in enumerate(lines):
        tok = ln.split()
        if tok[0].lower() != ".subckt":
            continue
        end = next(j for j in range(k, len(lines)) if lines[j].lower().startswith(".ends"))
        out[tok[1].lower()] = ([t for t in tok[2:] if "=" not in t], lines[k + 1:end],
                               _params(tok[2:]))
    return out


def _expand_includes(path: Path) -> str:
    text = []
    for ln in path.read_text().splitlines():
        mt = re.match(r"(?i)^\s*\.include\s+(\S+)\s*$", ln)
        text.append(_expand_includes(path.parent / mt[1].strip("'\"")) if mt else ln)
    return "\n".join(text) + "\n"


class _Names:
    """Magic-style names for unlabelled nets, each new name distinct from every other net's."""

    def __init__(self):
        self.used, self.count = set(), 0

    def unlabelled(self) -> str:
        while True:
            self.count += 1
            h = self.count * 7919
            x, y = h % 4001 - 600, (h * 31) % 3001 - 300
            name = "a_" + "_".join(f"n{-v}" if v < 0 else f"{v}" for v in (x, y)) + "#"
            if name not in self.used:
                self.used.add(name)
                return name

    def labelled(self, name: str) -> str:
        if name.lower() in {u.lower() for u in self.used}:
            raise ValueError(f"two nets named {name}")
        self.used.add(name)
        return name


def flat_macro(leaves=None, fingers: bool = False, out: str = "OUT"):
    """The whole macro as one flat subcircuit cgm_bias (see the module's docstring), and its
    known answer: for each output k, the new names of the devices that were the schematic's M3,
    M5 and M7 of out_core's instance x<k> (empty when the leaves are extracted ones)."""
    if leaves is not None and fingers:
        raise ValueError("fingers are drawn already in extracted leaves")
    top = _read_blocks((ROOT / "netlist" / "cgm_bias.spice").read_text())
    blocks = dict(top)
    for leaf in LEAVES:
        path = (Path(leaves) if leaves is not None else ROOT / "netlist") / f"{leaf}.spice"
        got = _read_blocks(_expand_includes(path))
        if leaf not in got:
            raise ValueError(f"{path}: no subcircuit {leaf}")
        blocks.update(got)
    ports = top["cgm_bias"][0]
    names = _Names()
    for p in ports:
        names.labelled(p)
    devices, caps = [], []

    def walk(block, path, conn):
        bports, body, defaults = blocks[block]
        inner = {}

        def net(n):
            key = n.lower()
            if key in conn:
                return conn[key]
            if key not in inner:
                if not path or MAGIC_UNLABELLED.match(n) or (
                        leaves is None and (block, key) not in LABELLED):
                    inner[key] = names.unlabelled()
                else:
                    inner[key] = names.labelled("_".join([*path, n]))
            return inner[key]

        def value(v):
            return re.sub(r"\{(\w+)\}", lambda mt: defaults[mt[1].lower()], v)

        for line in body:
            tok = line.split()
            name = tok[0].lower()
            plain = [t for t in tok[1:] if "=" not in t]
            par = {k: value(v) for k, v in _params(tok[1:]).items()}
            if name.startswith("c"):
                caps.append((net(plain[0]), net(plain[1]), plain[2]))
                continue
            if not name.startswith("x"):
                raise ValueError(f"{block}: unexpected line {line!r}")
            target, nodes = plain[-1], plain[:-1]
            if target.lower() in blocks:
                cports = blocks[target.lower()][0]
                if len(cports) != len(nodes):
                    raise ValueError(f"{block}: {name} gives {len(nodes)} nodes to {target}")
                walk(target.lower(), [*path, name],
                     {p.lower(): net(n) for p, n in zip(cports, nodes)})
                continue
            if not KIT_DEVICE.match(target):
                raise ValueError(f"{block}: {name} is an instance of {target}, undefined")
            nets = [net(n) for n in nodes]
            count, alternate = (FINGERS.get(name, (1, False))
                                if fingers and block in FINGERED else (1, False))
            is_fet = re.match(r"(?i)sky130_fd_pr__[np]fet", target)
            if count > 1 and is_fet:
                w = float(par["w"])
                if "m" in par:                       # m copies become that many devices
                    if int(par.pop("m")) != count or int(par.pop("mult", count)) != count:
                        raise ValueError(f"{line!r}: m is not {count}")
                else:
                    w = w / count
                par.update(w=f"{w:g}", ad=f"{0.29 * w:.4g}", pd=f"{2 * (w + 0.29):.4g}")
                par.update({"as": par["ad"], "ps": par["pd"]})
            else:
                count = 1
            role = ROLE_OF.get((block, name))
            cell = path[-1] if role else None
            for j in range(count):
                d = list(nets)
                if alternate and j % 2:
                    d[0], d[2] = d[2], d[0]
                devices.append((d, target, par, (cell, role)))

    walk("cgm_bias", [], {p.lower(): p for p in ports})
    order = sorted(range(len(devices)), key=lambda i: (i * 7919) % len(devices))
    known = {}
    body = []
    for n, i in enumerate(order):
        nodes, model, par, (cell, role) = devices[i]
        body.append(f"X{n} {' '.join(nodes)} {model} "
                    + " ".join(f"{k}={v}" for k, v in par.items()))
        if role:
            known.setdefault(cell, {}).setdefault(role, []).append(f"X{n}")
    for n, (a, b, v) in enumerate(caps):
        body.append(f"C{n} {a} {b} {v}")
    src = f"the leaves in {leaves}" if leaves is not None else "the schematic"
    head = ["* cgm_bias, the whole macro flat in extracted style. GENERATED by",
            f"*   python3 tests/extracted_style.py {out} --macro{' --fingers' if fingers else ''}"
            f"{f' --leaves {leaves}' if leaves is not None else ''}",
            f"* from {src} under netlist/cgm_bias.spice; do not edit, run the generator.",
            "* Kit devices renumbered; a labelled net of an instance path as Magic names it",
            "* (xout_x1_X), the other inner nets and the top's own (VBP, ...) unlabelled (a_..#).",
            "* Known answer from the schematic's device names, by output (M3; M5; M7):"]
    outs = {}
    for k, p in enumerate(ports):
        mt = re.match(r"(?i)iout(\d)$", p)
        if mt:
            outs[int(mt[1])] = p
    for k in sorted(outs):
        roles = known.get(f"x{k}", {})
        head.append(f"*   IOUT{k}  " + "; ".join(" ".join(roles.get(r, [])) or "-"
                                                for r in ("M3", "M5", "M7")))
    text = "\n".join([*head, ".subckt cgm_bias " + " ".join(ports), *body, ".ends cgm_bias"]) + "\n"
    return text, {k: known.get(f"x{k}", {}) for k in sorted(outs)}


def main(argv) -> int:
    args = list(argv)
    macro = "--macro" in args
    if macro:
        args.remove("--macro")
    leaves = None
    if "--leaves" in args:
        at = args.index("--leaves")
        if not macro or at + 1 >= len(args):
            print(__doc__, file=sys.stderr)
            return 2
        leaves = Path(args.pop(at + 1))
        args.pop(at)
    fingers = "--fingers" in args
    if fingers:
        args.remove("--fingers")
    if len(args) != 1 or args[0].startswith("--"):
        print(__doc__, file=sys.stderr)
        return 2
    out = Path(args[0])
    text = flat_macro(leaves, fingers, args[0])[0] if macro else flat_out_core(fingers)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
