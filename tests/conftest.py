import os
import subprocess

import pytest

from erleak import runner

LIBRARIES = ["sky130_fd_sc_hd", "sky130_fd_sc_hdll"]
CELLS = ["nand3_1", "nor3_2", "a21oi_1", "mux2i_1", "einvp_1", "inv_8"]
MAPPED = CELLS + ["buf_1", "nand2_1"]


@pytest.fixture(scope="session")
def hot(tmp_path_factory):
    """The eight hd cells measured once at tt_125C_1v80, where the stack states lie at 1 to 100 pA."""
    build = tmp_path_factory.mktemp("hot")
    assert runner.characterize(["sky130_fd_sc_hd"], MAPPED, ["tt_125C_1v80"], build) == {}
    return build


@pytest.fixture(scope="session")
def characterized(tmp_path_factory):
    """The eight cells of both libraries measured once at tt_025C_1v80, into a build folder of the tests, in
    the same session decks as make lib's."""
    build = tmp_path_factory.mktemp("build")
    failures = runner.characterize(LIBRARIES, MAPPED, ["tt_025C_1v80"], build)
    assert failures == {}
    return build


def unprivileged(*command):
    """A command run without root's power to write anywhere, so that a read-only folder stays read-only."""
    command = list(map(str, command))
    if os.geteuid() == 0:
        command = ["setpriv", "--bounding-set=-dac_override,-dac_read_search", *command]
    return subprocess.run(command, capture_output=True, text=True)
