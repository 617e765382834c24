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


def test_each_task_in_its_own_process():
    found = parallel.run({index: process_id for index in range(3)})
    assert len(set(found.values())) == 3
    assert os.getpid() not in found.values()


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
