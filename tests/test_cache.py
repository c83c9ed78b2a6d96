import multiprocessing
import sqlite3
import stat
import sys

import pytest

from conftest import unprivileged
from erleak.sim import cache
from erleak.errors import CacheError

BASE = {"deck_text": "X1 a b c nand3\n", "corner": ("tt", 25, 1.8), "state": "000",
        "options": "abstol=1e-15 gmin=1e-18 reltol=1e-06", "models": "digest-a", "ngspice": "45"}
RAW = {"vhd_nand3_1_vpwr#branch": -3.1e-14, "hd_nand3_1_y": 1.8}
ROW = ("sky130_fd_sc_hd", "nand3_1", "hd_nand3_1", "state 000", "tt_025C_1v80")


def key(**changes):
    return cache.key(**(BASE | changes))


def store_row(store, row_key=None, ngspice="45"):
    store.put(row_key or key(), *ROW, ngspice, "newton", RAW)


@pytest.mark.parametrize("change", [
    {"options": "abstol=1e-15 gmin=1e-12 reltol=1e-06"},
    {"corner": ("ss", 25, 1.8)},
    {"corner": ("tt", 125, 1.8)},
    {"corner": ("tt", 25, 1.44)},
    {"deck_text": "X1 a b c nand3 w=2\n"},
    {"models": "digest-b"},
    {"state": "001"},
    {"ngspice": "44-nokit"},
])
def test_any_change_misses(change):
    assert key(**change) != key()


def test_hit_returns_the_same_currents(tmp_path):
    store = cache.Cache(tmp_path / "c.sqlite")
    store_row(store)
    assert store.get(key(), "45")["raw"] == RAW
    assert store.get(key(models="digest-b"), "45") is None


def test_row_of_another_ngspice_is_a_miss(tmp_path):
    store = cache.Cache(tmp_path / "c.sqlite")
    made_up = key(ngspice="44-nokit")
    store_row(store, made_up, ngspice="44-nokit")
    assert store.get(key(), "45") is None

    # A row whose key is current but whose stored version is not is a miss too
    store_row(store, key(), ngspice="44-nokit")
    assert store.get(key(), "45") is None
    assert store.get(key(), "44-nokit")["raw"] == RAW


def test_corrupt_row_names_cell_state_and_corner(tmp_path):
    store = cache.Cache(tmp_path / "c.sqlite")
    store_row(store)
    with sqlite3.connect(tmp_path / "c.sqlite") as db:
        db.execute("UPDATE states SET raw = ?", ('{"vhd_nand3_1_vpwr#branch": -3.1e-1',))
    with pytest.raises(CacheError, match=r"sky130_fd_sc_hd__nand3_1 state 000 at tt_025C_1v80 is corrupt"):
        store.get(key(), "45")


def test_file_that_is_no_database_is_an_error(tmp_path):
    path = tmp_path / "c.sqlite"
    path.write_bytes(b"this is not sqlite" * 100)
    with pytest.raises(CacheError, match="not a usable cache.*erleak clean"):
        cache.Cache(path)


OPEN = "import sys\nfrom erleak.sim import cache\ntry:\n    cache.Cache(sys.argv[1])\nexcept Exception as error:\n    sys.exit(str(error))"


@pytest.mark.parametrize("existing", [False, True])
def test_read_only_folder_is_not_called_unusable(existing, tmp_path):
    folder = tmp_path / "cache"
    folder.mkdir()
    if existing:
        cache.Cache(folder / "c.sqlite").close()
    folder.chmod(stat.S_IRUSR | stat.S_IXUSR)
    try:
        done = unprivileged(sys.executable, "-c", OPEN, folder / "c.sqlite")
    finally:
        folder.chmod(stat.S_IRWXU)
    assert done.returncode == 1, done.stderr
    assert "read-only" in done.stderr and "erleak clean" not in done.stderr, done.stderr


def test_locked_cache_is_not_called_unusable(tmp_path, monkeypatch):
    monkeypatch.setattr(cache, "BUSY_TIMEOUT", 0.1)
    path = tmp_path / "c.sqlite"
    holder = sqlite3.connect(path)
    holder.execute("CREATE TABLE other (x)")
    holder.commit()
    holder.execute("BEGIN EXCLUSIVE")
    try:
        with pytest.raises(CacheError) as raised:
            cache.Cache(path)
    finally:
        holder.rollback()
        holder.close()
    assert "locked by another process" in str(raised.value) and "erleak clean" not in str(raised.value)


def _open_fresh(path, barrier, answers):
    barrier.wait()
    try:
        cache.Cache(path).close()
        answers.put("ok")
    except Exception as error:
        answers.put(f"{type(error).__name__}: {error}")


@pytest.mark.parametrize("attempt", range(20))
def test_fresh_cache_opened_by_eight_processes_at_once(attempt, tmp_path):
    context = multiprocessing.get_context("spawn")
    barrier, answers = context.Barrier(8), context.Queue()
    workers = [context.Process(target=_open_fresh, args=(tmp_path / "c.sqlite", barrier, answers)) for _ in range(8)]
    for worker in workers:
        worker.start()
    found = [answers.get() for _ in workers]
    for worker in workers:
        worker.join()
    assert found == ["ok"] * 8


def test_model_digest_follows_included_files(tmp_path):
    (tmp_path / "models.lib").write_text(".lib tt\n.include tt/fet.spice\n.endl tt\n.lib ss\n.include ss/fet.spice\n.endl ss\n")
    for corner in ("tt", "ss"):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "fet.spice").write_text(f".param vth0_{corner}=0.4\n")
    first = cache.model_digest(str(tmp_path / "models.lib"), "tt")
    assert first != cache.model_digest(str(tmp_path / "models.lib"), "ss")
    (tmp_path / "tt" / "fet.spice").write_text(".param vth0_tt=0.41\n")
    cache.model_digest.cache_clear()
    assert cache.model_digest(str(tmp_path / "models.lib"), "tt") != first


def test_unreadable_model_file_is_an_error(tmp_path):
    (tmp_path / "models.lib").write_text(".lib tt\n.include missing.spice\n.endl tt\n")
    with pytest.raises(CacheError, match="missing.spice"):
        cache.model_digest(str(tmp_path / "models.lib"), "tt")
