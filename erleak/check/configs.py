"""The written corners against the sign-off configurations and the pending list."""

import tomllib
from pathlib import Path

from .. import kit
from ..errors import KitError

CONFIGS = {"sky130_fd_sc_hd": "signoff/erleak_hd.toml", "sky130_fd_sc_hdll": "signoff/erleak_hdll.toml",
           "sg13g2_stdcell": "signoff/erleak_sg13g2.toml"}
PENDING = "signoff/pending"
NOT_BUILT = "not built in CI"


def _read(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"{path} cannot be read: {error}") from None


def listed_libs(path):
    """{corner name: [lib paths]} of a configuration."""
    return {corner["name"]: corner.get("lib", []) for corner in _read(path).get("corner", [])}


def listed_cells(path):
    return list(_read(path).get("library", {}).get("cells", []))


def cell_key(library, cell, corner):
    return f"{Path(CONFIGS[library]).stem}:liberty:{kit.library(library).cell_name(cell)}/{corner}/present"


def cell_problems(decisions, cells, root=Path(".")):
    """Cells left out of a written corner, by the kit gate or by the run, against their pending rows, and the
    configuration's cell list against the cells written; decisions as for problems, each gate with its
    left_out cells."""
    found = []
    rows = pending_rows(root / PENDING)
    written, listed_out = {}, {}
    for library, corner, is_written, gate, dropped, _ in decisions:
        if corner in not_built(library, root):
            continue
        left_out = gate.left_out if is_written else {}
        dropped = dropped if is_written else {}
        for cell in kit.cells_of(cells, library):
            key = cell_key(library, cell, corner)
            if cell in dropped:
                if key not in rows:
                    found.append(f"{cell} is left out of {library} at {corner} by the run ({dropped[cell]}), but "
                                 f"{PENDING} has no row {key}")
            elif cell in left_out and key not in rows:
                found.append(f"{cell} is left out of {library} at {corner} (median {left_out[cell]:.1%}), but "
                             f"{PENDING} has no row {key}")
            elif cell in left_out and f"{left_out[cell]:.1%}" not in rows[key]:
                found.append(f"the row {key} must give the measured median {left_out[cell]:.1%}")
            elif cell not in left_out and key in rows:
                found.append(f"{PENDING} holds {key}, but {cell} is " + ("written there" if is_written else
                                                                       "not left out of that corner by itself"))
        if is_written:
            written.setdefault(library, set()).update(kit.library(library).cell_name(cell)
                                                      for cell in kit.cells_of(cells, library)
                                                      if cell not in left_out and cell not in dropped)
            listed_out.setdefault(library, set()).update(kit.library(library).cell_name(cell)
                                                         for cell in kit.cells_of(cells, library)
                                                         if (cell in left_out or cell in dropped)
                                                         and cell_key(library, cell, corner) in rows)

    # A cell that a written corner leaves out stays listed, so that the sign-off judges it and finds its row
    for library, names in written.items():
        listed = set(listed_cells(root / CONFIGS[library]))
        if names - listed:
            found.append(f"{CONFIGS[library]} does not list the written cells {', '.join(sorted(names - listed))}")
        unlisted = listed_out[library] - listed
        if unlisted:
            found.append(f"{CONFIGS[library]} does not list {', '.join(sorted(unlisted))}, which it must judge to find "
                         f"their rows in {PENDING}")
        extra = listed - names - listed_out[library]
        if listed >= {kit.library(library).cell_name(cell) for cell in kit.cells_of(cells, library)} and extra:
            found.append(f"{CONFIGS[library]} lists {', '.join(sorted(extra))}, written at no corner")
    return found


def pending_rows(path):
    rows = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows[key] = reason.strip()
    return rows


def problems(decisions, root=Path(".")):
    """decisions: (library, corner, written, gate, cells left out by the run, cells finished) of every corner run;
    the disagreements with the lists."""
    found = []
    rows = pending_rows(root / PENDING)
    for library, corner, written, gate, *_ in decisions:
        config = CONFIGS[library]
        name = Path(config).stem
        libs = listed_libs(root / config).get(corner)
        lib = f"build/lib/{kit.library_name(library, corner)}.lib"
        row = rows.get(f"{name}:liberty:{corner}/present")
        if row is not None and row.startswith(NOT_BUILT) and not libs:
            continue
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


def not_built(library, root=Path(".")):
    """The corners of a library's configuration that CI does not build: listed without a lib, with a pending row
    whose reason starts with NOT_BUILT."""
    rows = pending_rows(root / PENDING)
    name = Path(CONFIGS[library]).stem
    return {corner for corner, libs in listed_libs(root / CONFIGS[library]).items()
            if not libs and rows.get(f"{name}:liberty:{corner}/present", "").startswith(NOT_BUILT)}


def uncovered(library, cells, corners, root=Path(".")):
    """(cells, corners) of the project and of a library's configuration that a run leaves out; the written
    corners are held against the sign-off lists only by a run that leaves out none. A corner that CI does not
    build need not be run."""
    listed = {corner: libs for corner, libs in listed_libs(root / CONFIGS[library]).items()
              if corner not in not_built(library, root)}
    found = kit.library(library)
    return ([cell for cell in kit.CELLS if found.kit_cell(cell) not in kit.cells_of(cells, found)],
            [corner for corner in listed if corner not in {item.name for item in corners}])
