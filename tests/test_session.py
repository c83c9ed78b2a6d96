import concurrent.futures
import functools
import multiprocessing
import os
import re
import shutil

import pytest

from conftest import LIBRARIES, MAPPED
from erleak.sim import cache, deck, options, runner
from erleak import kit
from erleak.check import regress
from erleak.errors import ErleakError, SessionError
from erleak.measure import tables
from sessions import batch, load_error, measure

HD = "sky130_fd_sc_hd"
HOT = "tt_125C_1v80"

RUNS = {
    "abstol": ([(HD, ["nand3_1", "einvp_1"])], "tt", 25, 1.8, [("hd_nand3_1", "000")], {"abstol": 1e-18}),
    "forced": ([(HD, ["einvp_1"])], "tt", 25, 1.8, [("hd_einvp_1", "00")], {"abstol": 1e-18, "itl1": 100},
               ["optran 1 0 0 100n 10u 0"]),
    "shared": ([(HD, ["nand3_1", "einvp_1"])], "tt", 25, 1.8,
               [("hd_einvp_1", "00"), ("hd_einvp_1", "10"), ("hd_nand3_1", "000")]),
    "alone": ([(HD, ["nand3_1"])], "tt", 25, 1.8, [("hd_nand3_1", "000")]),
    "warmed": ([(HD, ["nand3_1"])], "tt", 25, 1.8, [("hd_nand3_1", "011")], None, (), 125),
    "fresh": ([(HD, ["nand3_1"])], "tt", 125, 1.8, [("hd_nand3_1", "011")]),
}


@pytest.fixture(scope="module")
def runs():
    """Every session of this module at once, each in a process of its own."""
    context = multiprocessing.get_context("spawn")
    pools = {name: concurrent.futures.ProcessPoolExecutor(max_workers=1, mp_context=context) for name in RUNS}
    futures = {name: pools[name].submit(measure, *arguments) for name, arguments in RUNS.items()}
    pools["garbled"] = concurrent.futures.ProcessPoolExecutor(max_workers=1, mp_context=context)
    futures["garbled"] = pools["garbled"].submit(load_error, HD, ["nand3_1", "inv_8"], "nand3_1", "l=150000u", "l=15O000u")
    answers = {name: future.result() for name, future in futures.items()}
    for pool in pools.values():
        pool.shutdown()
    return answers


@pytest.mark.slow
def test_every_state_converges_without_fallback(characterized):
    for library in LIBRARIES:
        table = tables.results(library, MAPPED, kit.corner("tt_025C_1v80"), characterized)
        counts = [("nand3_1", 8), ("nor3_2", 8), ("a21oi_1", 8), ("mux2i_1", 8), ("einvp_1", 4), ("inv_8", 2),
                  ("buf_1", 2), ("nand2_1", 4)]
        expected = {f"{kit.SHORT[library]}_{cell}": count for cell, count in counts + [("einvp_1_held", 4)]}
        if library == HD:
            expected |= {f"hd_{cell}_cdl": count for cell, count in counts}
        assert table.groupby("bench").size().to_dict() == expected
        assert set(table.convergence) <= {"newton", "stepping"}


@pytest.mark.slow
@pytest.mark.parametrize("library", LIBRARIES)
def test_float_state_settles_between_the_rails_and_differs_from_held_z(library, characterized):
    table = tables.results(library, ["einvp_1"], kit.corner("tt_025C_1v80"), characterized)
    for row in table[table.klass == "float"].itertuples():
        assert 0.01 < row.v_out < 1.79
        for level in "01":
            held = table[(table.klass == "held") & (table.state == row.state + level)].p_total.item()
            assert abs(held / row.p_total - 1) > 0.001, (row.state, level, held, row.p_total)


@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason="ngspice 45 here converges hd nand3_1 state 000 at abstol 1e-18 by Newton "
                                       "(55.9 fW), so the fallback of design-review finding R1 does not occur")
def test_abstol_1e18_rejects_nand3_state_000(runs):
    assert isinstance(runs["abstol"][0], str)
    assert re.search(r"sky130_fd_sc_hd__nand3_1 state 000 at tt@25", runs["abstol"][0])


@pytest.mark.slow
def test_transient_op_fallback_names_cell_state_and_corner(runs):
    answer = runs["forced"][0]
    assert isinstance(answer, str), answer
    assert re.search(r"sky130_fd_sc_hd__einvp_1 state 00 at tt@25: .*transient operating point", answer)


