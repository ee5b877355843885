"""The behavioural model (cgmbias/model.py) and the model bench's readers (benches/model.py):
known answers, the model's own code choice against the step table, fits that recover known
parameters, and missing or garbled inputs that fail."""
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from cgmbias import measure, model, trim
from cgmbias.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
TEMPS = [-40.0, -10.0, 27.0, 70.0, 125.0]
KNOWN = model.Core(mucox0=170e-6, m=1.67, m2=0.12, r0=12.2e3, tc1=5.0e-4, tc2=1.2e-6,
                   s_vdd=1.0e-3)


def bench_module():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def model_with_untrimmed(i_ua: float) -> model.Model:
    """A model whose output at code 32, 27 C, 3.3 V is i_ua (ratio 1, no slope)."""
    core = model.Core(**{**KNOWN.__dict__})
    core.mucox0 *= float(core.i_c(27.0)) / (i_ua * 1e-6 * model.N_CORE / (model.F + 32))
    return model.Model(core, model.Mirror(1.0, 0.0, 0.0))


# --- the law ------------------------------------------------------------------------------------

def test_core_law_known_answer():
    # 2 (1 - 1/2)^2 / (170e-6 x 2 x 12.2e3^2) = 0.5 / (340e-6 x 148.84e6) = 9.880 uA at 27 C
    assert float(KNOWN.i_c(27.0)) == pytest.approx(9.880e-6, rel=1e-3)
    # rises with temperature (mobility falls faster than R rises): not a sign slip
    assert KNOWN.i_c(125.0) > KNOWN.i_c(27.0) > KNOWN.i_c(-40.0)
    assert float(KNOWN.i_c(27.0, 3.6) / KNOWN.i_c(27.0, 3.0)) == pytest.approx(
        (1 + 0.3e-3) / (1 - 0.3e-3), rel=1e-9)


def test_trim_law_as_designed():
    core = KNOWN
    i_u = float(core.i_c(27.0)) / 44
    assert float(model.i_ref(core, 27.0, 3.3, 0)) == pytest.approx(60 * i_u)
    assert float(model.i_ref(core, 27.0, 3.3, 63)) == pytest.approx(123 * i_u)
    assert float(model.i_ref(core, 27.0, 3.3, 63) / model.i_ref(core, 27.0, 3.3, 32)) == \
        pytest.approx(trim.gain(63))


def test_mirror_known_answer():
    mir = model.Mirror(a0=0.999, a1=-50.0, lambda_out=2e-6)
    assert float(mir.i_out(20e-6)) == pytest.approx(0.999 * 20e-6)
    assert float(mir.i_out(30e-6)) == pytest.approx((0.999 - 50 * 10e-6) * 30e-6)
    assert float(mir.i_out(20e-6, 3.0)) == pytest.approx(0.999 * 20e-6 * (1 + 2e-6))


# --- the model's own code choice against the step table -----------------------------------------

@pytest.mark.parametrize("i_ua", [15.0, 16.2, 19.9, 20.48, 23.7, 27.3, 30.5])   # codes 63 .. 0
def test_own_code_choice_is_the_step_tables(i_ua):
    mdl = model_with_untrimmed(i_ua)
    assert float(mdl.i_out(27.0, 3.3, 32)) == pytest.approx(i_ua * 1e-6, rel=1e-9)
    assert mdl.code() == trim.code_for_sum(4 * i_ua)


def test_own_code_choice_moves_the_right_way():
    assert model_with_untrimmed(16.0).code() > 32 > model_with_untrimmed(26.0).code()


# --- fits recover known parameters ----------------------------------------------------------------

def test_core_fit_recovers_known_parameters():
    ic = KNOWN.i_c(TEMPS) / (1 + 0)            # at 3.3 V
    r = KNOWN.r(TEMPS)
    vdds = [3.0, 3.6]
    got = model.fit_core(TEMPS, ic, r, vdds, [float(KNOWN.i_c(27.0, v)) for v in vdds])
    for name in ("mucox0", "m", "m2", "r0", "tc1", "tc2", "s_vdd"):
        assert getattr(got, name) == pytest.approx(getattr(KNOWN, name), rel=1e-6, abs=1e-12), name


def test_core_fit_predicts_a_temperature_it_was_not_given():
    # no point at 27 C or at 125 C, the supply points at 70 C: the law still gives both
    temps = [-40.0, -25.0, -10.0, 70.0, 100.0]
    vdds = [3.0, 3.6]
    got = model.fit_core(temps, KNOWN.i_c(temps), KNOWN.r(temps), vdds,
                         [float(KNOWN.i_c(70.0, v)) for v in vdds], t_vdd=70.0)
    for t, v in ((27.0, 3.3), (125.0, 3.6), (-40.0, 3.0)):
        assert float(got.i_c(t, v)) == pytest.approx(float(KNOWN.i_c(t, v)), rel=1e-6)


