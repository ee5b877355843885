"""Tests of the crossings record's generator (benches/crossings_record.py): what it reads from a
sign-off run (values.csv, report.json, the bench logs, the stamp, the configuration), the worst
value it picks, and a whole record written from the project's configuration with made-up results
of known value."""
import csv
import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("crossings_record",
                                               ROOT / "benches" / "crossings_record.py")
cr = importlib.util.module_from_spec(_spec)
sys.modules["crossings_record"] = cr          # its dataclass looks its module up by name
_spec.loader.exec_module(cr)
RecordError = cr.RecordError

HEADER = ["row", "where", "value", "unit", "netlist"]


def write_csv(path, rows, header=HEADER):
    with path.open("w", newline="") as f:
        w = csv.writer(f)
        w.writerow(header)
        w.writerows(rows)
    return path


def row(lo=None, hi=None, **kw):
    args = dict(name="r", about="a", bench="b", figure="f", unit="V", lo=lo, hi=hi,
                corners=["tt"])
    args.update(kw)
    return cr.Row(**args)


# --- where, values.csv, report.json, stamp -------------------------------------------------

@pytest.mark.parametrize("text, key", [
    ("tt", ("tt", None)),
    ("ss_rlow_hot", ("ss_rlow_hot", None)),
    ("fast temp=27 vdd=3.3 sample 7", ("fast", 7)),
    ("ff_rhigh_trim temp=27 vdd=3.3", ("ff_rhigh_trim", None)),
    ("tt, sigma/mean of 60 samples", ("tt", None)),
])
def test_parse_where_known(text, key):
    assert cr.parse_where(text) == key


@pytest.mark.parametrize("text", ["", "tt sample", "tt sample x", "fast temp=27 sample 7 extra"])
def test_parse_where_garbled_fails(text):
    with pytest.raises(RecordError):
        cr.parse_where(text)


def test_read_values_known(tmp_path):
    p = write_csv(tmp_path / "values.csv", [
        ["trim", "fast temp=27 vdd=3.3", "0.668", "%", "schematic"],
        ["trim_code_mismatch", "ss_rlow_trim temp=27 vdd=3.3 sample 9", "4", "", "schematic"],
        ["phase_margin", "ff_hot_3v0", "88.25", "deg", "schematic"],
        ["phase_margin", "ff_hot_3v0", "87.88", "deg", "schematic"]])
    v = cr.read_values(p)
    assert v["trim"] == {("fast", None): [0.668]}
    assert v["trim_code_mismatch"] == {("ss_rlow_trim", 9): [4.0]}
    assert v["phase_margin"][("ff_hot_3v0", None)] == [88.25, 87.88]


@pytest.mark.parametrize("rows, header", [
    ([["trim", "fast", "x", "%", "schematic"]], HEADER),           # not a number
    ([["trim", "fast", "1.0", "%"]], HEADER),                      # a field short
    ([["trim", "fast sample", "1.0", "%", "schematic"]], HEADER),  # where garbled
    ([["trim", "fast", "1.0", "%", "schematic"]], ["row", "value"]),  # another table
])
def test_read_values_garbled_fails(tmp_path, rows, header):
    with pytest.raises(RecordError):
        cr.read_values(write_csv(tmp_path / "values.csv", rows, header))


