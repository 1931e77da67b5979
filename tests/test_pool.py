"""Worker pool tests"""

import multiprocessing
import os
import signal
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from anark.spice import Pool, PoolError
from anark.spice.pool import claim_folder, default_workers
from test_spice import INVERTER, MODELS, OSDI, inverter_deck

# Two workers each run a deck far longer than the test waits, and a third deck stays queued
LONG_RUN = f"""
import sys
from anark.spice import Deck, Pool, options_line

text = '''* long inverter run
.include {INVERTER}
''' + options_line() + '''
.save v(y)
VDD vdd 0 0.7
VSS vss 0 0
VA a 0 PULSE(0 0.7 10p 20p 20p 100p 240p)
X1 vss vdd a y INVx1_TEST
CL y 0 1f
.tran 1p 2u
.end
'''
decks = [Deck(f"long{{index}}", text, files=("{INVERTER}",)) for index in range(3)]
with Pool("{MODELS}", "{OSDI}", sys.argv[1], workers=2) as pool:
    pool.run(decks)
"""

POLLS = 400
POLL_SECONDS = 0.05


def process_table():
    parents = {}
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            fields = stat.read_text().rsplit(")", 1)[1].split()
        except OSError:
            continue
        parents[int(stat.parent.name)] = (int(fields[1]), fields[0])
    return parents


def descendants(pid):
    table = process_table()
    found = []
    level = [pid]
    while level:
        level = [child for child, (parent, _) in table.items() if parent in level]
        found += level
    return found


def alive(pids):
    table = process_table()
    return [pid for pid in pids if pid in table and table[pid][1] != "Z"]


# Settings

@pytest.mark.parametrize("text", ["0", "-1", "2.5", "abc"])
def test_bad_worker_count_is_named(monkeypatch, text):
    print(f"\nsetting ANARK_WORKERS={text}")
    monkeypatch.setenv("ANARK_WORKERS", text)
    with pytest.raises(PoolError) as caught:
        Pool(MODELS, OSDI, "run")
    message = str(caught.value)
    print(message)
    assert "ANARK_WORKERS" in message and repr(text) in message and "at least 1" in message and "\n" not in message


def test_worker_count_limits(monkeypatch):
    print("\nsetting ANARK_WORKERS=1, the least allowed")
    monkeypatch.setenv("ANARK_WORKERS", "1")
    assert default_workers() == 1


# Dead workers

def test_dead_worker_names_run_folder(tmp_path):
    print("\nrunning a deck on a worker that dies as it starts")
    run_root = (tmp_path / "run").resolve()
    context = multiprocessing.get_context("spawn")
    executor = ProcessPoolExecutor(1, mp_context=context, initializer=os._exit, initargs=(1,))
    with executor, Pool(MODELS, OSDI, run_root, executor=executor) as pool:
        with pytest.raises(PoolError) as caught:
            pool.run([inverter_deck("dies")])
    message = str(caught.value)
    print(message)
    assert str(run_root) in message and "run again" in message and "\n" not in message


@pytest.mark.parametrize("signal_number", [signal.SIGTERM, signal.SIGKILL])
def test_workers_end_with_parent(tmp_path, signal_number):
    print(f"\nsending {signal.Signals(signal_number).name} to a process running a pool")
    run_root = tmp_path / "run"
    with open(tmp_path / "output.txt", "w") as output:
        parent = subprocess.Popen([sys.executable, "-c", LONG_RUN, str(run_root)], stdout=output, stderr=output)
    children = []
    try:
        # Wait until both workers have written their decks, without touching their locks
        for _ in range(POLLS):
            if len(list(run_root.glob("w*/long*.sp"))) == 2 or parent.poll() is not None:
                break
            time.sleep(POLL_SECONDS)
        assert parent.poll() is None, (tmp_path / "output.txt").read_text()
        assert sorted(path.parent.name for path in run_root.glob("w*/long*.sp")) == ["w0", "w1"]
        children = descendants(parent.pid)
        commands = [Path(f"/proc/{pid}/cmdline").read_bytes() for pid in children]
        print(f"{len(children)} child processes before the signal")
        assert sum(b"resource_tracker" in command for command in commands) == 1
        assert sum(b"spawn_main" in command for command in commands) == 2

        # Count the children left after the signal
        os.kill(parent.pid, signal_number)
        for _ in range(POLLS):
            if parent.poll() is not None and not alive(children):
                break
            time.sleep(POLL_SECONDS)
        print(f"{len(alive(children))} child processes left after the signal")
        assert parent.poll() is not None and alive(children) == []
        first, first_lock = claim_folder(run_root)
        second, second_lock = claim_folder(run_root)
        assert (first.name, second.name) == ("w0", "w1")
        first_lock.close()
        second_lock.close()
    finally:
        for pid in alive(children) + ([parent.pid] if parent.poll() is None else []):
            os.kill(pid, signal.SIGKILL)
        parent.wait()


class Executor:
    def __init__(self):
        self.calls = []

    def shutdown(self, wait=True, cancel_futures=False):
        self.calls.append((wait, cancel_futures))


@pytest.mark.parametrize("fails", [False, True])
def test_queued_decks_are_dropped_on_an_error(tmp_path, fails):
    print(f"pool: leaving the pool {'by an error' if fails else 'normally'} {'cancels' if fails else 'waits for'} its queue")
    pool = Pool(MODELS, OSDI, tmp_path / "run", workers=1)
    executor = pool.executor = Executor()
    try:
        with pool:
            if fails:
                raise KeyboardInterrupt
    except KeyboardInterrupt:
        pass
    assert executor.calls == [(False, True)] if fails else [(True, False)]
