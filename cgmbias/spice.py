"""One interactive ngspice session, driven through its pipe mode (`ngspice -p`).

A command bench keeps one session for all its analyses, so a mismatch sample drawn when the deck
is read holds across `alterparam` and `reset` (the trim search). Every command's output is
read up to a marker; a line that ngspice marks as an error raises SpiceError.
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

_MARK = "__cgmbias_done__"
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"no such vector|is not available|singular matrix|could not find|"
                    r"unknown (parameter|subckt|model)|undefined", re.IGNORECASE)


class SpiceError(RuntimeError):
    """ngspice reported an error, or ended."""


def env_paths():
    """The sign-off's header, netlist and run folder, which a command bench must be given."""
    out = []
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        val = os.environ.get(key)
        if not val:
            raise SpiceError(f"{key} is not set: run this bench through signoff")
        out.append(Path(val))
    for p in out[:2]:
        if not p.is_file():
            raise SpiceError(f"{p}: missing")
    return out


class Session:
    """ngspice in pipe mode on one deck, in a run folder of its own."""

    def __init__(self, deck_text: str, folder, name: str = "bench"):
        self.folder = Path(folder).resolve()     # ngspice runs in it: the deck's path is absolute
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.deck = self.folder / f"{name}.sp"
        self.deck.write_text(deck_text)
        self.log = open(self.folder / f"{name}.log", "w")
        self.proc = subprocess.Popen(["ngspice", "-p", str(self.deck)], cwd=self.folder,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.cmd("echo loaded")

    def cmd(self, line: str) -> list:
        """Run one command; returns its output lines, raises SpiceError on an error line."""
        if self.proc.poll() is not None:
            raise SpiceError(f"ngspice ended (exit {self.proc.returncode}) before: {line}")
        self.log.write(f">>> {line}\n")
        self.proc.stdin.write(f"{line}\necho {_MARK}\n")
        self.proc.stdin.flush()
        out = []
        for raw in self.proc.stdout:
            text = raw.rstrip("\n")
            self.log.write(text + "\n")
            if text.strip() == _MARK:
                break
            out.append(text)
        else:
            raise SpiceError(f"ngspice ended during: {line}")
        bad = [t for t in out if ERROR_LINE.search(t)]
        if bad:
            raise SpiceError(f"{line}: {bad[0].strip()}")
        self.log.flush()
        return out

    def close(self):
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.close()
            except BrokenPipeError:
                pass
            try:
                self.proc.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.proc.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
