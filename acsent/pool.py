import atexit
import hashlib
import multiprocessing
import os
import signal
import sys

from acsent.errors import SimulationError

# a dead worker takes its task with it, so the wait for each result is bounded and then fails
RESULT_TIMEOUT = 600

_worker = {}


def _start(run_root, counter):
    from acsent.ngspice import Session
    # a stop from the terminal reaches the whole process group; the parent takes the workers down
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    with counter.get_lock():
        counter.value += 1
        number = counter.value
    folder = os.path.join(run_root, f"worker-{number}")
    os.makedirs(folder, exist_ok=True)
    os.chdir(folder)
    # an initializer that raises makes the pool start workers without end, so the error waits for the first task
    try:
        _worker["session"] = Session()
    except Exception as error:
        _worker["error"] = f"{type(error).__name__}: {error}"
    _worker["deck_text"] = None


def session():
    """The worker's own libngspice session."""
    return _worker["session"]


def worker_store():
    """The worker's own dictionary, kept from one task to the next."""
    return _worker


def run_arc_points(task):
    """Points of one arc deck; the worker keeps the deck loaded while the next task uses it too. Every deck is settled
    (ArcBench.settle) before its first point, so a point's figures do not hang on which worker ran it or what ran
    before, and a deck that comes back is reloaded settled."""
    from acsent.simulate import ArcBench
    deck, thresholds, points = task
    settled = _worker.setdefault("settled", {})
    if _worker.get("deck_text") != deck.text:
        if _worker.get("deck_text") is not None:
            _worker["session"].remove_circuit()
        _worker["deck_text"] = None
        _worker["bench"] = ArcBench(_worker["session"], deck, thresholds, settled.get(deck.text))
        _worker["deck_text"] = deck.text
    settled[deck.text] = _worker["bench"].settle()
    # arcs that share a stimulus share the circuit, and each names its own output
    _worker["bench"].deck, _worker["bench"].thresholds = deck, thresholds
    return [(point, _worker["bench"].run(point["slew"], point["load"], point.get("extra_ff"))) for point in points]


def _run(item):
    index, runner, task = item
    if "error" in _worker:
        return index, False, _worker["error"]
    try:
        return index, True, runner(task)
    except Exception as error:
        _worker["deck_text"] = None
        return index, False, f"{type(error).__name__}: {error}"


def usable_cores():
    """The cores this process may run on, which under taskset or a container's CPU set are fewer than the machine's."""
    try:
        return len(os.sched_getaffinity(0))
    except (AttributeError, OSError):
        return os.cpu_count() or 1


def worker_count(text):
    """argparse type of --workers: a whole number of one or more."""
    import argparse
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of workers")
    if count < 1:
        raise argparse.ArgumentTypeError(f"{count} workers: at least one is needed")
    return count


def report_progress(label, before, done, total, stream):
    """One updating line on a terminal; in a log, a line each time the count passes a tenth of the total."""
    if stream.isatty():
        stream.write(f"\r  {label} done {done} of {total}" + ("\n" if done >= total else ""))
        stream.flush()
    elif done * 10 // total > before * 10 // total:
        print(f"  {label} done {done} of {total}", file=stream, flush=True)


_pools = {}


def pool_key(workers, run_root, runner):
    # a pool serves one runner, because a worker keeps the arc deck it has loaded while DC sweeps and path decks
    # load and remove circuits of their own
    return workers, os.path.abspath(run_root), f"{runner.__module__}.{runner.__qualname__}"


def shared_pool(workers, run_root, runner=run_arc_points):
    """The process's pool of workers for a run folder and runner, started on first use and kept for the next batch,
    because a worker's start (Python, numpy, libngspice and the OSDI models) costs about 0.4 CPU-seconds."""
    key = pool_key(workers, run_root, runner)
    if key not in _pools:
        context = multiprocessing.get_context("spawn")
        counter = context.Value("i", 0)
        _pools[key] = context.Pool(workers, initializer=_start, initargs=(key[1], counter), maxtasksperchild=200)
    return _pools[key]