def test_core_fit_refuses_supply_points_without_their_anchor():
    with pytest.raises(model.ModelError):
        model.fit_core(TEMPS, KNOWN.i_c(TEMPS), KNOWN.r(TEMPS), [3.0, 3.6],
                       [float(KNOWN.i_c(100.0, v)) for v in (3.0, 3.6)], t_vdd=100.0)


def test_core_fit_sees_a_flipped_exponent():
    bad = model.Core(**{**KNOWN.__dict__, "m": -KNOWN.m})
    got = model.fit_core(TEMPS, bad.i_c(TEMPS), bad.r(TEMPS))
    assert got.m == pytest.approx(-1.67, rel=1e-6)
    assert float(got.i_c(125.0)) < float(got.i_c(27.0))


def test_mirror_fit_recovers_known_parameters():
    mir = model.Mirror(a0=0.9991, a1=-65.0, lambda_out=1.0e-6)
    irefs = np.arange(10e-6, 41e-6, 5e-6)
    vouts = np.arange(1.6, 3.01, 0.1)
    got = model.fit_mirror(irefs, mir.i_out(irefs), vouts, mir.i_out(20e-6, vouts))
    assert got.a0 == pytest.approx(0.9991, rel=1e-9)
    assert got.a1 == pytest.approx(-65.0, rel=1e-6)
    assert got.lambda_out == pytest.approx(1.0e-6, rel=1e-6)


def test_gmid_of_known_diodes():
    v = np.linspace(0.5, 0.8, 31)
    n_ut = 1.4 * 0.02585
    i = 1e-9 * np.exp(v / n_ut)                         # weak inversion: gm/Id = 1/(n Ut)
    assert model.gmid_from_sweep(i, v, float(i[15])) == pytest.approx(1 / n_ut, rel=1e-3)
    vov = np.linspace(0.2, 0.6, 41)
    isq = 100e-6 * vov ** 2                             # square law: gm/Id = 2/Vov
    assert model.gmid_from_sweep(isq, vov + 1.0, 100e-6 * 0.4 ** 2) == pytest.approx(
        2 / 0.4, rel=2e-3)


# --- mismatch: the square law's answers -----------------------------------------------------------

def test_core_mismatch_square_law():
    i, vov = 10e-6, 0.4
    cm = model.CoreMismatch(i1=i, r=vov / (2 * i), gm1=2 * i / vov, gm2=4 * i / vov, gmb2=0.0,
                            gmid_p=5.0, avt_n=8e-3, avt_p=12e-3, a_r=0.02, area_m1=800,
                            area_m2=3200, area_p=10, n_p=44, area_r=300)
    t = cm.terms()
    v_r = vov / 2
    assert t["M1-M2 Vth"] == pytest.approx(2 * 8e-3 * math.sqrt(1 / 800 + 1 / 3200) / v_r)
    assert t["PMOS mirror"] == pytest.approx(3 * 5.0 * 12e-3 * math.sqrt(2 / 440))
    assert t["R"] == pytest.approx(2 * 0.02 / math.sqrt(300))
    assert cm.sigma() == pytest.approx(math.sqrt(sum(x ** 2 for x in t.values())))
    # M2's body effect adds to R's feedback: every term falls
    body = model.CoreMismatch(**{**cm.__dict__, "gmb2": 0.3 * cm.gm2})
    assert all(body.terms()[k] < t[k] for k in t)


def test_output_match_known_answer():
    assert model.output_match_sigma(4.5, 8.2e-3, 336) == pytest.approx(
        math.sqrt(2) * 4.5 * 8.2e-3 / math.sqrt(336))


# --- the error and its worst, in both orders ------------------------------------------------------

@pytest.mark.parametrize("circuit", [[20.0e-6, 20.2e-6], [20.2e-6, 20.0e-6]])
def test_error_picks_the_worst_output_in_both_orders(circuit):
    # model 20.1: +0.5 % against 20.0, -0.495 % against 20.2
    assert model.error_pct(20.1e-6, circuit) == pytest.approx(0.5)


def test_error_sign_and_size():
    assert model.error_pct(19.9e-6, [20.0e-6] * 4) == pytest.approx(-0.5)
    assert model.error_pct(40.0e-6, [20.0e-6] * 4) == pytest.approx(100.0)


# --- missing or garbled inputs fail ---------------------------------------------------------------

