"""libngspice in shared mode, one instance per process."""

import ctypes
import ctypes.util
import functools
import math
import os
import re
import subprocess
import sys
import tempfile

from ..errors import OptionError, SessionError
from .options import mode_note, set_commands

_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


# OP OUTCOMES
FALLBACK = re.compile(r"transient op", re.I)
STEPPING = re.compile(r"(gmin|source) stepping completed", re.I)

# ngspice's parameter error quotes the failed assignment as |name|=|value|
ASSIGNMENT = re.compile(r"\|(\w+)\|=\|([^|]*)\|")

# LOAD MESSAGES
NGBEHAVIOR = re.compile(r"^set\s+ngbehavior\s*=\s*(\S+)$")
MODE_NOTE = re.compile(r"^Note: (Compatibility modes selected:.*|No compatibility mode selected!)$")
MODEL_COMPLAINT = re.compile(r"\.lib\b|\.endl|library file|include file|model", re.I)

_instance = None


def library_path():
    return os.environ.get("ERLEAK_LIBNGSPICE") or ctypes.util.find_library("ngspice") or "libngspice.so.0"


@functools.cache
def ngspice_version():
    """The version of the libngspice that sessions load, asked in a process of its own."""
    with tempfile.TemporaryDirectory(prefix="erleak-version-") as folder:
        done = subprocess.run([sys.executable, "-c", "from erleak.sim.session import Session; import pathlib, sys; "
                               "print('erleak-ngspice-version', Session(pathlib.Path(sys.argv[1])).version)", folder],
                              capture_output=True, text=True)
    found = re.search(r"^erleak-ngspice-version (\S+)$", done.stdout, re.M)
    if done.returncode or not found:
        raise SessionError(f"cannot ask libngspice ({library_path()}) for its version: "
                           f"{(done.stderr.strip().splitlines() or ['no answer'])[-1]}")
    return found[1]


def culprits(messages, lines):
    """The deck lines, each with its subcircuit, that hold an assignment quoted in ngspice's messages."""
    found = []
    for name, value in dict.fromkeys(ASSIGNMENT.findall(" ".join(messages))):
        pattern = re.compile(rf"(^|\s){re.escape(name)}={re.escape(value)}(\s|$)", re.I)
        subcircuit = None
        for line in lines:
            words = line.split()
            head = words[0].lower() if words else ""
            if head == ".subckt":
                subcircuit = words[1]
            elif head == ".ends":
                subcircuit = None
            elif pattern.search(line):
                found.append(f"{subcircuit or 'the top level'}, line '{line.strip()}'")
    return found


def model_libraries(lines):
    """The model library file and section of every .lib line of a deck."""
    found = []
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".lib":
            path = words[1].strip("'\"")
            found.append(f"model library {path}" + (f", section {words[2]}" if len(words) > 2 else ""))
    return found


