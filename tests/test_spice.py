"""Simulation layer tests"""

import ctypes.util
import multiprocessing
import os
import re
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from anark.kit import kit
from anark.spice import Cache, Deck, LibraryError, Pool, Result, Session, SimulationError, options_line, render
from anark.spice import deck as deck_module
from anark.spice import ngspice
from anark.spice.pool import claim_folder, default_workers

CASES = Path(__file__).parent / "cases"
INVERTER = CASES / "inverter.sp"
MODELS = kit().models
OSDI = kit().osdi

MEASURES = """.meas tran fall trig v(a) val=0.35 rise=1 targ v(y) val=0.35 fall=1
.meas tran rise trig v(a) val=0.35 fall=1 targ v(y) val=0.35 rise=1"""


def inverter_text(load="0.5f", include=INVERTER, extra="", measures=MEASURES, source="PWL(0 0 50p 0 70p 0.7 200p 0.7 220p 0)",
                  save=".save v(a) v(y)"):
    return f"""* inverter, load {load}
.include {include}
{options_line()}
.temp 25
{save}
VDD vdd 0 0.7
VSS vss 0 0
VA a 0 {source}
X1 vss vdd a y INVx1_TEST
CL y 0 {load}
{extra}
.tran 1p 350p
{measures}
.end
"""


def inverter_deck(name, include=INVERTER, vectors=("time", "v(a)", "v(y)"), **fields):
    return Deck(name, inverter_text(include=include, **fields), files=(str(include),), vectors=vectors)


