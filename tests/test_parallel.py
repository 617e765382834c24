import os
import resource
from functools import partial

import pytest

from benches import parallel


def square(value):
    return value * value


def process_id():
    return os.getpid()


def fail(message):
    raise ValueError(message)


def spin(count):
    total = 0
    for index in range(count):
        total += index % 7
    return total


def test_results_by_name():
    found = parallel.run({"two": partial(square, 2), "three": partial(square, 3)})
    assert found == {"two": 4, "three": 9}


def test_tasks_run_outside_the_caller():
    found = parallel.run({index: process_id for index in range(3)})
    assert os.getpid() not in found.values()


@pytest.mark.parametrize("tasks, least, workers", [(3, 1, 1), (3, 2, 2), (1, 2, 1), (5, 9, 5)])
def test_least_workers_on_a_busy_machine(monkeypatch, tmp_path, tasks, least, workers):
    busy = tmp_path / "loadavg"
    busy.write_text("9.00 9.00 9.00 40/900 12345\n")
    monkeypatch.setattr(parallel, "LOAD", busy)
    assert parallel.worker_count(tasks, least) == workers


def test_idle_machine_takes_a_worker_a_task(monkeypatch, tmp_path):
    idle = tmp_path / "loadavg"
    idle.write_text("0.10 0.10 0.10 1/300 12345\n")
    monkeypatch.setattr(parallel, "LOAD", idle)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(8)))
    assert parallel.worker_count(3) == 3
    assert parallel.worker_count(12) == 8


@pytest.mark.parametrize("runnable, free", [(3, 6), (1, 8), (12, 1)])
def test_free_processors_from_the_runnable_count(monkeypatch, tmp_path, runnable, free):
    load = tmp_path / "loadavg"
    load.write_text(f"2.00 1.50 1.00 {runnable}/300 12345\n")
    monkeypatch.setattr(parallel, "LOAD", load)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(8)))
    assert parallel.free_processors() == free


@pytest.mark.parametrize("text", ["", "2.00 1.50 1.00\n", "2.00 1.50 1.00 x/300 1\n"])
def test_unreadable_load_runs_one_at_a_time(monkeypatch, tmp_path, text):
    load = tmp_path / "loadavg"
    load.write_text(text)
    monkeypatch.setattr(parallel, "LOAD", load)
    assert parallel.free_processors() == 1


def test_first_failure_in_order_is_raised_after_all_end(tmp_path):
    marker = tmp_path / "ended"
    tasks = {"first": partial(fail, "first"), "second": partial(fail, "second"), "ends": partial(marker.write_text, "yes")}
    with pytest.raises(ValueError, match="first"):
        parallel.run(tasks)
    assert marker.read_text() == "yes"


def test_children_cpu_reaches_the_caller():
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    parallel.run({"spin": partial(spin, 3_000_000)})
    assert resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime > before


def test_no_tasks():
    assert parallel.run({}) == {}
