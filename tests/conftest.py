import concurrent.futures
import multiprocessing

import pytest

from erleak import runner

LIBRARIES = ["sky130_fd_sc_hd", "sky130_fd_sc_hdll"]
CELLS = ["nand3_1", "inv_8"]


def in_process(function, *args):
    """Run a function in a fresh process: libngspice holds one circuit per process."""
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(max_workers=1, mp_context=context) as pool:
        return pool.submit(function, *args).result()


@pytest.fixture(scope="session")
def characterized(tmp_path_factory):
    """The first slice measured once at tt_025C_1v80 into a build folder of the tests' own."""
    build = tmp_path_factory.mktemp("build")
    failures = runner.characterize(LIBRARIES, CELLS, ["tt_025C_1v80"], build)
    assert failures == []
    return build
