"""Records of the behavioural model too long for CI: each output's current against temperature,
-40 to 125 C, at every trim code, at the process and supply of each corner, from the model that
the model bench fitted there; each corner checked against the transistors at a few points (codes
16, 32, 48 and the corner's trimmed code, at -40, 27 and 125 C, the function deck on the sign-off's header and blocks).
Writes doc/model_records.md and doc/plots/iout_temp.png (generated; do not edit).

    make model-records
    python3 benches/model_records.py RUN_FOLDER ...

Each RUN_FOLDER is a model bench's run folder left by `signoff sim signoff/cgm_bias.toml model
--corner C` (its model.json, header.spice and cells.spice). Fails when one is missing or garbled,
or when a transistor point gives no valid figure.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from cgmbias import bench, model                       # noqa: E402
from cgmbias.measure import MeasureError               # noqa: E402
from cgmbias.spice import SpiceError                   # noqa: E402
import crossings_record as rec                         # noqa: E402
import plots                                           # noqa: E402

OUT = ROOT / "doc" / "model_records.md"
PLOT = ROOT / "doc" / "plots" / "iout_temp.png"
TEMPS = (-40, -20, 0, 27, 50, 85, 105, 125)
CHECK_CODES = (16, 32, 48)    # and each corner's trimmed code; codes 0 and 63 fall outside the
                              # bench rule's 8 to 48 uA at the slow and fast ends
CHECK_TEMPS = (-40.0, 27.0, 125.0)


class RecordsError(ValueError):
    """A run folder that is missing or garbled."""


def load(run: Path) -> tuple:
    """(the fitted model, what the bench wrote) from a model bench's run folder."""
    path = run / "model.json"
    try:
        d = json.loads(path.read_text())
        mdl = model.Model(model.Core(**d["core"]), model.Mirror(**d["mirror"]))
        for key in ("corner", "temp", "vdd", "code", "err_pct"):
            d[key]                                          # noqa: B018 (present)
    except FileNotFoundError:
        raise RecordsError(f"{path}: missing (run the model bench first)") from None
    except (ValueError, KeyError, TypeError) as e:
        raise RecordsError(f"{path}: not a model bench's record ({e!r})") from None
    for f in ("header.spice", "cells.spice"):
        if not (run / f).is_file():
            raise RecordsError(f"{run / f}: missing")
    return mdl, d


def check_codes(d: dict) -> list:
    return sorted(set(CHECK_CODES) | {d["code"]})


def transistor_points(run: Path, vdd: float, codes: list, work: Path) -> dict:
    """IOUT (mean of the four, uA) on the transistors at the check points: {(code, temp): i}."""
    got = {}
    work.mkdir(parents=True, exist_ok=True)
    for t in CHECK_TEMPS:
        h = bench.header_at(run / "header.spice", work, t, vdd)
        for code in codes:
            folder = bench.run_deck(ROOT / "benches" / "function.sp", h, run / "cells.spice",
                                    work / f"c{code}_{t:g}C", code)
            figs, _ = bench.post_figures("function", folder)
            outs = figs.get("iout_ua", [])
            if len(outs) != 4:
                raise SpiceError(f"{folder}: no valid output currents at code {code}, {t} C")
            got[(code, t)] = sum(outs) / 4
    return got


def corner_section(mdl: model.Model, d: dict, checks: dict) -> list:
    vdd = d["vdd"]
    lines = [f"## {d['corner']} (VDD {vdd} V)", "",
             f"Model bench on that corner: code {d['code']} picked at 27 C, 3.3 V; model "
             f"{d['model_ua']:.4f} uA against the circuit's "
             f"{', '.join(f'{i:.4f}' for i in d['circuit_ua'])} uA at {d['temp']} C: "
             f"error {d['err_pct']:+.4f} %.", "",
             "Against the transistors (mean of the four outputs, uA; model error in %):", ""]
    head = ["code"] + [f"{t:g} C" for t in CHECK_TEMPS]
    rows = []
    for code in check_codes(d):
        row = [str(code)]
        for t in CHECK_TEMPS:
            i_t = checks[(code, t)]
            i_m = 1e6 * float(mdl.i_out(t, vdd, code))
            row.append(f"{i_t:.3f} / {i_m:.3f} ({100 * (i_m - i_t) / i_t:+.3f} %)")
        rows.append(row)
    lines += rec.table(head, rows) + ["", "The model, each output in uA:", ""]
    lines += rec.table(["code"] + [f"{t} C" for t in TEMPS],
                       [[str(c)] + [f"{1e6 * float(mdl.i_out(t, vdd, c)):.3f}" for t in TEMPS]
                        for c in range(64)])
    return lines + [""]


