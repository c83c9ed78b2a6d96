import sqlite3

import pytest

from erleak import cache
from erleak.errors import CacheError

BASE = {"deck_text": "X1 a b c nand3\n", "corner": ("tt", 25, 1.8), "state": "000",
        "options": "abstol=1e-15 gmin=1e-18 reltol=1e-06", "models": "digest-a"}
RAW = {"vhd_nand3_1_vpwr#branch": -3.1e-14, "hd_nand3_1_y": 1.8}


def key(**changes):
    return cache.key(**(BASE | changes))


@pytest.mark.parametrize("change", [
    {"options": "abstol=1e-15 gmin=1e-12 reltol=1e-06"},
    {"corner": ("ss", 25, 1.8)},
    {"corner": ("tt", 125, 1.8)},
    {"corner": ("tt", 25, 1.44)},
    {"deck_text": "X1 a b c nand3 w=2\n"},
    {"models": "digest-b"},
    {"state": "001"},
])
def test_any_change_misses(change):
    assert key(**change) != key()


def test_hit_returns_the_same_currents(tmp_path):
    store = cache.Cache(tmp_path / "c.sqlite")
    store.put(key(), "sky130_fd_sc_hd", "nand3_1", "hd_nand3_1", "000", "tt_025C_1v80", "45", "newton", RAW)
    assert store.get(key())["raw"] == RAW
    assert store.get(key(models="digest-b")) is None


def test_corrupt_row_is_an_error(tmp_path):
    store = cache.Cache(tmp_path / "c.sqlite")
    store.put(key(), "sky130_fd_sc_hd", "nand3_1", "hd_nand3_1", "000", "tt_025C_1v80", "45", "newton", RAW)
    with sqlite3.connect(tmp_path / "c.sqlite") as db:
        db.execute("UPDATE states SET raw = ?", ('{"vhd_nand3_1_vpwr#branch": -3.1e-1',))
    with pytest.raises(CacheError, match="corrupt"):
        store.get(key())


def test_file_that_is_no_database_is_an_error(tmp_path):
    path = tmp_path / "c.sqlite"
    path.write_bytes(b"this is not sqlite" * 100)
    with pytest.raises(CacheError, match="erleak clean"):
        cache.Cache(path)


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
