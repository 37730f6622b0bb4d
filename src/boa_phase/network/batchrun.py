"""Batches of candidates in ngspice: many candidates a deck, one process and one thread a deck."""
import concurrent.futures
import os
import shutil
from pathlib import Path

import numpy as np

from boa_phase.network import netlist
from boa_phase.network.figures import CENTRE
from boa_phase.network.spice import FIGURES, printed, read_wrdata, run, SpiceError


class Batch(tuple):
    """VOI and VOQ, which unpack as a pair, with the count of candidates simulated and the deck folders."""

    def __new__(cls, voi, voq, simulated, folders):
        batch = super().__new__(cls, (voi, voq))
        batch.simulated = simulated
        batch.folders = folders
        return batch

    @property
    def voi(self):
        return self[0]

    @property
    def voq(self):
        return self[1]

def _batch_deck(job):
    deck, folder, count, freqs = job
    try:
        run(deck, folder)
        vectors = read_wrdata(Path(folder) / netlist.WRDATA, netlist.vector_names(count), freqs)
    except SpiceError:
        raise
    except Exception as error:
        raise SpiceError("%s: %s: %s" % (folder, type(error).__name__, error)) from error
    voi = np.array([vectors["voi%d" % index] for index in range(count)])
    voq = np.array([vectors["voq%d" % index] for index in range(count)])
    return voi, voq

def run_batch(topology, candidates, freqs, load, folder, workers=None, per_deck=200):
    """VOI and VOQ of every candidate (a list of value dicts), shape (n, nf), in the input order.

    The load is a capacitance or a boa_phase.load.Load, as the decks take it. The candidates
    are split into decks of at most per_deck, and every deck runs in its own folder under
    folder with one ngspice process and one thread. A pool runs the decks; the first deck
    to fail, in deck order, raises SpiceError.
    """
    candidates = list(candidates)
    freqs = np.asarray(freqs, dtype=float)
    if not candidates:
        raise ValueError("no candidates to simulate")
    if int(per_deck) != per_deck or per_deck < 1:
        raise ValueError("per_deck must be a whole number of at least 1, not %r" % (per_deck,))
    workers = os.cpu_count() if workers is None else workers
    if int(workers) != workers or workers < 1:
        raise ValueError("workers must be a whole number of at least 1, not %r" % (workers,))

    # decks, all written before any runs so that bad values fail at once
    folder = Path(folder)
    groups = [candidates[start:start + per_deck] for start in range(0, len(candidates), per_deck)]
    width = max(3, len(str(len(groups) - 1)))
    jobs = []
    for number, group in enumerate(groups):
        title = "boa_phase batch: deck %d, %d candidates of %s" % (number, len(group), topology.name)
        deck = netlist.batch_deck(topology, group, freqs, load, title)
        jobs.append((deck, folder / ("deck%0*d" % (width, number)), len(group), freqs))

    # stale decks of an earlier, longer batch would read as this one's
    for stale in folder.glob("deck[0-9]*"):
        if stale.is_dir():
            shutil.rmtree(stale)

    if len(jobs) == 1 or workers == 1:
        results = [_batch_deck(job) for job in jobs]
    else:
        with concurrent.futures.ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
            futures = [pool.submit(_batch_deck, job) for job in jobs]
            try:
                results = [future.result() for future in futures]
            except BaseException:
                pool.shutdown(cancel_futures=True)
                raise
    voi = np.concatenate([result[0] for result in results])
    voq = np.concatenate([result[1] for result in results])
    return Batch(voi, voq, len(candidates), [job[1] for job in jobs])

def bench_figures(topology, values, freqs, load, folder, centre=CENTRE):
    """The figures as ngspice prints them, and VOI and VOQ (shape (nf,)) as it writes them.

    The load is a capacitance or a boa_phase.load.Load, as the decks take it.
    """
    freqs = np.asarray(freqs, dtype=float)
    output = run(netlist.bench_deck(topology, values, freqs, load, centre), folder)
    figures = printed(output, FIGURES, folder)
    vectors = read_wrdata(Path(folder) / netlist.WRDATA, netlist.vector_names(1), freqs)
    return figures, vectors["voi0"], vectors["voq0"]
