"""Writes doc/crossings.md, the record of cgm_bias at the crossings, from a whole sign-off run of
signoff/crossings/crossings.toml (the `make crossings` target runs both steps):

    python3 benches/crossings_record.py stamp --command "signoff run ..."   before the run
    python3 benches/crossings_record.py write                               after it

`stamp` notes the commit, whether the tree differs from it, the command and the time in
build/crossings/stamp.json. `write` reads that stamp, the configuration (corners, rows, limits),
and what the run left in build/signoff/crossings: report.json (the verdict and each row's status
and words, which the record quotes) and spec/values.csv (each run's judged values). The sign-off
drops a row's values when one of its runs printed no figure; for such a row the record takes
each run's figures as its bench printed them (command.log of a command bench, run.log of a
deck), read by cgmbias/post.py's parse_figures. Beside each figure the record reads it against
the row's limit (within, outside, or no value); the verdict on each row is the sign-off's. A
missing or garbled input, or a commit that moved since the stamp, stops it (exit 1).
"""
from __future__ import annotations

import argparse
import csv
import datetime as dt
import json
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cgmbias.post import parse_figures               # noqa: E402
from cgmbias.measure import MeasureError             # noqa: E402

CONFIG = "signoff/crossings/crossings.toml"
RUN = "build/signoff/crossings"
STAMP = "build/crossings/stamp.json"
OUT = "doc/crossings.md"
SELF = "benches/crossings_record.py"
TRIM_ROWS = ("trim_code_mismatch", "trim_codes_to_end_mismatch", "trim_mismatch")

# The figures the plan asks the record for: (row, corners, words, scale, unit shown).
KEY_FIGURES = [
    ("margin_mnb", ["ff_hot_3v0", "ss_rlow_hot"],
     "bm_core's VBPC sink MNB, Vds - Vdsat, fast and slow with low resistors, hot, 3.0 V "
     "(the benches' 0.1 V)", 1, "V"),
    ("margin_m7", ["ss_rlow_hot"],
     "rc_cell's M7 (M4's load), least of the four cells at 1.6 V out, slow MOS with low "
     "resistors, hot, 3.0 V (the benches' 0.1 V)", 1, "V"),
    ("settle", ["ss_hot_3v0", "ss_rlow_hot"],
     "settling after the 10 us ramp, slow and hot at 3.0 V (specification: 20 us)", 1, "us"),
    ("core_sigma", ["tt"], "untrimmed core current sigma over mean, 60 samples "
     "(plan's revision: at most 1.5 %)", 100, "%"),
    ("trim_supply", ["tt"], "trim_dac's supply at code 63 (plan's revision: at most 28.5 uA)",
     1, "uA"),
    ("pgood_floor", None, "lowest VDD with PGOOD high: its falling trip point "
     "(specification: at least 2.2 V)", 1, "V"),
    ("pgood_dropout", None, "largest output deviation while PGOOD is high over the slow fall "
     "and rise (project row: at most 2 %)", 1, "%"),
]


class RecordError(ValueError):
    """The record cannot be written from these inputs."""


# --- reading -------------------------------------------------------------------------------

WHERE = re.compile(r"^(?P<corner>[A-Za-z0-9_]+)(?P<at>(?: [a-z_]+=[^ ,]+)*)"
                   r"(?: sample (?P<sample>\d+))?(?:, (?P<stat>.+))?$")


def parse_where(text: str) -> tuple:
    """(corner, sample or None) from a values.csv 'where': 'tt', 'fast temp=27 vdd=3.3 sample 7',
    'tt, sigma/mean of 60 samples'."""
    mt = WHERE.match(text.strip())
    if not mt:
        raise RecordError(f"a 'where' that does not read: {text!r}")
    return mt["corner"], (int(mt["sample"]) if mt["sample"] else None)


def read_values(path: Path) -> dict:
    """values.csv: {row: {(corner, sample): [values]}}."""
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    with path.open(newline="") as f:
        rows = list(csv.reader(f))
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
        raise RecordError(f"{path}: not the sign-off's values table (header {rows[:1]})")
    out: dict = {}
    for n, r in enumerate(rows[1:], start=2):
        if len(r) != 5:
            raise RecordError(f"{path}:{n}: {len(r)} fields, not 5")
        try:
            v = float(r[2])
        except ValueError:
            raise RecordError(f"{path}:{n}: value {r[2]!r} is not a number") from None
        out.setdefault(r[0], {}).setdefault(parse_where(r[1]), []).append(v)
    return out


