"""Batch ngspice runs"""

import os
import re
import shutil
from concurrent.futures import Executor, ProcessPoolExecutor, as_completed
from pathlib import Path

import jinja2
from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from biaswright import ROOT, kit

# The kit's decks are plain ngspice; spicelib's default compatibility mode
# would reinterpret their parameter expressions.
NGspiceSimulator.set_compatibility_mode(None)

ERROR_LINES = re.compile(r"^\s*(error|.*could not find|.*singular matrix|.*timestep too small|.*no convergence)", re.I | re.M)


class SpiceError(RuntimeError):
    pass


def environment() -> jinja2.Environment:
    """Deck and netlist templates, found from the project root."""
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(ROOT)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )


def run(deck: Path) -> Path:
    """Run one deck in its own folder; return the folder once the run is clean.

    spicelib names its own raw file after the deck, and ngspice then drops a
    file of that name written from the deck's control block, so decks write
    their results under another name.
    """
    deck = Path(deck).resolve()
    folder = deck.parent
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")

    # Run with this kit whatever the shell says
    saved = dict(os.environ)
    os.environ.update(kit.ngspice_env())
    try:
        status = NGspiceSimulator.run(deck, cwd=folder, exe_log=True)
    finally:
        os.environ.clear()
        os.environ.update(saved)

    # Refuse a run that failed in any way
    log = deck.with_suffix(".log")
    console = deck.with_suffix(".exe.log")
    text = "".join(path.read_text(errors="replace") for path in (log, console) if path.exists())
    if status != 0:
        raise SpiceError(f"{deck}: ngspice exited with {status}; see {console}")
    found = ERROR_LINES.search(text)
    if found:
        raise SpiceError(f"{deck}: ngspice reported '{found.group(0).strip()}'; see {log}")
    return folder


def read_raw(path: Path) -> RawRead:
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no raw file was written")
    # Read every trace in one pass; spicelib's lazy reading takes the whole
    # file again for each trace.
    return RawRead(str(path), traces_to_read="*", verbose=False)


def executor(workers: int | None = None, initializer=None, initargs=()) -> Executor:
    """A local process pool; any concurrent.futures executor will do in its place."""
    return ProcessPoolExecutor(max_workers=workers or os.cpu_count(), initializer=initializer, initargs=initargs)


def run_all(function, jobs: list, pool: Executor | None = None, label: str = "runs"):
    """Call function on every job in the pool, printing progress; results follow the order of jobs."""
    own = pool is None
    pool = pool or executor()
    try:
        futures = {pool.submit(function, job): index for index, job in enumerate(jobs)}
        results = [None] * len(jobs)
        for done, future in enumerate(as_completed(futures), 1):
            index = futures[future]
            results[index] = future.result()
            print(f"{label}: {done} of {len(jobs)} done ({jobs[index]})", flush=True)
        return results
    finally:
        if own:
            pool.shutdown(cancel_futures=True)
