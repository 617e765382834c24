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


def stamp(path, label, seconds):
    import time
    with open(path, "a") as handle:
        handle.write(f"{label} start {time.monotonic():.4f}\n")
    time.sleep(seconds)
    with open(path, "a") as handle:
        handle.write(f"{label} end {time.monotonic():.4f}\n")
    return label


def spans(path):
    found = {}
    for line in path.read_text().splitlines():
        label, event, moment = line.split()
        found.setdefault(label, {})[event] = float(moment)
    return found


def overlapping(found):
    ordered = sorted(found.values(), key=lambda span: span["start"])
    return any(later["start"] < earlier["end"] for earlier, later in zip(ordered, ordered[1:]))


def test_busy_machine_runs_the_tasks_one_after_another(monkeypatch, tmp_path):
    monkeypatch.setattr(parallel, "free_processors", lambda: 1)
    log = tmp_path / "log"
    found = parallel.run_when_free({index: partial(stamp, log, index, 0.3) for index in range(3)}, poll=0.05)
    assert found == {0: 0, 1: 1, 2: 2}
    assert not overlapping(spans(log))


def test_free_processors_start_the_tasks_side_by_side(monkeypatch, tmp_path):
    monkeypatch.setattr(parallel, "free_processors", lambda: 8)
    log = tmp_path / "log"
    parallel.run_when_free({index: partial(stamp, log, index, 0.5) for index in range(3)}, poll=0.05)
    assert overlapping(spans(log))


def test_waiting_tasks_start_when_the_machine_frees(monkeypatch, tmp_path):
    answers = iter([1, 1, 8, 8, 8, 8])
    monkeypatch.setattr(parallel, "free_processors", lambda: next(answers, 8))
    log = tmp_path / "log"
    parallel.run_when_free({index: partial(stamp, log, index, 1.0) for index in range(2)}, poll=0.05)
    found = spans(log)
    assert found["1"]["start"] < found["0"]["end"]


def test_failure_after_every_task_has_run(monkeypatch, tmp_path):
    monkeypatch.setattr(parallel, "free_processors", lambda: 1)
    log = tmp_path / "log"
    with pytest.raises(ValueError, match="broken"):
        parallel.run_when_free({0: partial(fail, "broken"), 1: partial(stamp, log, 1, 0.1)}, poll=0.05)
    assert "end" in spans(log)["1"]
    assert parallel.run_when_free({}) == {}
