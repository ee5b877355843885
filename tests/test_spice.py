"""Tests of the ngspice session (cgmbias/spice.py) on a resistor divider with a known answer."""
import shutil

import pytest

from cgmbias import measure as m
from cgmbias.spice import Session, SpiceError, env_paths

DIVIDER = """* divider
V1 a 0 DC 3.0
R1 a b 2k
R2 b 0 {rb}
.param rb=1k
.end
"""



def test_ngspice_is_installed():
    assert shutil.which("ngspice"), "ngspice is needed by the benches and these tests"


def test_session_known_answer_and_alterparam(tmp_path):
    with Session(DIVIDER, tmp_path, "div") as s:
        s.cmd("op")
        out = " ".join(s.cmd("print v(b)"))
        assert "1.000000" in out                           # 3 V * 1k / 3k
        s.cmd("alterparam rb=2k")
        s.cmd("reset")
        s.cmd("op")
        s.cmd("set wr_singlescale")
        s.cmd("set wr_vecnames")
        s.cmd("wrdata div.dat v(b)")
        d = m.read_wrdata(tmp_path / "div.dat")
        assert d["v(b)"][-1] == pytest.approx(1.5)         # not 1.0: the parameter moved it
    assert (tmp_path / "div.log").is_file()


def test_session_in_a_relative_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with Session(DIVIDER, "runs/div", "div") as s:
        s.cmd("op")
        assert "1.000000" in " ".join(s.cmd("print v(b)"))


def test_session_error_raises(tmp_path):
    with Session(DIVIDER, tmp_path, "div") as s:
        s.cmd("op")
        with pytest.raises(SpiceError):
            s.cmd("print v(nonexistent_node)")


def test_env_paths_need_signoff(monkeypatch):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(k, raising=False)
    with pytest.raises(SpiceError, match="SIGNOFF_HEADER"):
        env_paths()