def test_read_values_missing_fails(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        cr.read_values(tmp_path / "values.csv")


def report_text(verdict="FAIL", items=None):
    items = items if items is not None else [
        {"name": "settle", "status": "fail", "text": "1 of 8 runs gave no value"},
        {"name": "trim", "status": "pass", "text": "0.668 % (at most 2)"}]
    return json.dumps({"version": "1.6c", "verdict": verdict,
                       "checks": {"spec": {"status": "fail", "items": items}}})


def test_read_report_known(tmp_path):
    p = tmp_path / "report.json"
    p.write_text(report_text())
    r = cr.read_report(p)
    assert r["verdict"] == "FAIL" and r["version"] == "1.6c"
    assert r["items"]["settle"]["status"] == "fail" and r["items"]["trim"]["status"] == "pass"


@pytest.mark.parametrize("text", ["", "{", "[]", json.dumps({"verdict": "PASS"}),
                                  json.dumps({"version": "1", "verdict": "PASS", "checks": {}})])
def test_read_report_garbled_fails(tmp_path, text):
    p = tmp_path / "report.json"
    p.write_text(text)
    with pytest.raises(RecordError):
        cr.read_report(p)


def test_read_report_missing_fails(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        cr.read_report(tmp_path / "report.json")


@pytest.mark.parametrize("text", ["", "{}", json.dumps({"commit": "abc", "command": "x"}),
                                  json.dumps({"commit": "abc", "command": "x", "started": "t",
                                              "dirty": "no"})])
def test_read_stamp_garbled_fails(tmp_path, text):
    p = tmp_path / "stamp.json"
    p.write_text(text)
    with pytest.raises(RecordError):
        cr.read_stamp(p)


def test_read_stamp_missing_fails(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        cr.read_stamp(tmp_path / "stamp.json")


def test_stamp_of_this_tree():
    s = cr.stamp("signoff run x")
    assert len(s["commit"]) >= 7 and s["command"] == "signoff run x"
    assert s["dirty"] == bool(s["changed"])
    assert all(not c.startswith(" ") and c for c in s["changed"])


# --- the configuration ---------------------------------------------------------------------

def test_read_config_of_the_project():
    corners, rows, benches = cr.read_config(ROOT / cr.CONFIG)
    assert corners["ss_rlow_hot"]["process"] == "ss" and corners["ss_rlow_hot"]["temp"] == 125
    by = {r.name: r for r in rows}
    assert by["settle"].bench == "startup" and by["settle"].hi == 20 and by["settle"].lo is None
    assert by["margin_mnb"].corners == list(corners)          # no corners: every corner
    assert by["trim_codes_to_end_mismatch"].samples == 20
    assert by["core_sigma"].statistic == "sigma/mean" and by["core_sigma"].runs() == [("tt", None)]
    assert "command" in benches["function"]


def test_read_config_bad_fails(tmp_path):
    p = tmp_path / "c.toml"
    p.write_text('[[corner]]\nname = "tt"\n[[bench]]\nname = "b"\ndeck = "x.sp"\n'
                 '[[spec]]\nname = "r"\nabout = "a"\nfigure = "b.f"\ncorners = ["nokit_tt"]\n')
    with pytest.raises(RecordError, match="corners"):
        cr.read_config(p)
    p.write_text("[[corner]\n")
    with pytest.raises(RecordError):
        cr.read_config(p)
    with pytest.raises(RecordError, match="missing"):
        cr.read_config(tmp_path / "none.toml")


def test_run_folders_as_the_sign_off_names_them():
    r = row(samples=2, at={"temp": 27, "vdd": 3.3}, corners=["fast"])
    assert r.runs() == [("fast", 1), ("fast", 2)]
    assert r.folder("fast", 2) == "fast_temp_27_vdd_3.3_sample_2"
    assert row().folder("ss_rlow_hot", None) == "ss_rlow_hot"


# --- the worst of a run, and a figure against its limit ------------------------------------

@pytest.mark.parametrize("values", [[0.21, 0.38], [0.38, 0.21]])
def test_worst_of_a_lower_bound_is_the_least(values):
    assert cr.worst(row(lo=0.1), values) == 0.21


@pytest.mark.parametrize("values", [[10.2, 16.1], [16.1, 10.2]])
def test_worst_of_an_upper_bound_is_the_greatest(values):
    assert cr.worst(row(hi=20), values) == 16.1


@pytest.mark.parametrize("values", [[11.3, 40.1], [40.1, 11.3]])
def test_worst_of_a_band_is_the_nearer_a_bound(values):
    assert cr.worst(row(lo=8, hi=48), values) == 11.3          # 3.3 from 8, 7.9 from 48
    assert cr.worst(row(lo=8, hi=48), [v + 6 for v in values]) == 46.1


def test_worst_of_nothing_is_none():
    assert cr.worst(row(hi=1), []) is None


@pytest.mark.parametrize("r, value, verdict", [
    (row(lo=0.1), 0.2, "within"), (row(lo=0.1), 0.05, "outside"), (row(lo=0.1), -0.2, "outside"),
    (row(hi=20), 16.1, "within"), (row(hi=20), 40.0, "outside"), (row(hi=20), None, "no value"),
    (row(lo=8, hi=48), 8.0, "within"), (row(lo=8, hi=48), 49, "outside")])
def test_within_known(r, value, verdict):
    assert cr.within(r, value) == verdict


def test_cell_marks_outside():
    assert cr.cell(row(hi=0.015), 0.01425, 100) == "1.425"
    assert cr.cell(row(hi=0.015), 0.03, 100) == "**3** (outside)"
    assert cr.cell(row(hi=1), None) == "none"


# --- the bench logs ------------------------------------------------------------------------

def test_logged_reads_figures_and_reason(tmp_path):
    r = row(bench="startup", figure="t_settle_us", hi=20, corners=["a", "b"])
    for c, text in (("a", "note: codes run: 32, 5\nt_settle_us = 10.17\nt_settle_us = 12.5\n"),
                    ("b", "note: code 32: no figure: IOUT1 M7: Vds - Vdsat is -0.031 V\n")):
        (tmp_path / "spec" / "startup" / c).mkdir(parents=True)
        (tmp_path / "spec" / "startup" / c / "command.log").write_text(text)
    assert cr.logged(tmp_path, r, {"command": "x"}, "a", None) == ([10.17, 12.5], None)
    values, why = cr.logged(tmp_path, r, {"command": "x"}, "b", None)
    assert values == [] and "M7" in why
    with pytest.raises(RecordError, match="missing"):           # a deck's log is run.log
        cr.logged(tmp_path, r, {"deck": "x.sp"}, "a", None)


def test_logged_garbled_figure_fails(tmp_path):
    (tmp_path / "spec" / "b" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "b" / "tt" / "run.log").write_text("f = nan\n")
    with pytest.raises(RecordError):
        cr.logged(tmp_path, row(hi=1), {"deck": "x.sp"}, "tt", None)


# --- a whole record from the project's configuration ----------------------------------------

def fake_run(tmp_path):
    """A run folder for the project's configuration: every row's runs in values.csv at a known
    value, except settle, which the sign-off left unmeasured: its logs give 16.1 us at
    ss_hot_3v0, 9.0 us elsewhere, and no figure at ss_rlow_hot."""
    corners, rows, benches = cr.read_config(ROOT / cr.CONFIG)
    lines = []
    for r in rows:
        if r.name == "settle":
            for c, _ in r.runs():
                d = tmp_path / "spec" / "startup" / c
                d.mkdir(parents=True)
                text = {"ss_hot_3v0": "t_settle_us = 16.1\n",
                        "ss_rlow_hot": "note: code 32: no figure: M7 -0.031 V\n"}
                (d / "command.log").write_text(text.get(c, "t_settle_us = 9.0\n"))
            continue
        v = r.lo if r.lo is not None else r.hi / 2
        v = v + 5 if r.lo is not None else v
        for c, s in r.runs():
            where = c + "".join(f" {k}={x}" for k, x in r.at.items()) + (f" sample {s}" if s else "")
            lines.append([r.name, where, f"{v:g}", r.unit, "schematic"])
    (tmp_path / "spec").mkdir(exist_ok=True)
    write_csv(tmp_path / "spec" / "values.csv", lines)
    (tmp_path / "report.json").write_text(report_text())
    return corners, rows, benches


def test_whole_record_known(tmp_path):
    corners, rows, benches = fake_run(tmp_path)
    figs, logs = cr.figures(tmp_path, rows, benches, cr.read_values(tmp_path / "spec" / "values.csv"))
    assert figs["settle"][("ss_hot_3v0", None)] == 16.1
    assert figs["settle"][("ss_rlow_hot", None)] is None
    assert list(logs) == ["settle"] and "M7" in logs["settle"][("ss_rlow_hot", None)]
    st = {"commit": "abc1234", "dirty": False, "changed": [], "command": "signoff run x",
          "started": "2026-12-25 12:00 UTC"}
    text = cr.record(st, cr.read_report(tmp_path / "report.json"), corners, rows, figs, logs)
    assert "Generated by `python3 benches/crossings_record.py`" in text
    assert "`signoff run x` on commit `abc1234` (tree clean)" in text
    assert "**SIGNOFF FAIL**" in text
    assert "| settle | at most 20 us | 16.1 | ss_hot_3v0 | missed: 1 of 8 runs gave no value |" in text
    assert "| trim | at most 2 % | 1 | ss_rlow_trim, ff_rhigh_trim, slow, fast | met |" in text
    assert "- at ss_rlow_hot (settle): note: code 32: no figure: M7 -0.031 V" in text
    assert "ss_hot_3v0 16.1; ss_rlow_hot none (us)" in text
    assert "| 20 | 5 (8) 1 % |" in text                          # code 5, 8 to the end, 1 %
    assert "tt 0.75 (%)" in text                                 # core sigma 0.0075, in %

def test_whole_record_missing_log_fails(tmp_path):
    corners, rows, benches = fake_run(tmp_path)
    (tmp_path / "spec" / "startup" / "ff_cold_3v0" / "command.log").unlink()
    with pytest.raises(RecordError, match="missing"):
        cr.figures(tmp_path, rows, benches, cr.read_values(tmp_path / "spec" / "values.csv"))


def test_main_refuses_a_moved_head(tmp_path, capsys):
    stamp = tmp_path / "stamp.json"
    stamp.write_text(json.dumps({"commit": "0000000", "dirty": False, "changed": [],
                                 "command": "x", "started": "t"}))
    assert cr.main(["write", "--stamp", str(stamp), "--run", str(tmp_path),
                    "--out", str(tmp_path / "out.md")]) == 1
    assert "HEAD moved" in capsys.readouterr().err
    assert not (tmp_path / "out.md").exists()
