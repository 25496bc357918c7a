import os
from concurrent.futures import ProcessPoolExecutor


def spread(job, tasks, jobs, errors, label):
    """Run job(*task) for every task over a pool of one worker per core, or jobs workers.

    Returns the results in task order and one message for each task that raised one of errors.
    """
    workers = max(1, min(jobs or len(os.sched_getaffinity(0)), len(tasks)))
    results, failures = [], []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [(task, pool.submit(job, *task)) for task in tasks]
        for task, future in futures:
            try:
                results.append(future.result())
            except errors as error:
                failures.append(f"{label(task)}: {error}")
    return results, failures
