"""Session work that tests run in processes of their own."""

import os
import tempfile
from pathlib import Path

from erleak import deck, states
from erleak.errors import RejectedState
from erleak.session import Session


def measure(libraries_cells, process, temp, vdd, wanted, options=None, commands=(), temp_after_load=None):
    """wanted holds (bench uid, state); each answer is a results row or the rejection's text."""
    session = Session(Path(tempfile.mkdtemp(prefix="erleak-test-")))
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
