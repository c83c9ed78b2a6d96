"""Raw operating-point results in sqlite, keyed by everything that can change them."""

import fcntl
import functools
import hashlib
import json
import os
import sqlite3
import time
from pathlib import Path

from .. import kit as kits
from ..errors import CacheError, ErleakError
from . import deck, kind as bench_kind
from .options import option_string
from .session import ngspice_version

BUILD = Path("build")


def path_of(build=BUILD):
    """The results cache of a build folder."""
    return Path(build) / "cache" / "erleak.sqlite"

SCHEMA = """
CREATE TABLE IF NOT EXISTS states (
    key TEXT PRIMARY KEY,
    library TEXT NOT NULL,
    cell TEXT NOT NULL,
    bench TEXT NOT NULL,
    state TEXT NOT NULL,
    corner TEXT NOT NULL,
    ngspice TEXT NOT NULL,
    convergence TEXT NOT NULL,
    raw TEXT NOT NULL,
    written REAL NOT NULL
)
"""


def kit_digest(kit, process):
    """The model digest of a kit's library at a process corner, its compiled models included."""
    return model_digest(str(kit.model_library()), kit.section(process), tuple(str(path) for path in kit.osdi_paths()))


@functools.cache
def model_digest(path, section, osdi=()):
    """SHA-256 of the model library and every file that its section includes, in reading order, and of the bytes
    of every compiled model file that the kit loads before a deck (its device equations live there)."""
    path = Path(path)
    digest = hashlib.sha256()
    seen = set()

    def read(file, wanted=None):
        file = file.resolve()
        if file in seen and wanted is None:
            return
        seen.add(file)
        try:
            text = file.read_text(errors="replace")
        except OSError as error:
            raise CacheError(f"model file {file} cannot be read: {error}") from None
        digest.update(str(file.name).encode() + b"\0" + text.encode())
        inside = wanted is None
        opened = None
        for number, line in enumerate(text.splitlines(), 1):
            words = line.split()
            if not words:
                continue
            head = words[0].lower()
            if wanted is not None and head == ".lib" and len(words) == 2:
                if inside:
                    raise CacheError(f"model file {file}: section '.lib {wanted}' of line {opened} has no .endl "
                                     f"before the next section on line {number}")
                inside = words[1].lower() == wanted
                opened = number if inside else opened
            elif wanted is not None and head == ".endl":
                inside = False
            elif inside and head in (".include", ".inc") and len(words) > 1:
                read(file.parent / words[1].strip("'\""))
            elif inside and head == ".lib" and len(words) > 2:
                read(file.parent / words[1].strip("'\""), words[2].lower())
        if wanted is not None and opened is None:
            raise CacheError(f"model file {file} has no section '.lib {wanted}'")
        if wanted is not None and inside:
            raise CacheError(f"model file {file}: section '.lib {wanted}' of line {opened} has no .endl")

    read(path, section.lower())
    for file in osdi:
        try:
            digest.update(Path(file).name.encode() + b"\0" + Path(file).read_bytes())
        except OSError as error:
            raise CacheError(f"compiled model file {file} cannot be read: {error}") from None
    return digest.hexdigest()


def key(deck_text, corner, state, options, models, ngspice):
    """corner is (process, temp, vdd); state is the bench's bit string; ngspice is the simulator's version."""
    fields = {"deck": deck_text, "corner": list(corner), "state": state, "options": options, "models": models,
              "ngspice": ngspice}
    return hashlib.sha256(json.dumps(fields, sort_keys=True).encode()).hexdigest()


BUSY_TIMEOUT = 60     # s that a connection waits for another's write lock

# PRIMARY SQLITE RESULT CODES
DAMAGED = {sqlite3.SQLITE_CORRUPT, sqlite3.SQLITE_NOTADB}
LOCKED = {sqlite3.SQLITE_BUSY, sqlite3.SQLITE_LOCKED}


def _problem(path, error):
    """The message for an sqlite error on a cache: only a damaged file is worth removing."""
    code = (getattr(error, "sqlite_errorcode", None) or 0) & 0xFF
    if code in DAMAGED:
        return f"{path} is not a usable cache ({error}); remove it with 'erleak clean'"
    if code in LOCKED:
        return f"{path} is locked by another process ({error}); let that run finish or stop it, then run again"
    if not os.access(path.parent, os.W_OK) or (path.exists() and not os.access(path, os.W_OK)):
        return (f"{path} cannot be written ({error}): the cache folder or file is read-only or not writable "
                f"by this user, and erleak needs to write there")
    return f"{path} cannot be opened ({error})"


