import io
import os
import re
import signal
import subprocess
import sys
import time

import pytest

from acsent import pool
from acsent.pool import report_progress


class Terminal(io.StringIO):
    def isatty(self):
        return True


def test_a_log_gets_a_line_a_tenth():
    stream = io.StringIO()
    done = 0
    for _ in range(340):
        report_progress("points", done, done + 1, 340, stream)
        done += 1
    lines = stream.getvalue().splitlines()
    assert len(lines) == 10
    assert lines[0] == "  points done 34 of 340"
    assert lines[-1] == "  points done 340 of 340"


def test_a_step_past_two_tenths_gives_one_line():
    stream = io.StringIO()
    report_progress("points", 9, 31, 100, stream)
    report_progress("points", 31, 39, 100, stream)
    assert stream.getvalue().splitlines() == ["  points done 31 of 100"]


def test_a_terminal_gets_one_updating_line():
    stream = Terminal()
    for done in range(1, 5):
        report_progress("points", done - 1, done, 4, stream)
    text = stream.getvalue()
    assert text.count("\n") == 1 and text.endswith("done 4 of 4\n")
    assert text.count("\r") == 4


def test_workers_must_be_one_or_more():
    import argparse
    import pytest
    from acsent.cli import main
    from acsent.pool import worker_count
    assert worker_count("1") == 1 and worker_count("8") == 8
    for text in ("0", "-2", "two", "1.5"):
        with pytest.raises(argparse.ArgumentTypeError):
            worker_count(text)
    for text in ("0", "-1"):
        with pytest.raises(SystemExit) as stopped:
            main(["lib", "INVx1", "--workers", text])
        assert stopped.value.code == 2


def test_workers_default_to_the_cores_the_process_may_use(monkeypatch):
    monkeypatch.setattr(pool.os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.setattr(pool.os, "cpu_count", lambda: 8)
    assert pool.usable_cores() == 2
    monkeypatch.delattr(pool.os, "sched_getaffinity")
    assert pool.usable_cores() == 8


def worker_pid(task):
    import os
    return os.getpid()


def test_a_kept_pool_serves_the_next_batch_and_a_caller_that_stops_takes_it_down(tmp_path):
    first = {payload for _, ok, payload in pool.run_tasks([1, 2, 3, 4], 2, str(tmp_path), progress=False,
                                                           runner=worker_pid, size=lambda task: 1)}
    second = {payload for _, ok, payload in pool.run_tasks([1, 2, 3, 4], 2, str(tmp_path), progress=False,
                                                            runner=worker_pid, size=lambda task: 1)}
    assert len(first) <= 2 and second <= first
    for _ in pool.run_tasks([1, 2, 3, 4], 2, str(tmp_path), progress=False, runner=worker_pid, size=lambda task: 1):
        break
    assert pool.pool_key(2, str(tmp_path), worker_pid) not in pool._pools
    third = {payload for _, ok, payload in pool.run_tasks([1, 2], 2, str(tmp_path), progress=False,
                                                           runner=worker_pid, size=lambda task: 1)}
    assert not third & first
    pool.close_pools()
    assert not pool._pools


def worker_deck(task):
    from acsent import pool as worker_pool
    return worker_pool._worker.get("deck_text", "none")


def test_each_runner_gets_its_own_workers(tmp_path):
    # arc points leave a deck loaded in the worker, which a runner that loads circuits of its own must never meet
    arcs = {payload for _, ok, payload in pool.run_tasks([1, 2], 2, str(tmp_path), progress=False,
                                                          runner=worker_pid, size=lambda task: 1)}
    other = {payload for _, ok, payload in pool.run_tasks([1, 2], 2, str(tmp_path), progress=False,
                                                           runner=worker_deck, size=lambda task: 1)}
    assert other == {None}
    assert {pool.pool_key(2, str(tmp_path), runner) for runner in (worker_pid, worker_deck)} <= set(pool._pools)
    again = {payload for _, ok, payload in pool.run_tasks([1, 2], 2, str(tmp_path), progress=False,
                                                           runner=worker_pid, size=lambda task: 1)}
    assert again <= arcs
    pool.close_pools()


def cached_entries(build):
    return sum(len([n for n in names if n.endswith(".json")]) for _, _, names in os.walk(build / "cache"))


@pytest.mark.parametrize("stop", [signal.SIGINT, signal.SIGTERM])
def test_a_stopped_run_says_what_is_cached_and_a_rerun_finishes(stop, tmp_path):
    build = tmp_path / "build"
    command = [sys.executable, "-m", "acsent.cli", "lib", "INVx1_ASAP7_75t_R", "--workers", "2", "--build",
               str(build), "--out", str(tmp_path / "inverter.lib")]
    root = os.path.dirname(os.path.dirname(__file__))
    # a shell that starts a job in the background without job control leaves SIGINT ignored in it and its children,
    # so the run gets the default action back
    run = subprocess.Popen(command, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                           preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    # polled by count: a run that ends before ten points are cached fails below; the two leakage states of INVx1 are
    # cached first
    for _ in range(3000):
        if cached_entries(build) >= 10 or run.poll() is not None:
            break
        time.sleep(0.02)
    run.send_signal(stop)
    _, errors = run.communicate(timeout=120)
    assert run.returncode == (130 if stop == signal.SIGINT else 143), errors
    assert "Traceback" not in errors and "Error" not in errors.replace("acsent: stopped", "")
    lines = [line for line in errors.splitlines() if "stopped by" in line]
    assert len(lines) == 1 and re.fullmatch(r"acsent: stopped by SIG(INT|TERM); \d+ points are cached under \S+/cache, "
                                            r"and a rerun takes them up", lines[0]), errors
    kept = int(re.search(r"; (\d+) points", lines[0]).group(1))
    assert kept >= 10
    if stop == signal.SIGTERM:
        # the rerun of the stopped run is the same for either signal, so one of them pays for it
        return
    rerun = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=600)
    assert rerun.returncode == 0, rerun.stderr
    assert (tmp_path / "inverter.lib").exists() and cached_entries(build) > kept
