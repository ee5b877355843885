"""cgm_bias trim bench (a command): the production trim procedure on the transistors.

One ngspice session (so one mismatch sample holds throughout): power-up at code 32 with the four
outputs held at 2.0 V, two readings of their sum 15 us apart, the code from cgmbias/trim.py,
`alterparam code` and `reset`, power-up again, each output read twice and judged. Prints
err_pct (the worst output's error after trim), code and codes_to_end. A part the procedure
refuses for its range prints its untrimmed error as err_pct, which fails the row; one refused
for any other reason, or whose outputs break the bench rule after trim, prints no figure.
The sign-off runs it at 27 C and 3.3 V at each process corner (and over mismatch samples).
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from cgmbias import bench, trim                     # noqa: E402
from cgmbias.spice import Session, env_paths        # noqa: E402


def main() -> int:
    header, netlist, folder = env_paths()
    temp = float(os.environ["SIGNOFF_TEMP"])
    probes = bench.rule_probes(netlist)
    print(f"note: the bench rule's devices found by their nets: {probes.summary()} a cell")
    text = bench.deck(header, netlist, bench.HELD_OUTPUTS, "cgm_bias trim bench", probes)
    with Session(text, folder, "trim") as s:
        r = bench.production_trim(s, temp, probes)
    print("untrimmed (code 32): " + ", ".join(f"IOUT{k} {i:.4f} uA"
                                               for k, i in enumerate(r.untrimmed_ua, 1)))
    if r.refused:
        print("refused: " + r.refused.replace("=", ":"))
        if "range" in r.refused:
            print(f"err_pct = {r.untrimmed_err_pct:.4f}")
        return 0
    for why in r.invalid:
        print(f"no figure: {why}")
    if r.invalid:
        return 0
    v = r.verdict
    print("trimmed: " + ", ".join(f"IOUT{k} {i:.4f} uA" for k, i in enumerate(v.outputs_ua, 1)))
    print(f"err_pct = {abs(v.worst_err_pct):.4f}")
    print(f"code = {r.code}")
    print(f"codes_to_end = {min(r.code, trim.CODE_MAX - r.code)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
