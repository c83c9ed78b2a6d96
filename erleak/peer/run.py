"""One circuit in a process of its own: the op first, then the transient, through InSpice."""

import dataclasses
import math
import os
import re
import resource
import signal
import time
from pathlib import Path

import numpy as np

# The note that ngspice prints on loading a deck, by the kit's compatibility mode
MODE_NOTES = {"hsa": "Note: Compatibility modes selected: hs a", None: "Note: No compatibility mode selected!"}
FAILED = re.compile(r"transient op|no convergence|singular matrix|timestep too small|simulation\(s\) aborted", re.I)


class PeerError(Exception):
    pass


def mean_over(time, values, start, stop):
    """The time average of a sampled waveform over [start, stop], trapezoids, with both ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise PeerError(f"the window [{start:g}, {stop:g}] s is not inside the transient [{time[0]:g}, {time[-1]:g}] s")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return float(np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2) / (stop - start))


class Simulator:
    """libngspice through InSpice's NgSpiceShared, one circuit per process."""

    def __init__(self, folder):
        from InSpice.Spice.NgSpice.Shared import NgSpiceShared

        Path(folder).mkdir(parents=True, exist_ok=True)
        os.chdir(folder)
        self.ngspice = NgSpiceShared.new_instance()
        self.log = []

    def command(self, text):
        try:
            self.ngspice.exec_command(text)
        except Exception as error:
            raise PeerError(f"ngspice failed on '{text}': {error}: {self.said()[-400:]}") from None
        said = self.said()
        self.log.append(f"> {text}\n{said}")
        if FAILED.search(said):
            raise PeerError(f"ngspice '{text}' did not converge cleanly: {FAILED.search(said)[0]}")
        return said

    def said(self):
        return "\n".join(part for part in (self.ngspice.stdout, self.ngspice.stderr) if part)

    def load(self, text, settings, mode):
        """Load a deck after the kit's settings, which act only before a circuit is parsed (as .option or in a
        .control block they do nothing), and check the mode that ngspice reports."""
        if mode not in MODE_NOTES:
            raise PeerError(f"the peer knows no compatibility mode {mode!r}")
        for line in ["set num_threads=1", *settings]:
            self.command(line)
        try:
            self.ngspice.load_circuit(text)
        except Exception as error:
            raise PeerError(f"ngspice could not load the peer deck: {error}: {self.said()[-600:]}") from None
        said = self.said()
        self.log.append(f"> load\n{said}")
        if MODE_NOTES[mode] not in said:
            raise PeerError(f"the deck loaded without '{MODE_NOTES[mode]}': {said[-300:]}")

    def vectors(self):
        plot = self.ngspice.plot(None, self.ngspice.last_plot)
        return {name.lower(): np.array(vector._data, dtype=float) for name, vector in plot.items()}


def source_power(vectors, instance, port):
    """-v * i of one source, sample by sample."""
    voltage = vectors.get(instance.node(port).lower())
    current = vectors.get(f"{instance.source(port)}#branch".lower())
    if voltage is None or current is None:
        raise PeerError(f"{instance.uid}: no vector of the source on {port}")
    return -voltage * current


def simulate(deck_text, all_instances, window, folder, settings, mode):
    """{uid: (op power, half-window mean, third-quarter mean, last-quarter mean)} in W."""
    simulator = Simulator(folder)
    (Path(folder) / "peer.sp").write_text(deck_text)
    try:
        simulator.load(deck_text, settings, mode)

        # The first analysis of the process, so that no state starts from another's solution
        simulator.command("op")
        found = simulator.vectors()
        powers = {}
        for instance in all_instances:
            total = sum(float(source_power(found, instance, port)[0]) for port in instance.levels)
            powers[instance.uid] = [total]

        simulator.command(f"tran {window / 1000:g} {window:g} 0 {window / 1000:g}")
        found = simulator.vectors()
        time = found.get("time")
        if time is None or len(time) < 10 or not math.isclose(time[-1], window, rel_tol=1e-9):
            raise PeerError(f"the transient stopped at {time[-1] if time is not None else 'no time'} s of {window:g} s")
        for instance in all_instances:
            power = sum(source_power(found, instance, port) for port in instance.levels)
            if not np.all(np.isfinite(power)):
                raise PeerError(f"{instance.uid}: the transient power is not finite")
            powers[instance.uid] += [mean_over(time, power, window / 2, window),
                                     mean_over(time, power, window / 2, 3 * window / 4),
                                     mean_over(time, power, 3 * window / 4, window)]
    finally:
        (Path(folder) / "peer.log").write_text("\n".join(simulator.log))
    return powers


def chosen_cells(written, cells):
    """The written cells among those asked for by erleak's or the kit's name, all where none is named; an error
    where none of them is written."""
    if cells is None:
        return list(written.cells)
    found_kit = written.family
    names = {found_kit.cell_name(cell) if not cell.startswith(found_kit.prefix) else cell for cell in cells}
    found = [cell for cell in written.cells if cell.name in names]
    if not found:
        raise PeerError(f"{written.path} holds none of {', '.join(cells)}")
    return found


def written_library(path, corner, cells=None):
    """The written library at path with the chosen cells only; an error where it is written for another corner."""
    from . import library

    written = library.read(path)
    if abs(written.temperature - corner.temp) > 1e-9 or abs(written.voltage - corner.vdd) > 1e-9:
        raise PeerError(f"{path} is written for {written.temperature:g} C and {written.voltage:g} V, the corner "
                        f"{corner.name} is {corner.temp:g} C and {corner.vdd:g} V")
    return dataclasses.replace(written, cells=tuple(chosen_cells(written, cells)))


def run_circuit(written, corner, root, folder, window):
    """Every state of every cell of written, one circuit in this process: {uid: powers}.

    The supplies' levels and the simulator's mode are read from the kit's own Liberty, LEF and start-up
    file, never from erleak's library table or the library under test. The model library and its
    section are the kit's files that the table names.
    """
    from . import circuit, shipped

    found_kit = written.family.kit
    text, instances, sources = circuit.library_deck(written, written.cells, root, Path(root) / found_kit.models,
                                                    found_kit.section(corner.process), corner)
    start_up = shipped.init(found_kit.name, root)
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "levels.txt").write_text(f"levels: {', '.join(sources)}\nstart-up: {start_up.path}\n")
    return simulate(text, instances, window, folder, list(start_up.commands), start_up.mode)


def run_corner(path, corner, root, folder, window, cells=None):
    """Every state of the chosen cells of one written library as one circuit in this process: (cells, {uid: powers},
    vdd, wall time in s)."""
    start = time.perf_counter()
    written = written_library(path, corner, cells)
    powers = run_circuit(written, corner, root, folder, window)
    return written, powers, corner.vdd, time.perf_counter() - start


def peak_memory():
    """The largest resident size of this process so far, in bytes (Linux gives ru_maxrss in kB)."""
    return resource.getrusage(resource.RUSAGE_SELF).ru_maxrss * 1024


def process(connection, function, arguments):
    """One circuit's process: sends (result, None, peak memory) or (None, error, peak memory) and ends."""
    # Ctrl-C reaches every process of the terminal's group; the main process stops the circuits
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    try:
        found = (function(*arguments), None)
    except Exception as error:
        found = (None, f"{type(error).__name__}: {error}")
    connection.send((*found, peak_memory()))
    connection.close()
