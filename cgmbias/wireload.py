"""The top's wire loads from extractions: what the macro's wiring adds to each net between the
blocks, beyond what the blocks' own extractions already hold.

The models configuration simulates the top (netlist/cgm_bias.spice) as a schematic over the
blocks' extracted netlists, so its marked wire-load section must hold only the top's share of each
net: the net's capacitance in the whole macro extracted flat, less the same net's capacitance in
each block that has it as a port. Each share is split into the part to VDD (the coupling that the
psrr row sees) and the rest, lumped to VSS.

    python3 -m cgmbias.wireload build/extracted/cgm_bias.spice \\
        bm_core=build/extracted/bm_core.spice startup=build/extracted/startup.spice ...

Reads the capacitor lines (C name a b value) of Magic's flat extractions; a net that is in no
capacitor line of the macro, or a block file without the net as a port, is an error, not a zero.
"""
from __future__ import annotations

import re
import sys
from collections import defaultdict
from pathlib import Path

from . import loopcut

# the nets between the blocks, and the blocks that have each as a port (netlist/cgm_bias.spice).
# PGOOD is a pin of the macro as well: pgood drives it, and out_core reads it for OUTOK, so its
# wire runs between the two blocks and loads pgood's output (its share includes the pin's run).
TOP_NETS = {
    "VBP": ("bm_core", "startup", "trim_dac", "out_core", "pgood"),
    "VBPC": ("bm_core", "trim_dac"),
    "VBN": ("bm_core", "startup", "pgood"),
    "VBNC": ("bm_core",),
    "PD": ("bm_core", "startup", "trim_dac", "out_core", "pgood"),
    "IREF": ("trim_dac", "out_core"),
    "PGOOD": ("pgood", "out_core"),
}
_CAP = re.compile(r"^[cC]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


class WireLoadError(ValueError):
    pass


def _value(text: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([afpnu]?)[fF]?", text)
    if not m:
        raise WireLoadError(f"unreadable capacitance {text!r}")
    try:
        return float(m.group(1)) * _SUFFIX.get(m.group(2).lower(), 1.0)
    except ValueError:
        raise WireLoadError(f"unreadable capacitance {text!r}") from None


def caps(text: str) -> dict:
    """{frozenset({a, b}): farads} summed over the capacitor lines; net names upper-cased."""
    out = defaultdict(float)
    for line in text.splitlines():
        s = line.strip()
        if not s or s[0] not in "cC":
            continue
        m = _CAP.match(s)
        if not m:
            raise WireLoadError(f"unparsed capacitor line: {s}")
        a, b = m.group(1).upper(), m.group(2).upper()
        if a == b:
            continue
        out[frozenset((a, b))] += _value(m.group(3))
    return dict(out)


def ports(text: str) -> list:
    """The port names of the file's one subcircuit (cgmbias/loopcut.py parse), upper-cased."""
    try:
        subckts, _ = loopcut.parse(text)
    except loopcut.CutError as e:
        raise WireLoadError(str(e)) from None
    if len(subckts) != 1:
        raise WireLoadError(f"expected one .subckt, found {len(subckts)}")
    (sub,) = subckts.values()
    return [p.upper() for p in sub.ports]


def split(c: dict, net: str) -> tuple:
    """(to VDD, to everything else) of a net, in farads."""
    net = net.upper()
    vdd = rest = 0.0
    seen = False
    for pair, v in c.items():
        if net in pair:
            seen = True
            (other,) = pair - {net}
            if other == "VDD":
                vdd += v
            else:
                rest += v
    if not seen:
        raise WireLoadError(f"net {net} is in no capacitor line")
    return vdd, rest


def top_share(macro_text: str, blocks: dict) -> dict:
    """{net: (to VDD, to VSS)} in farads: the macro's capacitance of each net between the blocks
    less the blocks' own (blocks: {name: extracted text})."""
    mc = caps(macro_text)
    bc = {name: (caps(text), ports(text)) for name, text in blocks.items()}
    share = {}
    for net, owners in TOP_NETS.items():
        vdd, rest = split(mc, net)
        for owner in owners:
            if owner not in bc:
                raise WireLoadError(f"no extraction of {owner}, which has {net} as a port")
            c, p = bc[owner]
            if net not in p:
                raise WireLoadError(f"{owner}'s extraction has no port {net}")
            try:
                bv, br = split(c, net)
            except WireLoadError:
                bv = br = 0.0          # a port with no wiring of its own in that block
            vdd -= bv
            rest -= br
        share[net] = (vdd, rest)
    return share


def main(argv) -> int:
    if len(argv) < 2 or any("=" not in a for a in argv[1:]):
        print(__doc__, file=sys.stderr)
        return 2
    macro = Path(argv[0]).read_text()
    blocks = {a.split("=", 1)[0]: Path(a.split("=", 1)[1]).read_text() for a in argv[1:]}
    try:
        share = top_share(macro, blocks)
    except WireLoadError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print("net   to VDD (fF)  to VSS (fF)   the top's share: macro less its blocks")
    for net, (vdd, rest) in share.items():
        print(f"{net:5s} {1e15*vdd:11.2f} {1e15*rest:12.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