@pytest.mark.parametrize("temps, ic, r", [
    (TEMPS[:2], [1e-5, 1e-5], [1e4, 1e4]),                     # too few temperatures
    (TEMPS, [1e-5, 1e-5, float("nan"), 1e-5, 1e-5], [1e4] * 5),  # garbled current
    (TEMPS, [1e-5, 0.0, 1e-5, 1e-5, 1e-5], [1e4] * 5),          # a dead core
    ([-40.0, -10.0, -10.0, 125.0], [1e-5] * 4, [1e4] * 4),       # a temperature twice
    (TEMPS, [1e-5] * 4, [1e4] * 5),                              # one current missing
])
def test_core_fit_refuses_bad_data(temps, ic, r):
    with pytest.raises(model.ModelError):
        model.fit_core(temps, ic, r)


def test_mirror_fit_and_error_refuse_bad_data():
    with pytest.raises(model.ModelError):
        model.fit_mirror([10e-6, 15e-6], [10e-6, 15e-6], [1.6, 3.0], [20e-6, 20e-6])  # no 20 uA
    with pytest.raises(model.ModelError):
        model.fit_mirror([10e-6, 30e-6], [10e-6, 0.0], [1.6, 3.0], [20e-6, 20e-6])    # dead
    with pytest.raises(model.ModelError):
        model.error_pct(20e-6, [20e-6, 0.0])
    with pytest.raises(model.ModelError):
        model.error_pct(20e-6, [])
    with pytest.raises(model.ModelError):
        model.gmid_from_sweep([1e-6, 2e-6, 3e-6], [0.7, 0.6, 0.5], 2e-6)   # falling voltage


def test_bench_reads_the_output_sweeps_and_refuses_missing_or_garbled(tmp_path):
    b = bench_module()
    head = " i-sweep i(vmr) v(iref) i(vm1) i(vm2) i(vm3) i(vm4)\n"
    rows = "".join(f" {x:e} {x:e} {0.9 + x * 1e3:e} {x:e} {x:e} {x:e} {1.002 * x:e}\n"
                   for x in (10e-6, 20e-6, 30e-6))
    (tmp_path / "model_iref.dat").write_text(head + rows)
    vrows = "".join(f" {v:e} 2e-05 {2e-5 + v * 1e-15:e} 2e-05 2e-05 2e-05\n" for v in (1.6, 2.0))
    (tmp_path / "model_vout.dat").write_text(" v-sweep i(vmr) i(vm1) i(vm2) i(vm3) i(vm4)\n"
                                             + vrows)
    (ir, io), (vo, iv), v_iref = b.mirror_from(tmp_path)
    assert list(ir) == pytest.approx([10e-6, 20e-6, 30e-6])
    assert io[1] == pytest.approx(20e-6 * 1.0005)          # the mean of the four outputs
    assert list(vo) == pytest.approx([1.6, 2.0])
    assert v_iref[2] == pytest.approx(0.93)
    (tmp_path / "model_vout.dat").unlink()
    with pytest.raises(measure.MeasureError):
        b.mirror_from(tmp_path)
    (tmp_path / "model_vout.dat").write_text(" v-sweep i(vmr) i(vm1)\n 1.6 2e-05 x\n")
    with pytest.raises(measure.MeasureError):
        b.mirror_from(tmp_path)


def test_bench_reads_f_as_the_netlist_writes_it():
    assert bench_module().dac_f() == trim.F == model.F == 60


# --- the records made from the model outside CI (benches/model_records.py) ------------------------

def records_module():
    spec = importlib.util.spec_from_file_location("model_records",
                                                  ROOT / "benches" / "model_records.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_records_load_a_fit_and_refuse_missing_or_garbled(tmp_path):
    r = records_module()
    with pytest.raises(r.RecordsError):
        r.load(tmp_path)                                          # no model.json
    (tmp_path / "model.json").write_text("{not json")
    with pytest.raises(r.RecordsError):
        r.load(tmp_path)
    good = {"corner": "tt", "temp": 27.0, "vdd": 3.3, "code": 30, "err_pct": 0.0,
            "core": dict(KNOWN.__dict__), "mirror": {"a0": 1.0, "a1": 0.0, "lambda_out": 0.0}}
    (tmp_path / "model.json").write_text(__import__("json").dumps(good))
    with pytest.raises(r.RecordsError):
        r.load(tmp_path)                                          # no header.spice, cells.spice
    (tmp_path / "header.spice").write_text("* h\n")
    (tmp_path / "cells.spice").write_text("* c\n")
    mdl, d = r.load(tmp_path)
    assert float(mdl.i_out(27.0, 3.3, 32)) == pytest.approx(float(KNOWN.i_c(27.0)) / 44 * 92)
    assert r.check_codes(d) == [16, 30, 32, 48]
    del good["mirror"]["a1"]
    (tmp_path / "model.json").write_text(__import__("json").dumps(good))
    with pytest.raises(r.RecordsError):
        r.load(tmp_path)