def crossing(time, values, level, rising):
    sign = 1 if rising else -1
    above = sign * (values - level) > 0
    index = int(np.argmax(above[1:] & ~above[:-1])) + 1
    assert above[index] and not above[index - 1], "no crossing in the waveform"
    t0, t1, v0, v1 = time[index - 1], time[index], values[index - 1], values[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def rss_megabytes():
    for line in Path("/proc/self/status").read_text().splitlines():
        if line.startswith("VmRSS"):
            return int(line.split()[1]) / 1024
    raise RuntimeError("no VmRSS in /proc/self/status")


def meet(barrier):
    barrier.wait(120)


def options_in_force(session, deck):
    """Run deck and read back the options that ngspice ran it with"""
    report = []
    free = session._free

    def report_then_free():
        session.library.capture()
        session.library.command("option")
        report.extend(line.partition(" ")[2].strip() for line in session.library.lines)
        free()

    session._free = report_then_free
    try:
        session.run(deck)
    finally:
        del session._free
    values = {"solver": report[report.index("Matrix solver:") + 1]}
    for line in report:
        name, equals, value = line.partition("=")
        if equals:
            values[name.split()[0].lower()] = value.strip()
    return values


def option_applied(values, option):
    name, _, value = option.partition("=")
    if name == "klu":
        return values["solver"] == "KLU"
    if name == "method":
        return values["integration"].lower().startswith(value)
    return float(values[name]) == pytest.approx(ngspice.spice_number(value))


@pytest.fixture(scope="module")
def session(tmp_path_factory):
    print("\nstarting libngspice session")
    return Session(MODELS, OSDI, tmp_path_factory.mktemp("session"))


# Decks and templates

def test_options_line_is_applied(session):
    print("\nreading back the options that ngspice ran the inverter with")
    card, *options = options_line().split()
    assert card == ".option" and options
    applied = options_in_force(session, inverter_deck("options"))
    plain = options_in_force(session, Deck("no_options", inverter_text().replace(options_line(), ""), files=(INVERTER,)))
    for option in options:
        print(f"{option}: {'in force' if option_applied(applied, option) else 'NOT in force'}")
        assert option_applied(applied, option)
    assert [option_applied(plain, option) for option in options] != [True] * len(options)


def test_render_fills_and_refuses_missing_field(tmp_path, monkeypatch):
    print("\nrendering a template")
    (tmp_path / "inverter_check.sp").write_text("* check\nCL y 0 $load\n.tran 1p ${stop}\n.end\n")
    monkeypatch.setattr(deck_module, "TEMPLATES", tmp_path)
    assert render("inverter_check", load="1f", stop="300p") == "* check\nCL y 0 1f\n.tran 1p 300p\n.end\n"
    with pytest.raises(KeyError, match="stop"):
        render("inverter_check", load="1f")
    with pytest.raises(FileNotFoundError):
        render("nokit_template", load="1f")


def test_deck_include_rules(tmp_path, monkeypatch):
    print("\nchecking deck include rules")
    monkeypatch.chdir(CASES.parent)
    relative = Deck("relative", "* t\n.include cases/inverter.sp\n.end\n", files=("cases/inverter.sp",))
    assert relative.text == f"* t\n.include {INVERTER}\n.end\n" and relative.files == (str(INVERTER),)
    with pytest.raises(ValueError, match="not in its files"):
        Deck("unlisted", f"* t\n.include {INVERTER}\n.end\n")
    with pytest.raises(ValueError, match="not in its files"):
        Deck("other", f"* t\n.include {INVERTER}\n.end\n", files=(tmp_path / "inverter.sp",))
    with pytest.raises(ValueError, match="file name"):
        Deck("a/b", "* t\n.end\n")
    assert Deck("listed", f"* t\n.include {INVERTER}\n.end\n", files=[INVERTER]).files == (str(INVERTER),)


def test_check_sources_limits():
    print("\nchecking PWL time rules")
    assert ngspice.check_sources("VA a 0 PWL(0 0 1p 0 1.001p 0.7)") is None
    assert ngspice.check_sources("VA a 0 PWL(0 0 1p 0\n+ 2p 0.7)") is None
    assert "do not increase" in ngspice.check_sources("VA a 0 PWL(0 0 1p 0 1p 0.7)")
    assert "do not increase" in ngspice.check_sources("VA a 0 PWL(0 0 1p 0\n+ 0.9p 0.7)")
    assert "do not increase" in ngspice.check_sources("IA a 0 pwl(0 0 2n 0 1000p 1u)")
    assert "cannot read" in ngspice.check_sources("VA a 0 PWL(0 0 {tr} 0.7)")
    assert "pairs" in ngspice.check_sources("VA a 0 PWL(0 0 1p)")


def test_judge_fixed_list():
    print("\njudging ngspice output against the fixed list")
    model_lines = [
        "stderr Warning: Model issue on line 97 :",
        "stderr .model nmos_rvt bsimcmg_va type=1 version=107 bulkmod=1 igcmod=1 igbmod= ...",
        "stderr unrecognized parameter (version) - ignored",
        "stderr unrecognized parameter (nseg) - ignored",
        "stdout Measurements for Transient Analysis",
        "stdout fall                =  4.373311e-12 targ=  1.143733e-10 trig=  1.100000e-10",
    ]
    measures, problems, nonconvergence = ngspice.judge(model_lines, ["fall"])
    assert measures == {"fall": 4.373311e-12} and problems == [] and not nonconvergence

    unlisted = model_lines[:2] + ["stderr unrecognized parameter (tnom) - ignored"] + model_lines[4:]
    assert ngspice.judge(unlisted, ["fall"])[1] == ["unrecognized parameter (tnom) - ignored"]

    stray_echo = model_lines[2:3] + model_lines[1:2] + model_lines[4:]
    assert len(ngspice.judge(stray_echo, ["fall"])[1]) == 1

    assert ngspice.judge(model_lines, ["fall", "rise"])[1] == ["measure rise has no value"]
    garbled = model_lines[:-1] + ["stdout fall = nan"]
    assert ngspice.judge(garbled, ["fall"])[1] == ["measure fall is nan"]
    text = ngspice.judge(["stderr Error: Transient op failed, timestep too small"], [])
    assert text[1] and text[2]


OPERATING_LINES = [
    "stderr Warning: singular matrix:  check node xdut.clkp",
    "stdout Note: Starting dynamic gmin stepping",
    "stderr Warning: Dynamic gmin stepping failed",
    "stdout Note: Starting true gmin stepping",
    "stderr Warning: True gmin stepping failed",
    "stdout Note: Starting source stepping",
]


@pytest.mark.parametrize("ending,left", [
    (["stdout Note: Source stepping completed"], 0),
    (["stdout Note: Dynamic gmin stepping completed"], 0),
    ([], 3),
    (["stderr Warning: Source stepping failed"], 4),
])
def test_operating_point_stepping(ending, left):
    print(f"\njudging operating-point warnings that end with {ending or 'nothing'}")
    transient = ["stdout Initial Transient Solution", "stdout Measurements for Transient Analysis",
                 "stdout fall                =  4.373311e-12"]
    _, problems, _ = ngspice.judge(OPERATING_LINES + ending + transient, ["fall"])
    print(f"  problems: {problems}")
    assert len(problems) == left
    if left:
        assert "Warning: singular matrix:  check node xdut.clkp" in problems


def test_singular_matrix_in_the_transient_fails():
    print("\njudging a singular matrix after the transient starts, with a stepping note after it")
    lines = ["stdout Initial Transient Solution", "stderr Warning: singular matrix:  check node xdut.m1",
             "stdout Note: Source stepping completed", "stdout Measurements for Transient Analysis",
             "stdout fall                =  4.373311e-12"]
    _, problems, _ = ngspice.judge(lines, ["fall"])
    assert problems == ["Warning: singular matrix:  check node xdut.m1"]


@pytest.mark.parametrize("path", ["/nonexistent/nokit/libngspice.so", shutil.which("ls"), ctypes.util.find_library("c")])
def test_library_path_from_environment(monkeypatch, path):
    print(f"\nloading libngspice from ANARK_LIBNGSPICE={path}")
    monkeypatch.setenv("ANARK_LIBNGSPICE", path)
    with pytest.raises(LibraryError) as caught:
        ngspice.library()
    message = str(caught.value)
    print(message)
    assert "ANARK_LIBNGSPICE" in message and path in message and "\n" not in message
    monkeypatch.setenv("ANARK_LIBNGSPICE", ngspice.LIBRARY)
    assert ngspice.library().path == ngspice.LIBRARY


# Single session

def test_inverter_measured(session):
    print("\nrunning the inverter deck")
    result = session.run(inverter_deck("inverter"))
    time, a, y = (result.vectors[name] for name in ("time", "v(a)", "v(y)"))
    print(f"fall {result.measures['fall'] * 1e12:.3f} ps, rise {result.measures['rise'] * 1e12:.3f} ps")
    assert set(result.measures) == {"fall", "rise"}
    assert result.attempts == 1
    fall = crossing(time, y, 0.35, False) - crossing(time, a, 0.35, True)
    rise = crossing(time, y, 0.35, True) - crossing(time, a, 0.35, False)
    assert result.measures["fall"] == pytest.approx(fall, abs=1e-14)
    assert result.measures["rise"] == pytest.approx(rise, abs=1e-14)
    assert 0 < result.measures["fall"] < 30e-12 and 0 < result.measures["rise"] < 30e-12

    print("rerunning the written deck with ngspice -b")
    written = Path(result.path)
    assert f".include {MODELS}" in written.read_text()
    assert shutil.which("ngspice"), "ngspice command not found"
    output = subprocess.run(["ngspice", "-b", written.name], cwd=written.parent, capture_output=True, text=True).stdout
    for name in ("fall", "rise"):
        printed = re.search(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
        assert printed, f"ngspice -b printed no {name}"
        assert float(printed.group(1)) == pytest.approx(result.measures[name], rel=1e-6)


def test_one_thread(session):
    print("\ncounting threads around a run")
    assert os.environ["OMP_NUM_THREADS"] == "1"
    before = len(os.listdir("/proc/self/task"))
    session.run(inverter_deck("threads"))
    assert len(os.listdir("/proc/self/task")) == before


def test_non_increasing_pwl_fails_before_sending(session, monkeypatch):
    print("\nsending a non-increasing PWL")
    sent = []
    monkeypatch.setattr(session, "_simulate", lambda text: sent.append(text))
    deck = inverter_deck("pwl_back", source="PWL(0 0 100p 0 90p 0.7 200p 0.7)")
    with pytest.raises(SimulationError, match="do not increase") as caught:
        session.run(deck)
    assert sent == []
    assert caught.value.path.endswith("pwl_back.sp") and Path(caught.value.path).is_file()


def test_unlisted_warning_fails(session):
    print("\nrunning a deck with an unlisted warning")
    with pytest.raises(SimulationError, match="itl3") as caught:
        session.run(inverter_deck("warning", extra=".option itl3=1"))
    assert "warning.sp" in str(caught.value)


def test_failed_measure_fails(session):
    print("\nrunning a deck whose measure cannot be taken")
    third = ".meas tran third trig v(a) val=0.35 rise=3 targ v(y) val=0.35 fall=1"
    with pytest.raises(SimulationError, match="third") as caught:
        session.run(inverter_deck("no_third_edge", measures=MEASURES + "\n" + third))
    assert "measure third has no value" in caught.value.message


def test_missing_vector_fails(session):
    print("\nasking for a vector the deck does not have")
    with pytest.raises(SimulationError, match="no vector v\\(nope\\)"):
        session.run(inverter_deck("no_vector", vectors=("time", "v(nope)")))


def test_controlled_exit_fails_and_session_goes_on(session, tmp_path):
    print("\nincluding a missing file")
    missing = tmp_path / "nokit.sp"
    with pytest.raises(SimulationError, match="exited"):
        session.run(inverter_deck("missing_include", include=missing))
    assert session.run(inverter_deck("after_exit")).measures["fall"] > 0


def test_nonconvergence_retries_once(session):
    print("\nrunning a deck that does not converge")
    loop = "B1 o 0 V = v(o) < 0.35 ? 0.7 : 0\nR1 o 0 1k"
    with pytest.raises(SimulationError, match="timestep too small") as caught:
        session.run(inverter_deck("no_convergence", extra=loop))
    assert caught.value.attempts == 2
    assert caught.value.path.endswith("no_convergence.retry.sp")
    retry = Path(caught.value.path).read_text()
    assert retry.count(".option trtol=0.5") == 1
    assert retry.index(".option trtol=0.5") > retry.index(options_line())


def test_retry_result_comes_from_second_attempt(session, monkeypatch):
    print("\nretrying after a first attempt that does not converge")
    sent = []
    simulate = session._simulate

    def flaky(text):
        sent.append(text)
        if len(sent) == 1:
            return ["stderr doAnalyses: TRAN:  Timestep too small; time = 1e-10"]
        return simulate(text)

    monkeypatch.setattr(session, "_simulate", flaky)
    result = session.run(inverter_deck("flaky"))
    assert result.attempts == 2 and len(sent) == 2
    assert ".option trtol=0.5" not in sent[0] and ".option trtol=0.5" in sent[1]


# Cache

def test_cache_follows_included_file(session, tmp_path):
    print("\ncaching against an included file")
    include = tmp_path / "inverter.sp"
    shutil.copy(INVERTER, include)
    cache = Cache(tmp_path / "INVx1_TEST.tt.sqlite", MODELS, OSDI)
    deck = inverter_deck("cached", include=include)

    assert cache.get(deck) is None
    first = session.run(deck)
    cache.put(deck, first)
    hit = cache.get(deck)
    assert hit.measures == first.measures
    assert all(np.array_equal(hit.vectors[name], first.vectors[name]) for name in deck.vectors)
    assert len(cache) == 1

    print("editing the included file under the same name")
    include.write_text(include.read_text().replace("CY Y VSS 0.1f", "CY Y VSS 0.3f"))
    assert cache.get(deck) is None
    second = session.run(deck)
    assert second.measures["fall"] > first.measures["fall"]
    cache.put(deck, second)
    assert cache.get(deck).measures == second.measures and len(cache) == 2

    with pytest.raises(TypeError):
        cache.put(deck, SimulationError("x.sp", "failed"))
    include.unlink()
    with pytest.raises(FileNotFoundError):
        cache.get(deck)


def test_cache_key_covers_simulator(tmp_path):
    print("\nkeying on models, OSDI and version")
    models = tmp_path / "7nm_TT.pm"
    shutil.copy(MODELS, models)
    deck = inverter_deck("key")
    reference = Cache(tmp_path / "a.sqlite", MODELS, OSDI)
    assert "ngspice" in reference.version
    assert Cache(tmp_path / "b.sqlite", MODELS, OSDI).key(deck) == reference.key(deck)
    assert Cache(tmp_path / "c.sqlite", MODELS, OSDI, version="ngspice-0").key(deck) != reference.key(deck)
    models.write_text(models.read_text() + "\n* edited\n")
    assert Cache(tmp_path / "d.sqlite", models, OSDI).key(deck) != reference.key(deck)


# Pool

def test_default_workers(monkeypatch):
    print("\nworkers: the environment first, else the cores this process may use")
    monkeypatch.setenv("ANARK_WORKERS", "3")
    assert default_workers() == 3
    monkeypatch.delenv("ANARK_WORKERS")
    assert default_workers() == len(os.sched_getaffinity(0))


def test_pool_two_workers(tmp_path):
    print("\nrunning decks in two workers")
    loads = ["0.2f", "0.4f", "0.8f", "1.6f", "3.2f", "6.4f"]
    decks = [inverter_deck(f"load{index}", load=load) for index, load in enumerate(loads)]
    cache = Cache(tmp_path / "INVx1_TEST.tt.sqlite", MODELS, OSDI)

    # Hold both workers at a barrier, so that one cannot take every deck before the other starts
    context = multiprocessing.get_context("spawn")
    barrier = context.Barrier(2)
    executor = ProcessPoolExecutor(2, mp_context=context, initializer=meet, initargs=(barrier,))
    with executor, Pool(MODELS, OSDI, tmp_path / "run", cache=cache, executor=executor) as pool:
        results = pool.run(decks)
        falls = [result.measures["fall"] for result in results]
        print("fall delays (ps):", [round(fall * 1e12, 3) for fall in falls])
        assert [result.name for result in results] == [deck.name for deck in decks]
        assert falls == sorted(falls) and len(set(falls)) == len(falls)

        folders = {outcome.process: outcome.folder for outcome in pool.outcomes}
        for outcome in pool.outcomes:
            assert folders[outcome.process] == outcome.folder
            assert Path(outcome.value.path).parent == Path(outcome.folder)
        print("worker folders:", sorted(folders.values()))
        assert len(folders) == 2 and len(set(folders.values())) == 2
        assert sorted(Path(folder).name for folder in folders.values()) == ["w0", "w1"]
        assert pool.stats.decks_run == 6 and pool.stats.cache_hits == 0 and pool.stats.core_seconds > 0
        assert set(dict(pool.stats)) == {"decks_run", "cache_hits", "failures", "core_seconds"}

        print("rerunning from the cache with one new deck and one failing deck")
        bad = inverter_deck("bad", extra=".option itl3=1")
        again = pool.run([decks[2], bad, inverter_deck("load6", load="12.8f"), decks[0]], errors="return")
        assert again[0].measures == results[2].measures and again[3].measures == results[0].measures
        assert isinstance(again[1], SimulationError) and isinstance(again[2], Result)
        assert again[2].measures["fall"] > falls[-1]
        assert pool.stats.cache_hits == 2 and pool.stats.decks_run == 8 and pool.stats.failures == 1
        assert len(cache) == 7

        with pytest.raises(SimulationError, match="itl3"):
            pool.run([decks[1], bad])
        with pytest.raises(ValueError):
            pool.run(decks, errors="ignore")


def test_default_executor_keeps_order(tmp_path):
    print("\nrunning decks on the default executor")
    decks = [inverter_deck("heavy", load="2f"), inverter_deck("light", load="0.2f")]
    with Pool(MODELS, OSDI, tmp_path / "run", workers=2) as pool:
        results = pool.run(decks)
        assert isinstance(pool.executor, ProcessPoolExecutor)
    assert pool.executor is None
    assert [result.name for result in results] == ["heavy", "light"]
    assert results[0].measures["fall"] > results[1].measures["fall"]


def test_worker_folders_are_locked(tmp_path):
    print("\nclaiming worker folders")
    first, first_lock = claim_folder(tmp_path)
    second, second_lock = claim_folder(tmp_path)
    assert (first.name, second.name) == ("w0", "w1")
    first_lock.close()
    third, third_lock = claim_folder(tmp_path)
    assert third.name == "w0"
    second_lock.close()
    third_lock.close()


def test_pool_takes_any_executor(tmp_path):
    print("\nrunning decks on a thread executor")
    decks = [inverter_deck("heavy", load="2f"), inverter_deck("light", load="0.2f")]
    with ThreadPoolExecutor(1) as executor:
        with Pool(MODELS, OSDI, tmp_path / "run", executor=executor) as pool:
            results = pool.run(decks)
        assert [result.name for result in results] == ["heavy", "light"]
        assert results[0].measures["fall"] > results[1].measures["fall"]
        assert executor.submit(len, "open").result() == 4


# Memory

def test_memory_bounded_over_200_decks(session):
    print("\nrunning 200 decks in one session")
    deck = inverter_deck("memory", vectors=(), save="")
    for _ in range(10):
        session.run(deck)
    start = rss_megabytes()
    for count in range(1, 201):
        result = session.run(deck)
        if count % 50 == 0:
            print(f"{count} decks, RSS growth {rss_megabytes() - start:.2f} MB")
    assert result.measures["fall"] > 0

    # Saving every node makes the growth without destroy all about 9 MB over 200 decks, against 0.04 MB with it
    assert rss_megabytes() - start < 2.0
