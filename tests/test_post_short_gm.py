"""Tests of the figures of the crosstalk and gm benches (cgmbias/post.py short and gm) on made-up
records in the form the decks write (wrdata, roles.json): known answers, the bench rule, missing
or garbled input."""
import json
import math

import numpy as np
import pytest

from cgmbias import measure as m
from cgmbias import post

ROLES = {f"IOUT{k}": {r: [f"m.x{k}.{r.lower()}"] for r in m.ROLES} for k in range(1, 5)}


def write(folder, name, cols, roles=ROLES):
    names = list(cols)
    rows = np.vstack([np.asarray(cols[n], dtype=float) for n in names]).T
    text = " ".join(names) + "\n" + "".join(" ".join(f"{v:.12e}" for v in r) + "\n" for r in rows)
    (folder / name).write_text(text)
    (folder / "roles.json").write_text(json.dumps(roles))


def margins(cols, n, margin=0.4):
    for cell in ROLES.values():
        for devs in cell.values():
            for d in devs:
                cols[f"@{d}[vds]"] = np.full(n, 0.3 + margin)
                cols[f"@{d}[vdsat]"] = np.full(n, 0.3)


def short_record(depth=-0.2, tau=0.5e-6, shorted_dead=True):
    t = np.linspace(0.0, 110e-6, 11001)
    cols = {"time": t}
    for k in range(1, 5):
        i = np.full_like(t, 20e-6 + 0.1e-6 * k)
        if k == 1:
            if shorted_dead:
                i = np.where((t >= 50e-6) & (t < 80e-6), 60e-6, i)      # the shorted pin
        else:
            for t0, sign in ((50e-6, 1.0), (80e-6, -1.0)):
                i = i * (1 + np.where(t > t0, sign * depth * np.exp(-(t - t0) / tau), 0.0))
        cols[f"i(vm{k})"] = i
    margins(cols, len(t))
    return cols


def figures(capsys):
    return post.parse_figures(capsys.readouterr().out)


def dead(cols, k):
    """The record with output k dead (1 nA), for the bench rule."""
    cols[f"i(vm{k})"] = np.full_like(cols["time"], 1e-9)
    return cols


def printed_no_figure(capsys):
    """True when the bench said why it printed no figure, and printed none."""
    out = capsys.readouterr().out
    return "no figure" in out and not post.parse_figures(out)


def test_short_known_answer(tmp_path, capsys):
    write(tmp_path, "short.dat", short_record())
    post.short(tmp_path)
    f = figures(capsys)
    # the first sample after each edge, 10 ns on: 20 % exp(-0.02)
    assert f["short_low_pct"] == [pytest.approx(-20.0 * math.exp(-0.02), rel=1e-3)]
    assert f["release_high_pct"] == [pytest.approx(20.0 * math.exp(-0.02), rel=1e-3)]
    assert f["t_back_short_us"] == [pytest.approx(0.5 * math.log(20), rel=1e-2)]
    assert f["t_back_release_us"] == [pytest.approx(0.5 * math.log(20), rel=1e-2)]
    assert f["shift_short_pct"][0] < 1e-6 and f["shift_release_pct"][0] < 1e-6


def test_short_rule_prints_no_figure_for_a_dead_output(tmp_path, capsys):
    write(tmp_path, "short.dat", dead(short_record(), 3))
    post.short(tmp_path)
    assert printed_no_figure(capsys)


def test_short_missing_or_garbled_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        post.short(tmp_path)
    write(tmp_path, "short.dat", short_record())
    (tmp_path / "short.dat").write_text((tmp_path / "short.dat").read_text()
                                        .replace("e-05", "e-0x", 1))
    with pytest.raises(m.MeasureError):
        post.short(tmp_path)


def gm_record(gm=95e-6, tail=20.1e-6, vs=1.95):
    t = np.linspace(0.0, 50e-6, 51)
    cols = {"time": t, "v(out1)": np.full_like(t, vs)}
    for k in range(1, 5):
        cols[f"i(vm{k})"] = np.full_like(t, tail if k == 1 else 20e-6)
    cols[f"{post.GM_DEVICE}[gm]"] = np.full_like(t, gm)
    cols[f"{post.GM_DEVICE}[id]"] = np.full_like(t, tail / 2)
    cols[f"{post.GM_FIXED}[gm]"] = np.full_like(t, 70e-6)
    margins(cols, len(t))
    return cols


def test_gm_known_answer(tmp_path, capsys):
    write(tmp_path, "gm.dat", gm_record())
    post.gm(tmp_path)
    f = figures(capsys)
    assert f["gm_us"] == [pytest.approx(95.0)]
    assert f["tail_ua"] == [pytest.approx(20.1)]
    assert f["gm_fixed_us"] == [pytest.approx(70.0)]


@pytest.mark.parametrize("vs", [1.31, 3.2])
def test_gm_outside_the_compliance_range_prints_no_figure(tmp_path, capsys, vs):
    write(tmp_path, "gm.dat", gm_record(vs=vs))
    post.gm(tmp_path)
    out = capsys.readouterr().out
    assert "compliance" in out and not post.parse_figures(out)


def test_gm_rule_and_missing_column(tmp_path, capsys):
    write(tmp_path, "gm.dat", gm_record(tail=2e-6))          # a starved tail: no figure
    post.gm(tmp_path)
    assert not post.parse_figures(capsys.readouterr().out)
    cols = gm_record()
    del cols[f"{post.GM_DEVICE}[gm]"]
    write(tmp_path, "gm.dat", cols)
    with pytest.raises(m.MeasureError):
        post.gm(tmp_path)
