"""Simulations that tests run apart from the one under test: sessions in processes of their own, and batch decks."""

import dataclasses
import os
import re
import string
import subprocess
import tempfile
from pathlib import Path

from erleak.sim import deck
from erleak import kit
from erleak.measure import states
from erleak.errors import RejectedState, SessionError
from erleak.sim.options import set_commands
from erleak.sim.session import Session

CASES = Path(__file__).parent / "cases"
FAILED = re.compile(r"\berror\b|aborted|no convergence|singular matrix|timestep too small", re.I)


def measure(libraries_cells, process, temp, vdd, wanted, options=None, commands=(), temp_after_load=None):
    """wanted holds (bench uid, state); each answer is a results row or the rejection's text."""
    session = Session(Path(tempfile.mkdtemp(prefix="erleak-test-")), set_commands(options))
    benches = [bench for library, cells in libraries_cells for bench in deck.benches(library, cells)]
    session.load(deck.session_deck(benches, process, temp, options))
    for command in commands:
        session.command(command)
    if temp_after_load is not None:
        session.command(f"option temp={temp_after_load:g}")
    by_uid = {bench.uid: bench for bench in benches}
    answers = []
    for uid, state in wanted:
        bench = by_uid[uid]
        try:
            raw, convergence = states.measure(session, bench, state, vdd, f"{process}@{temp_after_load or temp}")
            answers.append(states.evaluate(bench, state, f"{process}@{temp_after_load or temp}", raw, convergence))
        except RejectedState as error:
            answers.append(str(error))
    os.chdir("/")
    return answers


def load_error(library, cells, garbled, old, new):
    """The error of loading a session deck in which one cell's netlist has old replaced by new."""
    session = Session(Path(tempfile.mkdtemp(prefix="erleak-test-")))
    benches = deck.benches(library, cells)
    benches = [dataclasses.replace(bench, sub=dataclasses.replace(bench.sub, text=bench.sub.text.replace(old, new, 1)))
               if bench.sub.cell == garbled else bench for bench in benches]
    try:
        session.load(deck.session_deck(benches, "tt", 25))
    except SessionError as error:
        return str(error)
    finally:
        os.chdir("/")
    return None


def batch(case, tmp_path, *names):
    """Values printed by a plain ngspice -b run of a deck in tests/cases, by name."""
    text = string.Template((CASES / case).read_text()).substitute(
        models=kit.model_library(), netlist=kit.netlist_path("sky130_fd_sc_hd"))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (tmp_path / case).write_text(text)
    done = subprocess.run(["ngspice", "-b", case], cwd=tmp_path, capture_output=True, text=True)
    output = done.stdout + done.stderr
    found = {name: re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", done.stdout, re.M) for name in names}
    assert done.returncode == 0 and all(found.values()) and not FAILED.search(output), output[-3000:]
    return {name: float(match[1]) for name, match in found.items()}
