"""Device area of a hand-written block, for the datasheet's area estimate of the blocks that are
not drawn: the sum of W x L x m over its kit devices (MOS, res_high_po, MIM capacitors), in um^2.

    python3 -m cgmbias.area netlist/bm_core.spice ...

A block's drawn area is its device area times a factor for spacing, wells, guard rings and wires;
the datasheet takes that factor from the drawn output core (its layout's area over its device
area) and says so. Subcircuit instances of the project's own blocks are not followed: each file
is counted alone.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

KIT_DEVICE = re.compile(r"^sky130_fd_pr__(nfet_g5v0d10v5|pfet_g5v0d10v5|res_high_po\w*|"
                        r"cap_mim_m3_\d)$", re.IGNORECASE)
PARAM = re.compile(r"^(\w+)=(\S+)$")


class AreaError(ValueError):
    """A device line whose size does not read."""


def device_area(line: str, values: dict | None = None) -> float:
    """W x L x m of one kit device line (X instance), in um^2; 0 for any other line. A size
    written {NAME} takes NAME from `values` (the subcircuit's own parameters)."""
    for name, value in (values or {}).items():
        line = re.sub(r"\{\s*" + re.escape(name) + r"\s*\}", value, line, flags=re.IGNORECASE)
    body = line.split("$", 1)[0].split()
    if not body or body[0][0].lower() != "x":
        return 0.0
    kinds = [tok for tok in body[1:] if KIT_DEVICE.match(tok)]
    if not kinds:
        return 0.0
    params = {}
    for tok in body[1:]:
        mt = PARAM.match(tok)
        if mt:
            params[mt.group(1).lower()] = mt.group(2)
    try:
        w = float(params["w"])
        l_ = float(params["l"])
        m = float(params.get("m", "1"))
    except KeyError as e:
        raise AreaError(f"no {e.args[0].upper()}= on a kit device: {line.strip()!r}") from None
    except ValueError:
        raise AreaError(f"a size that does not read (a parameter?): {line.strip()!r}") from None
    if w <= 0 or l_ <= 0 or m <= 0:
        raise AreaError(f"a size that is not positive: {line.strip()!r}")
    return w * l_ * m


def block_area(path: Path) -> float:
    """The device area of one netlist file, continuation lines joined."""
    text = Path(path).read_text()
    lines, cur = [], ""
    for raw in text.splitlines():
        if raw.startswith("+"):
            cur += " " + raw[1:]
            continue
        if cur:
            lines.append(cur)
        cur = raw
    if cur:
        lines.append(cur)
    total, values = 0.0, {}
    for ln in lines:
        if ln.lstrip().startswith("*"):
            continue
        if ln.lower().startswith(".subckt"):
            values = {mt.group(1): mt.group(2) for mt in
                      (PARAM.match(tok) for tok in ln.split()[2:]) if mt}
        total += device_area(ln, values)
    return total


def main(argv) -> int:
    if not argv:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        for a in argv:
            print(f"{Path(a).stem}_device_um2 = {block_area(Path(a)):.1f}")
    except (AreaError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