def read_report(path: Path) -> dict:
    """report.json: its verdict, version, and the spec check's items by row name."""
    try:
        rep = json.loads(path.read_text())
        items = {it["name"]: it for it in rep["checks"]["spec"]["items"]}
        return {"verdict": rep["verdict"], "version": rep["version"], "items": items}
    except FileNotFoundError:
        raise RecordError(f"{path}: missing") from None
    except (ValueError, KeyError, TypeError) as e:
        raise RecordError(f"{path}: not a sign-off report ({e!r})") from None


@dataclass
class Row:
    name: str
    about: str
    bench: str
    figure: str
    unit: str
    lo: float | None
    hi: float | None
    corners: list
    samples: int = 0
    statistic: str | None = None
    at: dict = field(default_factory=dict)

    def limit_text(self) -> str:
        parts = ([f"at least {self.lo:g}"] if self.lo is not None else []) + \
                ([f"at most {self.hi:g}"] if self.hi is not None else [])
        return ", ".join(parts) + (f" {self.unit}" if self.unit else "")

    def runs(self) -> list:
        """(corner, sample) of each run the row judges; a statistic is one figure a corner."""
        if self.samples and not self.statistic:
            return [(c, s) for c in self.corners for s in range(1, self.samples + 1)]
        return [(c, None) for c in self.corners]

    def folder(self, corner: str, sample) -> str:
        """The sign-off's folder of that run under spec/BENCH/ (as its runs name them)."""
        at = "".join(f"_{k}_{v}" for k, v in self.at.items())
        return corner + at + (f"_sample_{sample}" if sample else "")


def read_config(path: Path) -> tuple:
    """(corners {name: entry}, rows [Row], benches {name: entry}) of the configuration."""
    try:
        cfg = tomllib.loads(path.read_text())
        corners = {c["name"]: c for c in cfg["corner"]}
        benches = {b["name"]: b for b in cfg["bench"]}
        rows = []
        for s in cfg["spec"]:
            bench, fig = s["figure"].split(".")
            rows.append(Row(s["name"], s["about"], bench, fig, s.get("unit", ""), s.get("min"),
                            s.get("max"), list(s.get("corners", corners)), s.get("samples", 0),
                            s.get("statistic"), dict(s.get("at", {}))))
    except FileNotFoundError:
        raise RecordError(f"{path}: missing") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as e:
        raise RecordError(f"{path}: not a crossings configuration ({e!r})") from None
    for r in rows:
        if r.bench not in benches or set(r.corners) - set(corners):
            raise RecordError(f"row {r.name}: bench or corners not in the configuration")
    return corners, rows, benches


def logged(run: Path, row: Row, bench: dict, corner: str, sample) -> tuple:
    """The row's figures as the bench printed them in one run's log (empty: none printed), and
    the bench's first 'no figure' line there (its reason), if any."""
    log = run / "spec" / row.bench / row.folder(corner, sample) / \
        ("command.log" if "command" in bench else "run.log")
    if not log.is_file():
        raise RecordError(f"{log}: missing (the run of {row.name} at {corner})")
    text = log.read_text(errors="replace")
    why = next((ln.strip() for ln in text.splitlines() if "no figure" in ln), None)
    try:
        return parse_figures(text).get(row.figure, []), why
    except MeasureError as e:
        raise RecordError(f"{log}: {e}") from None


# --- reading each figure against its row ---------------------------------------------------

def worst(row: Row, values: list):
    """The value of a run that lies nearest the row's limit: the least for a lower bound, the
    greatest for an upper; for a row with both, the one closer to a bound (in units of the band)."""
    if not values:
        return None
    if row.hi is None:
        return min(values)
    if row.lo is None:
        return max(values)
    return min(values, key=lambda v: min(v - row.lo, row.hi - v))


def within(row: Row, value) -> str:
    if value is None:
        return "no value"
    ok = (row.lo is None or value >= row.lo) and (row.hi is None or value <= row.hi)
    return "within" if ok else "outside"


