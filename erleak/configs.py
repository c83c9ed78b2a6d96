"""The written corners against the sign-off configurations and the pending list."""

import tomllib
from pathlib import Path

from . import liberty
from .errors import KitError

CONFIGS = {"sky130_fd_sc_hd": "signoff/erleak_hd.toml", "sky130_fd_sc_hdll": "signoff/erleak_hdll.toml"}
PENDING = "signoff/pending"


def listed_libs(path):
    """{corner name: [lib paths]} of a configuration."""
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"{path} cannot be read: {error}") from None
    return {corner["name"]: corner.get("lib", []) for corner in config.get("corner", [])}


def pending_rows(path):
    rows = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows[key] = reason.strip()
    return rows


def problems(decisions, root=Path(".")):
    """decisions: (library, corner, written, gate) of every corner run; the disagreements with the lists."""
    found = []
    rows = pending_rows(root / PENDING)
    for library, corner, written, gate in decisions:
        config = CONFIGS[library]
        name = Path(config).stem
        libs = listed_libs(root / config).get(corner)
        lib = f"build/lib/{liberty.library_name(library, corner)}.lib"
        row = rows.get(f"{name}:liberty:{corner}/present")
        if libs is None:
            found.append(f"{config} has no corner {corner}")
        elif written and libs != [lib]:
            found.append(f"{corner} of {library} is written, but {config} lists {libs or 'no lib'} for it")
        elif written and row is not None:
            found.append(f"{corner} of {library} is written, but {PENDING} still holds {name}:liberty:{corner}/present")
        elif not written and libs:
            found.append(f"{corner} of {library} is left out ({gate.reason}), but {config} lists {libs}")
        elif not written and row is None:
            found.append(f"{corner} of {library} is left out ({gate.reason}), but {PENDING} has no row "
                         f"{name}:liberty:{corner}/present")
        elif not written and gate.median is not None and f"{gate.median:.1%}" not in row:
            found.append(f"the row {name}:liberty:{corner}/present must give the measured median {gate.median:.1%}")
    return found
