"""The one interface of a bench kind, which the runner and the cache use and every bench module offers.

The runner and the cache know no bench kind: the command line hands them the kinds of a run, and each
kind gives its benches, its jobs with the text of their cache keys, the cost of a job, and a job's
measurement and evaluation in a loaded session.
"""


class Kind:
    """One kind of job.

    name is the kind's name in messages and tests. A kind whose benches are the single devices that a
    batch's cells are made of (junction floor, device sweep) sets devices, and runs in a batch of its own
    after the cells. A kind whose benches have sessions of their own (loading, MIS) sets own, so that its
    benches never change the deck of a leakage state.
    """
    name = ""
    devices = False
    own = False
    weight = 1          # a job's cost, counted in operating points

    def benches(self, library, cells):
        """The benches of some cells of a Library; KitError names a cell whose netlist cannot be run."""
        raise NotImplementedError

    def jobs(self, bench, corner):
        """(item, the item's text in the cache key) of every job of this kind on a bench; none on another kind's."""
        raise NotImplementedError

    def label(self, item):
        """The job's name in the cache and in messages."""
        return f"{self.name} {item}"

    def cost(self, corner):
        return self.weight

    def measure(self, session, bench, item, corner, options=None):
        """(raw, convergence) of one job in a loaded session; RejectedState under the kind's rules."""
        raise NotImplementedError

    def __repr__(self):
        return f"Kind({self.name})"


def subject(bench):
    """The cell subcircuit that a bench measures, or None for a single device."""
    return getattr(bench, "sub", None)


def owner(bench):
    """(library, cell) whose result a bench's jobs are: a single device is filed under its own kind."""
    sub = subject(bench)
    return (bench.library, bench.kind) if sub is None else (sub.library, sub.cell)


def combined(kinds):
    """The kinds of one run, checked: a kind with sessions of its own runs alone."""
    kinds = tuple(kinds)
    if not kinds:
        raise ValueError("a run needs at least one kind of job")
    own = [kind.name for kind in kinds if kind.own]
    if own and len(kinds) > 1:
        raise ValueError(f"{', '.join(own)} runs in sessions of its own and cannot share a run with "
                         f"{', '.join(kind.name for kind in kinds if not kind.own)}")
    return kinds
