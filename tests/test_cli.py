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
