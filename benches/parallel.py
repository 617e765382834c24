"""Independent simulations of one bench, each in its own process."""

import multiprocessing
from concurrent.futures import ProcessPoolExecutor


def run(tasks):
    """Results by name of the callables in tasks, each run in a forked process.

    Every task runs to its end before the first failure, in the order of tasks, is raised, so no
    simulator is left running. A process of its own keeps each task's count of its children's CPU
    time apart from the others, and the caller's count takes them all once the processes are joined."""
    if not tasks:
        return {}
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=len(tasks), mp_context=context) as pool:
        futures = {name: pool.submit(task) for name, task in tasks.items()}
        results, failures = {}, []
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except Exception as error:
                failures.append(error)
    if failures:
        raise failures[0]
    return results