def cell(row: Row, value, scale=1) -> str:
    if value is None:
        return "none"
    text = f"{value * scale:.4g}"
    return text if within(row, value) == "within" else f"**{text}** (outside)"


def figures(run: Path, rows: list, benches: dict, values: dict) -> tuple:
    """{row: {(corner, sample): worst value or None}}, and {row: {(corner, sample): the bench's
    reason}} for the rows read from the bench logs, each run that printed no figure."""
    out, from_logs = {}, {}
    for r in rows:
        have = values.get(r.name)
        if have is None and not r.statistic:
            read = {k: logged(run, r, benches[r.bench], *k) for k in r.runs()}
            have = {k: v for k, (v, _) in read.items()}
            from_logs[r.name] = {k: why for k, (v, why) in read.items() if not v}
        have = have or {}
        out[r.name] = {k: worst(r, have.get(k, [])) for k in r.runs()}
    return out, from_logs


def corner_worst(row: Row, by_run: dict, corner: str):
    """The worst over a corner's samples; None if any run gave no value."""
    vals = [v for (c, _), v in by_run.items() if c == corner]
    return None if not vals or None in vals else worst(row, vals)


# --- the stamp -----------------------------------------------------------------------------

def git(*args) -> str:
    p = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if p.returncode != 0:
        raise RecordError(f"git {' '.join(args)}: {p.stderr.strip()}")
    return p.stdout