@pytest.mark.slow
def test_deck_that_ngspice_refuses_names_the_cell_and_line(runs):
    # check_values stops such a line before any session; this is the message where one gets through
    assert runs["garbled"] is not None
    assert "sky130_fd_sc_hd__nand3_1, line 'X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=15O000u'" \
        in runs["garbled"]


@pytest.mark.slow
def test_float_cell_leaves_nand3_state_000_alone(runs):
    shared, alone = runs["shared"][-1], runs["alone"][0]
    assert runs["shared"][0]["klass"] == "float"
    assert shared["p_total"] == pytest.approx(alone["p_total"], rel=0.01)


@pytest.mark.slow
def test_temperature_changed_in_session_equals_a_fresh_deck(runs):
    assert runs["warmed"][0]["p_total"] == pytest.approx(runs["fresh"][0]["p_total"], rel=1e-3)


@pytest.mark.slow
@pytest.mark.parametrize("state", ["000", "111"])
def test_leakage_against_a_batch_run(state, characterized, tmp_path):
    table = tables.results(HD, ["nand3_1"], kit.corner("tt_025C_1v80"), characterized)
    measured = table[(table.bench == "hd_nand3_1") & (table.state == state)].p_total.item()
    assert measured == pytest.approx(batch(f"hd_nand3_1_state_{state}.sp", tmp_path, "p")["p"], rel=0.02)


# THE MODEL LIBRARY OF A REGRESSION'S --models

@pytest.fixture
def model_copy(tmp_path):
    """A copy of sky130's combined model library whose top file differs by one comment line.

    The corner files include the device models by a path relative to the kit, so libs.ref stands beside the
    copy as a link."""
    shipped = kit.pdk_root() / kit.SKY130.models
    root = tmp_path / "sky130A"
    folder = shutil.copytree(shipped.parent, root / "libs.tech" / shipped.parent.name)
    (root / "libs.ref").symlink_to(shipped.parents[2] / "libs.ref")
    library = folder / shipped.name
    library.write_text(library.read_text() + "* a copy for the tests\n")
    return library.resolve()


@pytest.mark.parametrize("library", LIBRARIES)
def test_the_model_override_reaches_the_sky130_deck_and_every_key(library, model_copy, monkeypatch):
    monkeypatch.delenv(kit.SKY130.override, raising=False)
    _, _, kept = runner.session_jobs(kit.corner(HOT), library, ["nand3_1"], None, "45", kinds=tables.KINDS)
    kept_digest = cache.kit_digest(kit.SKY130, "tt")

    monkeypatch.setenv(kit.SKY130.override, str(model_copy))
    benches, _, jobs = runner.session_jobs(kit.corner(HOT), library, ["nand3_1"], None, "45", kinds=tables.KINDS)
    digest = cache.model_digest(str(model_copy), "tt")
    assert f'.lib "{model_copy}" tt' in deck.session_deck(benches, "tt", 125).splitlines()
    assert cache.kit_digest(kit.SKY130, "tt") == digest != kept_digest
    expected = cache.jobs(benches, [kit.corner(HOT)], options.option_string(None, kit.SKY130), digest, "45", kinds=tables.KINDS)
    assert [job[-1] for job in jobs] == [job[-1] for job in expected]
    assert not {job[-1] for job in jobs} & {job[-1] for job in kept}


def model_probe(corner, library, cells, build, options, number, ngspice, queue, kinds):
    """A session that stops at once, naming the model library line of the deck it would load and the model
    digest of its keys."""
    benches, _, _ = runner.session_jobs(corner, library, cells, options, ngspice, kinds)
    text = deck.session_deck(benches, corner.process, corner.temp, options)
    line = next(line for line in text.splitlines() if line.startswith(".lib "))
    raise SessionError(f"deck {line}, models {cache.kit_digest(kit.library(library).kit, corner.process)}")


def test_regress_models_reaches_the_sky130_sessions(model_copy, monkeypatch, tmp_path):
    monkeypatch.delenv(kit.SKY130.override, raising=False)
    monkeypatch.setattr(runner, "characterize", functools.partial(runner.characterize, worker=model_probe))
    with pytest.raises(ErleakError, match="the regression run failed") as caught:
        regress.regress(tmp_path / "build", ("models", str(model_copy)), [HD], ["nand3_1"], [kit.corner(HOT)])
    digest = cache.model_digest(str(model_copy), "tt")
    assert f'hd {HOT} cells nand3_1: SessionError: deck .lib "{model_copy}" tt, models {digest}' in str(caught.value)
    assert kit.SKY130.override not in os.environ
