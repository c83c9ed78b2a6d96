import os

from erleak import runner


def dies_at_ss(corner_name, library, cells, build, options, use_cache, number):
    if corner_name == "ss_n40C_1v44":
        os._exit(3)
    return {"session": f"{library} {corner_name}", "simulated": 1, "cached": 0, "rejected": []}


def test_a_worker_that_dies_stops_only_its_own_session(tmp_path):
    corners = ["tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95"]
    failures = runner.characterize(["sky130_fd_sc_hd"], ["inv_8"], corners, tmp_path, worker=dies_at_ss, jobs=3)
    assert failures == ["hd ss_n40C_1v44: the ngspice worker died; the states it finished are kept in the cache"]


def test_sessions_by_corner_and_library():
    assert runner.plan(["sky130_fd_sc_hd", "sky130_fd_sc_hdll"], ["tt_025C_1v80", "tt_125C_1v80"]) == [
        ("tt_025C_1v80", "sky130_fd_sc_hd"), ("tt_025C_1v80", "sky130_fd_sc_hdll"),
        ("tt_125C_1v80", "sky130_fd_sc_hd"), ("tt_125C_1v80", "sky130_fd_sc_hdll")]
