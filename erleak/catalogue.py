"""What the kit's Liberty says a cell is, read before any session starts."""

import re

from . import kit
from .errors import ErleakError, LibertyError

CELL_HEADER = re.compile(r'^[ \t]*cell\s*\(\s*"?([\w$]+)"?\s*\)\s*\{', re.M)
BRACE_TOKEN = re.compile(r'/\*.*?\*/|"(?:\\.|[^"\\])*"|[{}]', re.S)
STORAGE = ("ff", "ff_bank", "latch", "latch_bank", "statetable")
STORAGE_GROUP = re.compile(rf"^\s*({'|'.join(STORAGE)})\s*\(", re.M)


class StorageCell(ErleakError):
    pass


def cell_groups(text, names, where):
    """The text of each named cell group, cut out by brace matching so that the rest of the file is never parsed."""
    headers = {}
    for match in CELL_HEADER.finditer(text):
        headers.setdefault(match[1], []).append(match)

    groups = {}
    for name in names:
        found = headers.get(name, [])
        if not found:
            raise LibertyError(f"{where} has no cell {name}")
        if len(found) > 1:
            raise LibertyError(f"{where} has {len(found)} cell groups named {name}")
        depth = 0
        for token in BRACE_TOKEN.finditer(text, found[0].end() - 1):
            if token[0] == "{":
                depth += 1
            elif token[0] == "}":
                depth -= 1
                if depth == 0:
                    groups[name] = text[found[0].start():token.end()]
                    break
        else:
            raise LibertyError(f"{where}: the group of cell {name} is not closed")
    return groups


# STORAGE CELLS

def storage_group(library, cell):
    """The first storage group (ff, latch, statetable) of a cell in the kit's Liberty of its kit's first corner,
    or None for a cell that stores nothing."""
    library = kit.library(library)
    corner = library.kit.corners[0]
    path = kit.shipped_liberty_path(library, corner)
    if path is None:
        raise ErleakError(f"the kit ships no {library} Liberty at {corner}, so its storage cells cannot be told apart")
    name = library.cell_name(cell)
    found = STORAGE_GROUP.search(cell_groups(kit.read_text(path), [name], path)[name])
    return found[1] if found else None


def refuse_storage(libraries, cells):
    """An error naming every cell asked for whose kit Liberty holds a storage group: erleak sets input
    levels only, and a stored bit would be a state that it never sets."""
    refused = [f"{kit.library(library).cell_name(cell)} ({group} group)" for library in libraries for cell in cells
               if (group := storage_group(library, cell))]
    if refused:
        raise StorageCell(f"{', '.join(refused)} {'holds' if len(refused) == 1 else 'hold'} a storage group in the "
                          "kit's Liberty; erleak does not characterise sequential cells yet, so nothing was run")
