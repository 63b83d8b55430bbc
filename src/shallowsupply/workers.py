import multiprocessing
from concurrent.futures import ProcessPoolExecutor


def spread(function, tasks, jobs):
    """function of every task, in order, over at most jobs forked processes."""
    if jobs <= 1 or len(tasks) <= 1:
        return [function(task) for task in tasks]
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=min(jobs, len(tasks)), mp_context=context) as pool:
        return list(pool.map(function, tasks))