def plot(fitted: list, checks: list):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    fig, axes = plt.subplots(1, len(fitted), figsize=(9, 3.2), sharey=True)
    temps = np.linspace(-40, 125, 67)
    for ax, (mdl, d), pts in zip(np.atleast_1d(axes), fitted, checks):
        for code, colour in zip(CHECK_CODES, ("tab:blue", "tab:green", "tab:red")):
            ax.plot(temps, 1e6 * mdl.i_out(temps, d["vdd"], code), color=colour,
                    label=f"model, code {code}")
            ax.plot(CHECK_TEMPS, [pts[(code, t)] for t in CHECK_TEMPS], "o", color=colour,
                    mfc="none")
        ax.set_title(f"{d['corner']}, {d['vdd']} V", fontsize=9)
        ax.set_xlabel("temperature (C)")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("each output (uA)")
    axes[0].legend(fontsize=7, title="o: transistors", title_fontsize=7)
    fig.suptitle("Output current against temperature: model (lines) and transistors (circles)",
                 fontsize=9)
    fig.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(PLOT, dpi=80)


def main(argv) -> int:
    if not argv:
        print(__doc__, file=sys.stderr)
        return 2
    st = rec.stamp("make model-records", tuple(str(p.relative_to(ROOT)) for p in (OUT, PLOT)))
    argv = [Path(a).resolve() for a in argv]
    fitted = [load(a) for a in argv]
    views = {plots.netlist_view((a / "cells.spice").read_text()) for a in argv}
    if len(views) != 1:
        raise RecordsError(f"the model bench's runs simulated different views: {sorted(views)}")
    view = views.pop()
    work = ROOT / "build" / "model_records"
    checks = [transistor_points(a, d["vdd"], check_codes(d), work / d["corner"])
              for a, (_, d) in zip(argv, fitted)]
    worst = max(abs(100 * (1e6 * float(m.i_out(t, d["vdd"], c)) - ch[(c, t)]) / ch[(c, t)])
                for (m, d), ch in zip(fitted, checks) for c in check_codes(d) for t in CHECK_TEMPS)
    lines = ["# Model records: output current against temperature at every code", "",
             f"Generated by `python3 benches/model_records.py` (the `make model-records` target) "
             f"on commit `{st['commit']}`{' with changes' if st['dirty'] else ' (tree clean)'}, "
             f"{st['started']}, from the model bench's fits (`signoff sim signoff/cgm_bias.toml "
             f"model --corner C`). Do not edit; run `make model-records` again.", "",
             "The model (cgmbias/model.py) is fitted at each corner's process from block "
             "simulations of the core (none at the corner's own temperature) and of the output "
             "core, on the blocks the sign-off gave the bench, and evaluated at the corner's "
             "supply over -40 to 125 C. The transistor points are the whole macro (function "
             f"deck) at that supply; view: {view}. "
             f"Worst model error at the check points: {worst:.3f} %. The plot is "
             "plots/iout_temp.png.", ""]
    for (mdl, d), ch in zip(fitted, checks):
        lines += corner_section(mdl, d, ch)
    OUT.write_text("\n".join(lines))
    plot(fitted, checks)
    print(f"wrote {OUT.relative_to(ROOT)} and {PLOT.relative_to(ROOT)}; worst error {worst:.3f} %")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (RecordsError, SpiceError, model.ModelError, MeasureError) as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
