"""Writes out_core as an extraction gives it, from the schematic (netlist/out_core.spice and
rc_cell.spice): one flat subcircuit with the schematic's ports, kit devices renumbered X0, X1, ...
in no particular order, inner nets under Magic's kinds of name (x1_X for net X of instance x1,
a_<x>_<y># for an unlabelled net), the wire loads as C lines; with fingers, each output's mirror
device and the input diode in four fingers whose drain and source alternate, M5 and M4 in two,
and M7 as eleven devices.

For the tests of the bench rule's device finder and the loop cut on the real cell, and for
whole-macro runs of the benches on a flat out_core (build/, not committed):

    python3 tests/extracted_style.py OUT.spice [--fingers]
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
        s = raw.strip()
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


def main(argv) -> int:
    if not argv or len(argv) > 2 or (len(argv) == 2 and argv[1] != "--fingers"):
        print(__doc__, file=sys.stderr)
        return 2
    Path(argv[0]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[0]).write_text(flat_out_core(len(argv) == 2))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
