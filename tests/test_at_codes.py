"""benches/at_codes.py picks its own codes: a code set with --at (SIGNOFF_CODE) is refused, not
ignored."""
import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def at_codes():
    spec = importlib.util.spec_from_file_location("at_codes", ROOT / "benches" / "at_codes.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_a_code_from_at_is_refused(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CODE", "7")
    assert at_codes().main(["rout"]) == 1
    assert "takes no --at code" in capsys.readouterr().err


def test_unknown_deck_is_refused():
    assert at_codes().main(["nonsense"]) == 2
