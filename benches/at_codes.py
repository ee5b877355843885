"""Runs one plain bench deck (rout, psrr, startup or powercycle) at code 32 and at the code
that the production procedure picks for this part at 27 C and 3.3 V, and prints each figure's
worse value of the two (a command bench). Shipped parts carry the trimmed code, while the
untrimmed code 32 is the default; the output cells' current, and so their headroom, gain and
settling, follow it.

    python3 benches/at_codes.py BENCH          (run by the sign-off: $SIGNOFF_* set)

The code is found first, on the transistors, by cgmbias/bench.py's production_trim at 27 C and
3.3 V; a part the procedure refuses is run at code 32 alone, and says so. Each run adds to the
deck the saves of the bench rule's devices, found by their nets in the netlist simulated
(cgmbias/bench.py run_deck). Each run's figures come from cgmbias/post.py, whose bench rule may
print none: a figure missing from either run is not printed, so its row fails. It picks its own
codes, so `signoff sim ... --at code=N` (SIGNOFF_CODE) is refused rather than ignored.
"""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cgmbias import bench, post                     # noqa: E402
from cgmbias.spice import env_paths                 # noqa: E402

DECKS = ("rout", "psrr", "startup", "powercycle")


def main(argv) -> int:
    if len(argv) != 1 or argv[0] not in DECKS:
        print(f"usage: python3 benches/at_codes.py {{{'|'.join(DECKS)}}}", file=sys.stderr)
        return 2
    name = argv[0]
    if "SIGNOFF_CODE" in os.environ:
        print(f"error: the {name} bench runs code 32 and the part's trimmed code; it takes no "
              f"--at code (SIGNOFF_CODE={os.environ['SIGNOFF_CODE']})", file=sys.stderr)
        return 1
    header, netlist, folder = env_paths()
    codes = bench.codes_to_run(header, netlist, folder, f"cgm_bias {name} bench")
    runs = []
    for code in codes:
        run = bench.run_deck(ROOT / "benches" / f"{name}.sp", header, netlist,
                             folder / f"code{code}", code)
        figs, notes = bench.post_figures(name, run)
        for line in notes:
            print(f"note: code {code}: {line}")
        print(f"note: code {code}: " + ", ".join(f"{k} {' '.join(f'{v:.6g}' for v in vs)}"
                                                 for k, vs in figs.items()))
        runs.append(figs)
    worse, dropped = post.combine_worse(runs)
    for fig in dropped:
        print(f"no figure: {fig} is missing from the run at one of the codes {codes}")
    for fig, values in worse.items():
        for v in values:
            print(f"{fig} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
