"""Runs one plain bench deck of benches/ (function, match, short or gm) as it stands, at its own
trim code, and prints its figures (a command bench); the diagnostic mode's decks (outok_false,
outok_detect, outok_order) likewise.

    python3 benches/deck.py BENCH          (run by the sign-off: $SIGNOFF_* set)

The deck stays a plain ngspice deck; this command adds to it the saves of the bench rule's
devices (M3, M5 and M7 of each output cell), found by their nets in the netlist the sign-off
gives, schematic or extracted (cgmbias/bench.py run_deck), and its figures come from
cgmbias/post.py, whose bench rule may print none, so that the row fails. The sign-off runs it
once for each corner and mismatch sample, as it would the deck; the header carries the seed.

`signoff sim ... --at code=N` runs the deck at trim code N in place of its own: the sign-off sets
SIGNOFF_CODE, and this command writes it into the deck's `.param code=` line (the header's own
`.param code` would lose to the deck's). A code that is not a whole number from 0 to 63 is an
error. The sign-off's rows set no code, so they run the deck at its own.
"""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cgmbias import bench, trim                     # noqa: E402
from cgmbias.spice import SpiceError, env_paths     # noqa: E402

DECKS = ("function", "match", "short", "gm", "outok_false", "outok_detect", "outok_order")


def code_from_env(environ=os.environ):
    """The trim code that `--at code=N` sets (SIGNOFF_CODE), or None for the deck's own."""
    raw = environ.get("SIGNOFF_CODE")
    if raw is None:
        return None
    try:
        value = float(raw)
    except ValueError:
        raise SpiceError(f"SIGNOFF_CODE={raw!r} is not a number") from None
    if not value.is_integer() or not 0 <= value <= trim.CODE_MAX:
        raise SpiceError(f"SIGNOFF_CODE={raw!r} is not a trim code 0 .. {trim.CODE_MAX}")
    return int(value)


def main(argv) -> int:
    if len(argv) != 1 or argv[0] not in DECKS:
        print(f"usage: python3 benches/deck.py {{{'|'.join(DECKS)}}}", file=sys.stderr)
        return 2
    name = argv[0]
    try:
        header, netlist, folder = env_paths()
        code = code_from_env()
        if code is not None:
            print(f"note: run at code {code} (SIGNOFF_CODE), not the deck's own")
        run = bench.run_deck(ROOT / "benches" / f"{name}.sp", header, netlist, folder / "run",
                             code)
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
