"""Runs one plain bench deck of benches/ (function or match) as it stands, at its own trim code,
and prints its figures (a command bench).

    python3 benches/deck.py BENCH          (run by the sign-off: $SIGNOFF_* set)

The deck stays a plain ngspice deck; this command adds to it the saves of the bench rule's
devices (M3, M5 and M7 of each output cell), found by their nets in the netlist the sign-off
gives, schematic or extracted (cgmbias/bench.py run_deck), and its figures come from
cgmbias/post.py, whose bench rule may print none, so that the row fails. The sign-off runs it
once for each corner and mismatch sample, as it would the deck; the header carries the seed.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cgmbias import bench                           # noqa: E402
from cgmbias.spice import SpiceError, env_paths     # noqa: E402

DECKS = ("function", "match")


def main(argv) -> int:
    if len(argv) != 1 or argv[0] not in DECKS:
        print(f"usage: python3 benches/deck.py {{{'|'.join(DECKS)}}}", file=sys.stderr)
        return 2
    name = argv[0]
    try:
        header, netlist, folder = env_paths()
        run = bench.run_deck(ROOT / "benches" / f"{name}.sp", header, netlist, folder / "run")
        figs, notes = bench.post_figures(name, run)
    except SpiceError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for line in notes:
        print(line)
    for fig, values in figs.items():
        for v in values:
            print(f"{fig} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
