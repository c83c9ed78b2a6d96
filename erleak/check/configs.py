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
    return pending_rows_text(Path(path).read_text())


def pending_rows_text(text):
    """{key: reason} of every row of a pending list's text; comment lines start with #."""
    rows = {}
    for line in text.splitlines():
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


def unlisted(library, cells, root=Path(".")):
    """The cells of a run that a library's configuration does not list: a run of more cells than CI builds
    (CELLS=all of hd) is held against the whole-library configuration that make pending writes from it."""
    listed = set(listed_cells(root / CONFIGS[library]))
    found = kit.library(library)
    return [cell for cell in kit.cells_of(cells, found) if found.cell_name(cell) not in listed]


def uncovered(library, cells, corners, root=Path(".")):
    """(cells, corners) of the project and of a library's configuration that a run leaves out; the written
    corners are held against the sign-off lists only by a run that leaves out none. A corner that CI does not
    build need not be run."""
    listed = {corner: libs for corner, libs in listed_libs(root / CONFIGS[library]).items()
              if corner not in not_built(library, root)}
    found = kit.library(library)
    return ([cell for cell in kit.CELLS if found.kit_cell(cell) not in kit.cells_of(cells, found)],
            [corner for corner in listed if corner not in {item.name for item in corners}])


# THE WHOLE-LIBRARY CONFIGURATIONS AND THEIR GENERATED ROWS

# The sign-off configurations of the whole hd and hdll libraries, which make pending writes from a run of every
# cell and make signoff-all runs outside CI; each includes the locked limits of its library's CI configuration
WHOLE = {"sky130_fd_sc_hd": "signoff/erleak_hd_all.toml", "sky130_fd_sc_hdll": "signoff/erleak_hdll_all.toml"}
BEGIN = "# GENERATED FOR {name} by {command}; rewritten by each run of it, do not edit"
STEP_NS = 6     # ns a logic vector of the sign-off is held, its own default for a library without timing
END = "# END OF GENERATED ROWS FOR {name}"


def whole_rows(name, decisions):
    """(key, reason) of every pending row of a whole-library configuration: a corner that the six cells' gate
    leaves out, and at a written corner each cell that its own median or the run leaves out."""
    rows = []
    for library, corner, is_written, gate, dropped, _ in decisions:
        found = kit.library(library)
        if not is_written:
            rows.append((f"{name}:liberty:{corner}/present", f"kit gate missed: {gate.reason}"))
            continue
        for cell, median in gate.left_out.items():
            rows.append((f"{name}:liberty:{found.cell_name(cell)}/{corner}/present", f"kit gate missed: median {median:.1%}"))
        for cell, reason in dropped.items():
            first = " ".join(str(reason).split()).replace(str(kit.pdk_root()), "$PDK_ROOT")
            rows.append((f"{name}:liberty:{found.cell_name(cell)}/{corner}/present",
                         f"left out by the run: {first[:300]}" + ("..." if len(first) > 300 else "")))
    return rows


def whole_config(library, decisions, corners, command, root=Path(".")):
    """The text of a library's whole-library configuration: every corner of the run, with its lib where it is
    written, and every cell asked for, written or left out; corners holds the Corner of each decision's corner."""
    found = kit.library(library)
    include = CONFIGS[library].replace(".toml", ".limits.toml")
    locked = {corner["name"] for corner in _read(root / include).get("corner", [])}
    lines = [f"# Generated by {command}: the whole library as the run asked for it; rewritten by each run of it, do not",
             "# edit. Corners left out by the kit gate have no lib; they and the cells left out of a written corner",
             f"# stand in {PENDING}, in the rows generated for this configuration.",
             f'include = "{include}"', ""]
    cells = []
    for _, corner_name, is_written, _, dropped, finished in decisions:
        corner = corners[corner_name]
        lines.append("[[corner]]")
        lines.append(f'name = "{corner.name}"')
        if corner.name not in locked:
            lines += [f'process = "{corner.process}"', f"vdd = {corner.vdd:g}", f"temp = {corner.temp:g}"]
        if is_written:
            lines.append(f'lib = ["build/lib/{kit.library_name(library, corner.name)}.lib"]')
        lines.append("")
        cells += [*finished, *dropped]
    names = [found.cell_name(cell) for cell in dict.fromkeys(cells)]
    lines += [f"# The written libraries carry no delay tables, so each logic vector is held {STEP_NS:g} ns: at",
              "# ss_n40C_1v44 the SUM of hd fa_4 had not settled after the 1.8 ns that the check took by itself",
              "[library]", f"step_ns = {STEP_NS:g}", "cells = ["] + [f'    "{name}",' for name in names] + ["]", ""]
    return "\n".join(lines)


def replace_block(text, name, rows, command):
    """The pending list with the generated block of one configuration replaced, or appended where it has none;
    hand-written rows and the other configurations' blocks stay as they are."""
    begin, end = BEGIN.format(name=name, command="").split(" by ")[0], END.format(name=name)
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith(begin + " by ")]
    ends = [index for index, line in enumerate(lines) if line == end]
    if len(starts) > 1 or len(ends) > 1 or len(starts) != len(ends) or (starts and ends[0] < starts[0]):
        raise KitError(f"{PENDING}: the generated rows for {name} are not one block between "
                       f"'{begin} by ...' and '{end}'; remove what is left of them and run make pending again")
    width = max([len(key) for key, _ in rows] + [40]) + 2
    block = [BEGIN.format(name=name, command=command)] + [f"{key:<{width}}{reason}" for key, reason in rows] + [end]
    if starts:
        lines[starts[0]:ends[0] + 1] = block
    else:
        lines += ([""] if lines and lines[-1].strip() else []) + block
    return "\n".join(lines) + "\n"


def write_whole(library, decisions, corners, command, root=Path(".")):
    """Write a library's whole-library configuration and its block of the pending list; the paths written."""
    config = root / WHOLE[library]
    name = Path(WHOLE[library]).stem
    pending = root / PENDING
    text = replace_block(pending.read_text(), name, whole_rows(name, decisions), command)
    config_text = whole_config(library, decisions, corners, command, root)
    for path, content in ((config, config_text), (pending, text)):
        partial = path.with_name(f".{path.name}.partial")
        partial.write_text(content)
        partial.replace(path)
    return [config, pending]
