import os
import resource
import subprocess

import pytest

from lovsa import workers


class Owner:
    def __init__(self):
        self.cpu = {"earlier": 1.0}
        self.notes = {}

    def spin(self, name, count):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        subprocess.run(["python3", "-c", f"sum(range({count}))"], check=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = after.ru_utime - before.ru_utime
        self.notes[name] = os.getpid()
        return count

    def fail(self, text):
        raise ValueError(text)


def square(x, offset=0):
    return x * x + offset


def broken(text):
    raise RuntimeError(text)


def test_results_keep_their_order():
    assert workers.call_all([(square, (3,)), (square, (2,), {"offset": 1}), (square, (5,))]) == [9, 5, 25]
    assert workers.call_all([(square, (4,))], workers=1) == [16]
    assert workers.call_all([]) == []


def test_calls_run_in_other_processes():
    owner = Owner()
    workers.call_methods(owner, [("spin", ("a", 10)), ("spin", ("b", 10))], merged=("cpu", "notes"))
    assert os.getpid() not in owner.notes.values()


def test_each_copy_keeps_its_own_records():
    owner = Owner()
    counts = workers.call_methods(owner, [("spin", ("short", 10)), ("spin", ("long", 80_000_000))])
    assert counts == [10, 80_000_000]
    assert set(owner.cpu) == {"earlier", "short", "long"}
    assert owner.cpu["earlier"] == 1.0
    # the long run's CPU is its own, not the short one's added to it or the other way round
    assert owner.cpu["long"] > 3 * owner.cpu["short"]
    assert owner.notes == {}


def test_first_failure_in_order_is_raised_after_all_ran():
    with pytest.raises(RuntimeError, match="first"):
        workers.call_all([(square, (1,)), (broken, ("first",)), (broken, ("second",))])
    owner = Owner()
    with pytest.raises(ValueError, match="bad"):
        workers.call_methods(owner, [("spin", ("a", 10)), ("fail", ("bad",))])


def test_worker_count_must_be_whole_and_positive():
    for count in (0, -1, 2.5, "4"):
        with pytest.raises(ValueError):
            workers.call_all([(square, (1,))], workers=count)


def process_id(_):
    return os.getpid()


def test_worker_count_from_the_environment(monkeypatch):
    monkeypatch.delenv("LOVSA_WORKERS", raising=False)
    assert workers.worker_count() == 4
    monkeypatch.setenv("LOVSA_WORKERS", "2")
    assert workers.worker_count() == 2
    monkeypatch.setenv("LOVSA_WORKERS", "1")
    ids = workers.call_all([(process_id, (n,)) for n in range(3)])
    assert len(set(ids)) == 1 and os.getpid() not in ids
    for text in ("0", "-1", "2.5", "", "four"):
        monkeypatch.setenv("LOVSA_WORKERS", text)
        with pytest.raises(ValueError, match="LOVSA_WORKERS"):
            workers.worker_count()
        with pytest.raises(ValueError, match="LOVSA_WORKERS"):
            workers.call_all([(square, (1,))])
