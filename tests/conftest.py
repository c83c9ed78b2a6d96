import os
import re
import subprocess

import pytest

from erleak.sim import runner
from erleak.measure import tables
from erleak import kit

LIBRARIES = ["sky130_fd_sc_hd", "sky130_fd_sc_hdll"]
CELLS = ["nand3_1", "nor3_2", "a21oi_1", "mux2i_1", "einvp_1", "inv_8"]
MAPPED = CELLS + ["buf_1", "nand2_1"]


@pytest.fixture(scope="session")
def hot(tmp_path_factory):
    """The eight hd cells measured once at tt_125C_1v80, where the stack states lie at 1 to 100 pA."""
    build = tmp_path_factory.mktemp("hot")
    assert runner.characterize(["sky130_fd_sc_hd"], MAPPED, [kit.corner("tt_125C_1v80")], build, kinds=tables.KINDS) == {}
    return build


@pytest.fixture(scope="session")
def characterized(tmp_path_factory):
    """The eight cells of both libraries measured once at tt_025C_1v80, into a build folder of the tests, in
    the same session decks as make lib's."""
    build = tmp_path_factory.mktemp("build")
    failures = runner.characterize(LIBRARIES, MAPPED, [kit.corner("tt_025C_1v80")], build, kinds=tables.KINDS)
    assert failures == {}
    return build


def unprivileged(*command):
    """A command run without root's power to write anywhere, so that a read-only folder stays read-only."""
    command = list(map(str, command))
    if os.geteuid() == 0:
        command = ["setpriv", "--bounding-set=-dac_override,-dac_read_search", *command]
    return subprocess.run(command, capture_output=True, text=True)


def markdown_tables(text):
    """Every table of a markdown text as rows of cells, once every row is checked to have as many cells as its
    header and the second row to be the separator."""
    tables, rows = [], []
    for line in text.splitlines() + [""]:
        if line.startswith("|"):
            assert line.rstrip().endswith("|"), f"table row {line!r} is not closed"
            rows.append([cell.strip() for cell in line.rstrip()[1:-1].split("|")])
        elif rows:
            tables.append(rows)
            rows = []
    for table in tables:
        header = table[0]
        assert len(table) >= 2 and all(re.fullmatch(r":?-{3,}:?", cell) for cell in table[1]), table[:2]
        for row in table[1:]:
            assert len(row) == len(header), f"{len(row)} cells under a header of {len(header)}: {header} over {row}"
    return tables
