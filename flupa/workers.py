import multiprocessing
import os
import signal
from concurrent.futures import ProcessPoolExecutor

interrupted = False


def _idle(signum, frame):
    global interrupted
    interrupted = True


def _busy(signum, frame):
    # only the first interrupt stops a job, so that a second one cannot cut its clean-up short
    _idle(signum, frame)
    signal.signal(signal.SIGINT, _idle)
    raise KeyboardInterrupt


def _start():
    signal.signal(signal.SIGINT, _idle)
    signal.pthread_sigmask(signal.SIG_UNBLOCK, {signal.SIGINT})


def _call(job, task):
    if interrupted:
        raise KeyboardInterrupt
    signal.signal(signal.SIGINT, _busy)
    try:
        return job(*task)
    finally:
        signal.signal(signal.SIGINT, _idle)


def _stop(pool):
    pool.shutdown(wait=False, cancel_futures=True)
    for child in multiprocessing.active_children():
        try:
            os.kill(child.pid, signal.SIGINT)
        except ProcessLookupError:
            pass


def spread(job, tasks, jobs, errors, label):
    """Run job(*task) for every task over a pool of one worker per core, or jobs workers.

    Returns the results in task order and one message for each task that raised one of errors.
    An interrupt, or any other exception, cancels the tasks not yet started and interrupts the
    running ones, which clean up after themselves, and is raised again without waiting for them.
    """
    workers = max(1, min(jobs or len(os.sched_getaffinity(0)), len(tasks)))
    results, failures = [], []
    pool = None
    try:
        # the workers are forked with interrupts held back, so that none arrives before they can take it
        signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT})
        try:
            pool = ProcessPoolExecutor(max_workers=workers, initializer=_start)
            futures = [(task, pool.submit(_call, job, task)) for task in tasks]
        finally:
            signal.pthread_sigmask(signal.SIG_UNBLOCK, {signal.SIGINT})
        for task, future in futures:
            try:
                results.append(future.result())
            except errors as error:
                failures.append(f"{label(task)}: {error}")
    except BaseException:
        if pool is not None:
            _stop(pool)
        raise
    pool.shutdown()
    return results, failures