def stamp(command: str, outputs=(OUT,)) -> dict:
    """The commit, and the files that differ from it (the record's own outputs aside)."""
    changed = [ln for ln in git("status", "--porcelain").splitlines() if ln[3:] not in outputs]
    return {"commit": git("rev-parse", "--short", "HEAD").strip(), "dirty": bool(changed),
            "changed": [ln[3:] for ln in changed], "command": command,
            "started": dt.datetime.now(dt.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}


def read_stamp(path: Path) -> dict:
    try:
        s = json.loads(path.read_text())
        if not all(isinstance(s[k], str) for k in ("commit", "command", "started")) \
                or not isinstance(s["dirty"], bool):
            raise TypeError("wrong types")
        return s
    except FileNotFoundError:
        raise RecordError(f"{path}: missing (run `stamp` before the sign-off run)") from None
    except (ValueError, KeyError, TypeError) as e:
        raise RecordError(f"{path}: not a stamp ({e!r})") from None


# --- the record ----------------------------------------------------------------------------

def table(head: list, lines: list) -> list:
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + \
           ["| " + " | ".join(str(x) for x in ln) + " |" for ln in lines]


def signoff_status(item) -> str:
    if item is None:
        return "not judged"
    return {"pass": "met", "fail": "missed"}.get(item["status"], item["status"])


def record(st: dict, report: dict, corners: dict, rows: list, figs: dict, from_logs: dict,
           config: str = CONFIG) -> str:
    clean = "clean" if not st["dirty"] else "with uncommitted changes to " + \
        ", ".join(st["changed"])
    out = ["# cgm_bias at the crossings",
           "",
           f"Generated by `python3 {SELF}` (the `make crossings` target) from the sign-off run "
           f"`{st['command']}` on commit `{st['commit']}` (tree {clean}), started "
           f"{st['started']}; signoff {report['version']}. Verdict of that run: "
           f"**SIGNOFF {report['verdict']}**. Do not edit; run `make crossings` again.",
           "",
           "Every figure is from the schematic (ngspice, the kit's models at each corner), as the "
           f"configuration {config} sets it: each block's shortest bench "
           "once at the crossings that the specification's ranges allow, with the trim's "
           "crossings at 27 C and 3.3 V. Each row's verdict is the sign-off's; beside each "
           "figure the record reads it against the row's limit (**bold**: outside).",
           "", "## Corners and crossings", ""]
    out += table(["name", "process", "res and cap", "temp (C)", "VDD (V)"],
                 [[n, c["process"], c.get("res", "typical"), c["temp"], c["vdd"]]
                  for n, c in corners.items()])
    out += ["", "## Rows", "",
            "The worst value over the row's runs, where it lies, and the sign-off's verdict "
            "in its own words where it missed."
            + (" Rows the sign-off left unmeasured (a run printed no figure) are read from their "
               "benches' logs: " + ", ".join(from_logs) + "." if from_logs else ""), ""]
    lines = []
    for r in rows:
        item = report["items"].get(r.name)
        known = [(k, v) for k, v in figs[r.name].items() if v is not None]
        w = worst(r, [v for _, v in known])
        where = ", ".join(f"{c}" + (f" sample {s}" if s else "")
                          for (c, s), v in known if v == w) if known else ""
        status = signoff_status(item)
        if item is not None and item["status"] != "pass":
            status += ": " + item["text"].replace("|", "/")
        lines.append([r.name, r.limit_text(), cell(r, w), where, status])
    out += table(["row", "limit", "worst", "where", "sign-off"], lines)
    silent: dict = {}
    for name, runs in from_logs.items():
        for (c, s), why in runs.items():
            silent.setdefault((c + (f" sample {s}" if s else ""), why), []).append(name)
    if silent:
        out += ["", "Runs that printed no figure, with the first reason their bench gave:", ""]
        out += [f"- at {where} ({', '.join(names)}): {why or 'none given'}"
                for (where, why), names in silent.items()]
    out += ["", "## Every row at every crossing", "",
            "Each run's worst value; a row over mismatch samples gives its worst sample.", ""]
    groups: dict = {}
    for r in rows:
        groups.setdefault(tuple(r.corners), []).append(r)
    for cs, group in groups.items():
        lines = [[r.name] + [cell(r, corner_worst(r, figs[r.name], c)) for c in cs]
                 for r in group]
        out += table(["row"] + list(cs), lines) + [""]
    out += trim_samples(rows, figs)
    out += ["## Figures the plan asks for", ""]
    by_name = {r.name: r for r in rows}
    for name, cs, words, scale, unit in KEY_FIGURES:
        if name not in by_name:
            raise RecordError(f"the configuration has no row {name}")
        r = by_name[name]
        vals = [f"{c} {cell(r, corner_worst(r, figs[name], c), scale)}"
                for c in (cs or r.corners)]
        out.append(f"- {words}: " + "; ".join(vals) + f" ({unit}).")
    return "\n".join(out) + "\n"


def trim_samples(rows: list, figs: dict) -> list:
    by_name = {r.name: r for r in rows}
    if not all(n in by_name for n in TRIM_ROWS):
        raise RecordError(f"the configuration lacks a trim row of {TRIM_ROWS}")
    code, ends, err = (by_name[n] for n in TRIM_ROWS)
    n = code.samples
    out = ["## The trim over 20 mismatch samples", "",
           f"Each sample's applied code, its codes to the nearer end (the plan: at least 3) and "
           f"its worst output error after trim (at most 2 %), at 27 C and 3.3 V.", ""]
    lines = []
    for s in range(1, n + 1):
        line = [s]
        for c in code.corners:
            k = (c, s)
            v = [figs[r.name].get(k) for r in (code, ends, err)]
            line.append("none" if None in v else
                        f"{v[0]:.0f} ({cell(ends, v[1])}) {cell(err, v[2])} %")
        lines.append(line)
    return out + table(["sample"] + [f"{c}: code (to end) error" for c in code.corners],
                       lines) + [""]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("step", choices=["stamp", "write"])
    ap.add_argument("--command", default=f"signoff run {CONFIG}")
    ap.add_argument("--config", default=CONFIG)
    ap.add_argument("--run", default=RUN)
    ap.add_argument("--stamp", default=STAMP)
    ap.add_argument("--out", default=OUT)
    a = ap.parse_args(argv)
    try:
        if a.step == "stamp":
            p = ROOT / a.stamp
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_text(json.dumps(stamp(a.command), indent=1) + "\n")
            return 0
        st = read_stamp(ROOT / a.stamp)
        if git("rev-parse", "--short", "HEAD").strip() != st["commit"]:
            raise RecordError(f"HEAD moved since the run's stamp ({st['commit']})")
        run = ROOT / a.run
        corners, rows, benches = read_config(ROOT / a.config)
        report = read_report(run / "report.json")
        figs, from_logs = figures(run, rows, benches, read_values(run / "spec" / "values.csv"))
        (ROOT / a.out).write_text(record(st, report, corners, rows, figs, from_logs, a.config))
    except RecordError as e:
        print(f"crossings_record: {e}", file=sys.stderr)
        return 1
    print(f"crossings_record: wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
