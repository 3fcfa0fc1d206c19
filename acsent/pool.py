import multiprocessing
import os
import sys

from acsent.errors import SimulationError

_worker = {}


def _start(run_root, counter):
    from acsent.ngspice import Session
    with counter.get_lock():
        counter.value += 1
        number = counter.value
    folder = os.path.join(run_root, f"worker-{number}")
    os.makedirs(folder, exist_ok=True)
    os.chdir(folder)
    _worker["session"] = Session()
    _worker["deck_text"] = None


def _run(task):
    from acsent.simulate import ArcBench
    deck, thresholds, points = task
    session = _worker["session"]
    try:
        if _worker.get("deck_text") != deck.text:
            if _worker.get("deck_text") is not None:
                session.remove_circuit()
            _worker["deck_text"] = None
            _worker["bench"] = ArcBench(session, deck, thresholds)
            _worker["deck_text"] = deck.text
        bench = _worker["bench"]
        results = []
        for point in points:
            results.append((point, bench.run(point["slew"], point["load"])))
        return True, results
    except Exception as error:
        _worker["deck_text"] = None
        return False, f"{type(error).__name__}: {error}"


def run_tasks(tasks, workers, run_root, progress=True):
    """Run (deck, thresholds, points) tasks; yields (task index, results). Any failure raises after the pool stops."""
    context = multiprocessing.get_context("spawn")
    counter = context.Value("i", 0)
    total = sum(len(t[2]) for t in tasks)
    done = 0
    with context.Pool(workers, initializer=_start, initargs=(run_root, counter), maxtasksperchild=200) as pool:
        for index, (ok, payload) in pool.imap_unordered(_indexed, list(enumerate(tasks))):
            if not ok:
                pool.terminate()
                deck = tasks[index][0]
                raise SimulationError(f"{deck.cell} {deck.pin}->{deck.output} {deck.when or 'always'}: {payload}")
            done += len(payload)
            if progress:
                print(f"  points done {done} of {total}", file=sys.stderr, flush=True)
            yield index, payload


def _indexed(item):
    index, task = item
    return index, _run(task)