class Session:
    """One libngspice per process; libngspice keeps global state, so parallel work is parallel processes."""

    def __init__(self, folder, settings=None):
        global _instance
        if _instance is not None:
            raise SessionError("this process already holds a libngspice session")
        self.folder = folder
        folder.mkdir(parents=True, exist_ok=True)
        os.chdir(folder)
        try:
            self._lib = ctypes.CDLL(library_path())
        except OSError as error:
            raise SessionError(f"cannot load libngspice ({library_path()}): {error}") from None
        self.output = []
        self.exited = None
        self._callbacks = (_SEND_CHAR(self._text), _SEND_STAT(self._status), _EXIT(self._exit))
        self._lib.ngSpice_Init(*self._callbacks, None, None, None, None)
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        _instance = self
        self.command("set num_threads=1")
        self.prepare(set_commands() if settings is None else settings)
        self.version = self._version()

    def prepare(self, settings):
        """Send a kit's set variables and compiled models before its next deck, and expect its mode.

        libngspice keeps a set variable from one circuit to the next, so a mode that the settings
        do not ask for is unset.
        """
        settings = list(settings)
        modes = [found[1] for found in map(NGBEHAVIOR.match, settings) if found]
        ngbehavior = modes[-1] if modes else None
        try:
            note = mode_note(ngbehavior)
        except OptionError as error:
            raise SessionError(f"cannot prepare a session with 'set ngbehavior={ngbehavior}': {error}") from None
        for line in [*settings, *([] if modes else ["unset ngbehavior"])]:
            self.command(line)
        self.ngbehavior, self.mode_note = ngbehavior, note

    def _text(self, text, ident, user):
        line = text.decode(errors="replace")
        self.output.append(line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line)
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    def _version(self):
        start = len(self.output)
        self.command("version -s")
        found = re.search(r"ngspice-(\S+)", "\n".join(self.output[start:]))
        if not found:
            raise SessionError(f"libngspice ({library_path()}) names no version: {self.tail(start)}")
        return found[1]

    def command(self, text):
        start = len(self.output)
        failed = self._lib.ngSpice_Command(text.encode())
        if self.exited is not None:
            raise SessionError(f"ngspice exited ({self.exited}) on '{text}': {self.tail(start)}")
        if failed:
            raise SessionError(f"ngspice refused '{text}': {self.tail(start)}")
        return self.output[start:]

    def tail(self, start, lines=6):
        return " | ".join(line.strip() for line in self.output[start:][-lines:] if line.strip())

    def load(self, text):
        lines = text.splitlines()
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        start = len(self.output)
        failed = self._lib.ngSpice_Circ(array)
        said = self.output[start:]
        errors = [line for line in said if re.search(r"error|could not find|unknown", line, re.I)]
        if failed or self.exited is not None or errors:
            where = culprits(said, lines)
            models = model_libraries(lines) if MODEL_COMPLAINT.search(" ".join(errors or said[-5:])) else []
            raise SessionError("ngspice could not load the deck"
                               + (" at " + "; ".join(where) if where else "")
                               + (" with " + "; ".join(models) if models else "") + ": "
                               + " | ".join(line.strip() for line in errors[:5] or said[-5:]))

        # ngspice reads ngbehavior only when a deck is loaded, and ignores a mode that it does not know
        notes = [line.strip() for line in said if MODE_NOTE.match(line.strip())]
        if not notes or notes[-1] != self.mode_note:
            asked = f"ngbehavior={self.ngbehavior}" if self.ngbehavior else "ngbehavior unset"
            raise SessionError(f"ngspice loaded the deck with {repr(notes[-1]) if notes else 'no compatibility note'}, "
                               f"but {asked} must print {self.mode_note!r}")

    def op(self):
        """Run one operating point; return (its output lines, how it converged)."""
        start = len(self.output)
        self.command("op")
        lines = self.output[start:]
        text = "\n".join(lines)
        if FALLBACK.search(text):
            return lines, "fallback"
        if re.search(r"simulation\(s\) aborted|no convergence|singular matrix", text, re.I):
            return lines, "failed"
        if STEPPING.search(text):
            return lines, "stepping"
        return lines, "newton"

    def vectors(self, keep=None):
        """Every real vector of the current plot that keep (a test of the lower-case name) accepts, by lower-case
        name, as its first value."""
        names = self._lib.ngSpice_AllVecs(self._lib.ngSpice_CurPlot())
        values, index = {}, 0
        while names and names[index]:
            name = names[index].decode()
            index += 1
            if keep is not None and not keep(name.lower()):
                continue
            info = self._lib.ngGet_Vec_Info(name.encode())
            if not info or info.contents.length < 1 or not info.contents.real:
                values[name.lower()] = math.nan
            else:
                values[name.lower()] = info.contents.real[0]
        return values

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real:
            return None
        return [info.contents.real[index] for index in range(info.contents.length)]

    def clear(self):
        self.command("destroy all")
