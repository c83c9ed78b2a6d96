"""Raw operating-point results in sqlite, keyed by everything that can change them."""

import functools
import hashlib
import json
import re
import sqlite3
import time
from pathlib import Path

from .errors import CacheError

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


@functools.cache
def model_digest(path, section):
    """SHA-256 of the model library and every file that its section includes, in reading order."""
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
        for line in text.splitlines():
            words = line.split()
            if not words:
                continue
            head = words[0].lower()
            if wanted is not None and head == ".lib" and len(words) == 2:
                inside = words[1].lower() == wanted
            elif wanted is not None and head == ".endl":
                inside = False
            elif inside and head in (".include", ".inc") and len(words) > 1:
                read(file.parent / words[1].strip("'\""))
            elif inside and head == ".lib" and len(words) > 2:
                read(file.parent / words[1].strip("'\""), words[2].lower())

    read(path, section.lower())
    return digest.hexdigest()


def key(deck_text, corner, state, options, models):
    """corner is (process, temp, vdd); state is the bench's bit string."""
    fields = {"deck": deck_text, "corner": list(corner), "state": state, "options": options, "models": models}
    return hashlib.sha256(json.dumps(fields, sort_keys=True).encode()).hexdigest()


class Cache:
    def __init__(self, path):
        self.path = Path(path)
        self.path.parent.mkdir(parents=True, exist_ok=True)
        try:
            self.db = sqlite3.connect(self.path, timeout=60)
            self.db.execute("PRAGMA journal_mode=WAL")
            self.db.execute(SCHEMA)
            self.db.commit()
        except sqlite3.DatabaseError as error:
            raise CacheError(f"{self.path} is not a usable cache ({error}); remove it with 'erleak clean'") from None

    def get(self, row_key):
        try:
            found = self.db.execute("SELECT raw, convergence, ngspice FROM states WHERE key = ?", (row_key,)).fetchone()
        except sqlite3.DatabaseError as error:
            raise CacheError(f"{self.path}: {error}; remove it with 'erleak clean'") from None
        if found is None:
            return None
        try:
            raw = json.loads(found[0])
            if not isinstance(raw, dict) or not raw or not all(isinstance(value, float) for value in raw.values()):
                raise ValueError("not a table of numbers")
        except ValueError as error:
            raise CacheError(f"{self.path}: row {row_key[:12]} is corrupt ({error}); remove it with 'erleak clean'") from None
        return {"raw": raw, "convergence": found[1], "ngspice": found[2]}

    def put(self, row_key, library, cell, bench, state, corner, ngspice, convergence, raw):
        with self.db:
            self.db.execute("INSERT OR REPLACE INTO states VALUES (?, ?, ?, ?, ?, ?, ?, ?, ?, ?)",
                            (row_key, library, cell, bench, state, corner, ngspice, convergence,
                             json.dumps(raw, sort_keys=True), time.time()))

    def close(self):
        self.db.close()