def close_pools():
    """Stop every kept pool and wait for its workers, whose CPU time then counts as the caller's children's."""
    while _pools:
        _, kept = _pools.popitem()
        kept.close()
        kept.join()


def stop_pools():
    """Take every kept pool down at once, its workers' tasks unfinished, as a stopped run does."""
    while _pools:
        _, kept = _pools.popitem()
        kept.terminate()
        kept.join()


def _discard(workers, run_root, runner):
    kept = _pools.pop(pool_key(workers, run_root, runner), None)
    if kept is not None:
        kept.terminate()
        kept.join()


atexit.register(close_pools)


def run_tasks(tasks, workers, run_root, progress=True, runner=run_arc_points, label="points",
              size=lambda task: len(task[2])):
    """Run tasks in worker processes, one libngspice session each; yields (task index, ok, result or error).

    The caller decides what a failed task means. A task with no result within RESULT_TIMEOUT fails. A caller that
    stops before the last result takes the pool down with the tasks still running.
    """
    if not tasks:
        return
    total = sum(size(t) for t in tasks)
    done = 0
    seen = set()
    pool = shared_pool(workers, run_root, runner)
    finished = False
    try:
        running = pool.imap_unordered(_run, [(index, runner, task) for index, task in enumerate(tasks)])
        for _ in range(len(tasks)):
            try:
                index, ok, payload = running.next(timeout=RESULT_TIMEOUT)
            except multiprocessing.TimeoutError:
                break
            seen.add(index)
            before = done
            done += size(tasks[index])
            if progress:
                report_progress(label, before, done, total, sys.stderr)
            yield index, ok, payload
        finished = len(seen) == len(tasks)
    finally:
        if not finished:
            _discard(workers, run_root, runner)
    for index in range(len(tasks)):
        if index not in seen:
            yield index, False, f"no result within {RESULT_TIMEOUT} s"


def cached_runs(tasks, keys, store, workers, run_root, runner, name):
    """The result of each task, from the cache where its key is held and from a worker otherwise, each new result
    stored under its key. A failed task fails with name(task) and its error."""
    found = {index: store.get(key) for index, key in enumerate(keys)}
    waiting = [index for index, result in found.items() if result is None]
    for position, ok, payload in run_tasks([tasks[i] for i in waiting], workers, run_root, progress=False,
                                           runner=runner, size=lambda task: 1):
        index = waiting[position]
        if not ok:
            raise SimulationError(f"{name(tasks[index])}: {payload}")
        store.put(keys[index], payload)
        found[index] = payload
    return [found[index] for index in range(len(tasks))]


def failed_deck(run_root, deck, name=None):
    """The text of a deck whose run failed, written where the engineer can run it again by hand, under a name (an arc
    deck's cell, pin and output by default) and the digest of its text."""
    digest = hashlib.sha256(deck.text.encode()).hexdigest()[:12]
    name = name or f"{deck.cell}_{deck.pin}_{deck.output}"
    path = os.path.join(run_root, "failed", f"{name}_{digest}.sp")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(deck.text)
    return path


def run_points(tasks, workers, run_root, progress=True):
    """Arc point tasks (deck, thresholds, points); the first failure stops the pool and raises with the cell, arc,
    state and points named and the deck written out."""
    for index, ok, payload in run_tasks(tasks, workers, run_root, progress):
        if not ok:
            deck, _, points = tasks[index]
            where = ", ".join(f"{p['slew']:g} ps {p['load']:g} fF" for p in points[:3]) + \
                (f" and {len(points) - 3} more" if len(points) > 3 else "")
            raise SimulationError(f"{deck.cell} {deck.pin}->{deck.output} {deck.when or 'always'} at {where}, deck "
                                  f"{failed_deck(run_root, deck)}: {payload}")
        yield index, payload
