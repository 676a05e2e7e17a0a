"""Independent simulations of one bench run side by side, each in a forked process of its own.

Each call runs in its own worker process, which runs its simulations one at a time in their own folders, so
that the CPU seconds a call reads from its children are its own. The number of workers is four unless
LOVSA_WORKERS gives another whole number, for a machine shared with other runs."""

import multiprocessing
import os
from concurrent import futures

WORKERS = 4


def worker_count():
    """LOVSA_WORKERS as a whole number of at least 1, or WORKERS when it is not set."""
    text = os.environ.get("LOVSA_WORKERS")
    if text is None:
        return WORKERS
    if not text.strip().isdigit() or int(text) < 1:
        raise ValueError(f"LOVSA_WORKERS must be a whole number of at least 1, not {text!r}")
    return int(text)


def _call(function, args, kwargs):
    return function(*args, **kwargs)


def _method(owner, name, args, kwargs):
    return getattr(owner, name)(*args, **kwargs), owner


def call_all(calls, workers=None):
    """Results of calls, a list of (function, args) or (function, args, kwargs) whose functions and arguments
    can be pickled, in the order given. Every call runs to its end; the first failure in that order is raised."""
    calls = [tuple(call) + ({},) * (3 - len(call)) for call in calls]
    if not calls:
        return []
    if workers is None:
        workers = worker_count()
    if not isinstance(workers, int) or workers < 1:
        raise ValueError(f"workers must be a whole number of at least 1, not {workers!r}")
    context = multiprocessing.get_context("fork")
    with futures.ProcessPoolExecutor(max_workers=min(workers, len(calls)), mp_context=context) as pool:
        pending = [pool.submit(_call, function, args, kwargs) for function, args, kwargs in calls]
        futures.wait(pending)
    return [future.result() for future in pending]


def call_methods(owner, calls, workers=None, merged=("cpu",)):
    """Results of calls of owner's methods, a list of (name, args) or (name, args, kwargs), each run on a copy
    of owner in its own process, in the order given. The dicts of owner named in merged take the entries each
    copy holds at the end of its call, so that per-run records such as CPU seconds are kept."""
    jobs = [(_method, (owner, call[0], tuple(call[1]), dict(call[2]) if len(call) > 2 else {})) for call in calls]
    results = []
    for result, copy in call_all(jobs, workers):
        for name in merged:
            getattr(owner, name).update(getattr(copy, name))
        results.append(result)
    return results
