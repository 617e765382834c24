"""Independent simulations of one bench, each in its own process."""

import multiprocessing
import os
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

LOAD = Path("/proc/loadavg")


def free_processors():
    """Processors that no runnable process holds at this instant, the caller's own counted as free.

    Sign-off runs several benches at once, and more simulators than processors only slow each other,
    so a bench takes the processors that are free when it starts its side-by-side runs."""
    processors = len(os.sched_getaffinity(0))
    try:
        runnable = int(LOAD.read_text().split()[3].split("/")[0])
    except (OSError, IndexError, ValueError):
        return 1
    return max(1, processors - runnable + 1)


def worker_count(tasks, least=1):
    return max(1, min(tasks, max(least, free_processors())))


def run(tasks, least=1):
    """Results by name of the callables in tasks, run in forked worker processes, as many at once as
    processors are free and never fewer than least.

    Every task runs to its end before the first failure, in the order of tasks, is raised, so no
    simulator is left running. A worker runs one task at a time, which keeps each task's count of its
    children's CPU time apart from the others, and the caller's count takes them all once the workers
    are joined."""
    if not tasks:
        return {}
    workers = worker_count(len(tasks), least)
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
        futures = {name: pool.submit(task) for name, task in tasks.items()}
        return gathered(futures)


def run_when_free(tasks, poll=10.0):
    """Results by name of the callables in tasks, each in a forked worker process. The first starts at
    once and each further one when a processor is free, so that a bench's parts go side by side once
    the machine empties without crowding it before. Failures are raised as in run."""
    if not tasks:
        return {}
    names = list(tasks)
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=len(names), mp_context=context) as pool:
        futures = {names[0]: pool.submit(tasks[names[0]])}
        for name in names[1:]:
            while True:
                running = [future for future in futures.values() if not future.done()]
                if not running or free_processors() > 1:
                    break
                wait(running, timeout=poll, return_when=FIRST_COMPLETED)
            futures[name] = pool.submit(tasks[name])

            # a new simulation shows in the runnable count only once it has started
            wait([futures[name]], timeout=poll)
        return gathered(futures)


def gathered(futures):
    """Results by name once every future has ended, or the first failure in the order of futures."""
    results, failures = {}, []
    for name, future in futures.items():
        try:
            results[name] = future.result()
        except Exception as error:
            failures.append(error)
    if failures:
        raise failures[0]
    return results