class Cache:
    def __init__(self, path):
        self.path = Path(path)
        try:
            self.path.parent.mkdir(parents=True, exist_ok=True)
            folder = os.open(self.path.parent, os.O_RDONLY)
        except OSError as error:
            raise CacheError(f"the cache folder {self.path.parent} cannot be made or opened: {error}") from None

        # Switching a fresh file to WAL takes its lock in one attempt, without the busy handler, so
        # sessions that open a new cache at the same moment fail with "database is locked". An
        # exclusive lock on the folder puts the switch and the schema of every opener in turn.
        try:
            fcntl.flock(folder, fcntl.LOCK_EX)
            self.db = sqlite3.connect(self.path, timeout=BUSY_TIMEOUT)
            self.db.execute("PRAGMA journal_mode=WAL")
            self.db.execute(SCHEMA)
            self.db.commit()
        except sqlite3.DatabaseError as error:
            raise CacheError(_problem(self.path, error)) from None
        finally:
            os.close(folder)

    def get(self, row_key, ngspice):
        """The stored row, or None where there is none or another ngspice version made it."""
        try:
            found = self.db.execute("SELECT raw, convergence, ngspice, library, cell, state, corner FROM states "
                                    "WHERE key = ?", (row_key,)).fetchone()
        except sqlite3.DatabaseError as error:
            raise CacheError(_problem(self.path, error)) from None
        if found is None:
            return None
        text, convergence, version, library, cell, state, corner = found
        if version != ngspice:
            return None
        try:
            raw = json.loads(text)
            if not isinstance(raw, dict) or not raw or not all(isinstance(value, float) for value in raw.values()):
                raise ValueError("not a table of numbers")
        except ValueError as error:
            raise CacheError(f"{self.path}: the row of {library}__{cell} {state} at {corner} is corrupt ({error}); "
                             "remove the cache with 'erleak clean'") from None
        return {"raw": raw, "convergence": convergence, "ngspice": version}

    def put(self, row_key, library, cell, bench, state, corner, ngspice, convergence, raw):
        try:
            with self.db:
                self.db.execute("INSERT OR REPLACE INTO states VALUES (?, ?, ?, ?, ?, ?, ?, ?, ?, ?)",
                                (row_key, library, cell, bench, state, corner, ngspice, convergence,
                                 json.dumps(raw, sort_keys=True), time.time()))
        except sqlite3.DatabaseError as error:
            raise CacheError(_problem(self.path, error)) from None

    def count(self):
        return self.db.execute("SELECT count(*) FROM states").fetchone()[0]

    def close(self):
        self.db.close()


# THE JOBS OF BENCHES AND THEIR STORED RESULTS

def bias(bench):
    """(the share of VDD at each power pin,) of a cell bench, its copies of the primary supply included, which
    the sessions apply by alter and the deck text does not hold; empty for a single device, whose every terminal
    is a source of its own."""
    sub = bench_kind.subject(bench)
    return () if sub is None else (sorted((pin, share) for pin, (_, share) in sub.supplies.items()),)


def jobs(benches, corners, options, models, ngspice, kinds):
    """(corner, bench, kind, item, cache key) of every job of the kinds on the benches at the Corners; options
    is the option string, models the model digest and ngspice the simulator's version."""
    for corner in corners:
        for bench in benches:
            text = deck.cell_deck_text(bench)
            where = (corner.process, corner.temp, corner.vdd) + bias(bench)
            for kind in kinds:
                for item, item_text in kind.jobs(bench, corner):
                    yield corner, bench, kind, item, key(text, where, item_text, options, models, ngspice)


def cached(kind, library, cells, corner, build, options):
    """(bench, item, stored row) of every job of one kind on some cells of a Library at a Corner; a job with no
    stored result is an error."""
    library = kits.library(library)
    models = kit_digest(library.kit, corner.process)
    ngspice = ngspice_version()
    store = Cache(path_of(build))
    try:
        found_jobs = jobs(kind.benches(library, cells), [corner], option_string(options, library.kit), models,
                          ngspice, (kind,))
        for _, bench, _, item, row_key in found_jobs:
            found = store.get(row_key, ngspice)
            if found is None:
                raise ErleakError(f"{bench.label} {kind.label(item)} at {corner.name} has no measured result; "
                                  "run 'erleak characterize'")
            yield bench, item, found
    finally:
        store.close()
