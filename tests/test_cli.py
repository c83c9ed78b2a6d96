import stat
import sys

from conftest import unprivileged
from erleak import cache, cli, runner


def test_clean_removes_the_cache(tmp_path, capsys):
    cache.Cache(runner.cache_path(tmp_path)).close()
    assert cli.main(["clean", "--build", str(tmp_path)]) == 0
    assert not (tmp_path / "cache").exists()
    assert "removed" in capsys.readouterr().out


def test_clean_with_no_cache_says_so(tmp_path, capsys):
    assert cli.main(["clean", "--build", str(tmp_path)]) == 0
    assert "nothing to remove" in capsys.readouterr().out


def test_clean_that_removes_nothing_fails_and_says_what(tmp_path):
    folder = tmp_path / "cache"
    cache.Cache(folder / "erleak.sqlite").close()
    folder.chmod(stat.S_IRUSR | stat.S_IXUSR)
    try:
        done = unprivileged(sys.executable, "-m", "erleak.cli", "clean", "--build", tmp_path)
    finally:
        folder.chmod(stat.S_IRWXU)
    assert done.returncode == 1, done.stdout + done.stderr
    assert "could not be removed" in done.stderr and "erleak.sqlite" in done.stderr
    assert "removed" not in done.stdout
    assert (folder / "erleak.sqlite").exists()


def test_make_lib_summary_names_what_was_written_and_left_out(tmp_path):
    from erleak import reference

    written = reference.Gate("sky130_fd_sc_hd", "ss_n40C_1v44", "pass", 0.44, None, {}, "median error 44.0% is within 50%",
                             38, {"buf_1": 2.786})
    missed = reference.Gate("sky130_fd_sc_hd", "tt_025C_1v80", "miss", 0.524, None, {}, "median error 52.4% is above 50%")
    text = cli.summary([("sky130_fd_sc_hd", "ss_n40C_1v44", True, written),
                        ("sky130_fd_sc_hd", "tt_025C_1v80", False, missed)], tmp_path)
    assert text.splitlines() == [
        "erleak liberty: 1 of 2 library corners written",
        f"  written   sky130_fd_sc_hd ss_n40C_1v44: {tmp_path}/lib/erleak_sky130_fd_sc_hd__ss_n40C_1v44.lib "
        "(median error 44.0% is within 50%)",
        "    without buf_1 (its own median 278.6%); listed in signoff/pending",
        "  left out  sky130_fd_sc_hd tt_025C_1v80: median error 52.4% is above 50%; listed in signoff/pending"]
