"""Confirmation runs in ngspice"""

import pytest

from anark.arcs.confirm import confirm
from anark.spice import Pool
from conftest import kit_bench

CELL = "DHLx1_ASAP7_75t_R"


@pytest.fixture(scope="module")
def latch(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latch")
    kit, _, discovery, bench = kit_bench(folder, CELL)
    pool = Pool(kit.models, kit.osdi, folder / "run", workers=2)
    yield bench, discovery, pool
    pool.close()


def rising_d(discovery, clock=None):
    return [
        event for event in discovery["events"]
        if event["pin"] == "D" and event["edge"] == "rise" and (clock is None or event["before"]["CLK"] == clock)
    ]


def test_false_rejection_is_contradicted(latch):
    print("confirm: a claim that D never moves Q is contradicted once the latch is open")
    bench, discovery, pool = latch
    claim = {"arcs": [], "rejected": [{"related_pin": "D", "edge": "rise", "pin": "Q", "events": rising_d(discovery)}]}
    report = confirm(pool, bench, discovery, claim)
    print(f"confirm: {report}")
    assert len(report) == 1 and not report[0]["agrees"]
    assert "CLK=1" in report[0]["seen"]


def test_closed_latch_alone_shows_nothing(latch):
    print("confirm: with the latch held closed the same claim looks true, so one state is not enough")
    bench, discovery, pool = latch
    claim = {"arcs": [], "rejected": [{"related_pin": "D", "edge": "rise", "pin": "Q", "events": rising_d(discovery, clock=0)}]}
    report = confirm(pool, bench, discovery, claim)
    assert len(report) == 1 and report[0]["agrees"]
