"""Result cache tests"""

import shutil
import sqlite3
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from anark.spice import Cache, CacheError, Pool, Result
from test_spice import INVERTER, MODELS, OSDI, inverter_deck

VERSION = "ngspice-test"


def stored_result(name="inverter"):
    vectors = {"time": np.linspace(0, 350e-12, 64), "v(y)": np.linspace(0.7, 0, 64)}
    return Result(name, {"fall": 36.015e-12, "rise": 20.5e-12}, vectors, 1, 0.25, f"/run/w0/{name}.sp")


def edit_row(path, column, change):
    with sqlite3.connect(path) as connection:
        key, value = connection.execute(f"SELECT key, {column} FROM results").fetchone()
        connection.execute(f"UPDATE results SET {column} = ? WHERE key = ?", (change(value), key))


def flip_last_byte(blob):
    return blob[:-1] + bytes([blob[-1] ^ 1])


# Row digests

@pytest.mark.parametrize("column, change", [
    ("measures", lambda text: text.replace("3.6015", "3.7015")),
    ("vector_names", lambda text: text.replace("v(y)", "v(a)")),
    ("vectors", flip_last_byte),
    ("attempts", lambda attempts: attempts + 1),
    ("seconds", lambda seconds: seconds * 2),
    ("path", lambda path: path.replace("w0", "w1")),
    ("name", lambda name: name + "_other"),
])
def test_changed_row_is_dropped(tmp_path, capsys, column, change):
    print(f"\nchanging {column} of a cached row")
    path = tmp_path / "INVx1_TEST.tt.sqlite"
    cache = Cache(path, MODELS, OSDI, version=VERSION)
    deck = inverter_deck("inverter")
    cache.put(deck, stored_result())
    assert cache.get(deck).measures["fall"] == 36.015e-12
    capsys.readouterr()

    edit_row(path, column, change)
    assert cache.get(deck) is None
    report = capsys.readouterr().err.strip().splitlines()
    print(report)
    assert len(report) == 1 and "deck inverter" in report[0] and str(path) in report[0]
    assert len(cache) == 0


def test_changed_measure_is_simulated_again(tmp_path, capsys):
    print("\nchanging one digit of a cached measure and running the deck again")
    path = tmp_path / "INVx1_TEST.tt.sqlite"
    cache = Cache(path, MODELS, OSDI)
    deck = inverter_deck("changed")
    with ThreadPoolExecutor(1) as executor, Pool(MODELS, OSDI, tmp_path / "run", cache=cache, executor=executor) as pool:
        first = pool.run([deck])[0]
        edit_row(path, "measures", lambda text: text.replace('"fall": ', '"fall": 1'))
        second = pool.run([deck])[0]
        assert pool.stats.decks_run == 2 and pool.stats.cache_hits == 0
        assert second.measures == first.measures
        assert pool.run([deck])[0].measures == first.measures and pool.stats.cache_hits == 1
    assert "does not match its digest" in capsys.readouterr().err


def test_older_schema_is_dropped(tmp_path, capsys):
    print("\nopening a cache file of the schema without digests")
    path = tmp_path / "INVx1_TEST.tt.sqlite"
    with sqlite3.connect(path) as connection:
        connection.execute("CREATE TABLE results (key TEXT PRIMARY KEY, name TEXT NOT NULL, measures TEXT NOT NULL,"
                           " vector_names TEXT NOT NULL, vectors BLOB NOT NULL, attempts INTEGER NOT NULL,"
                           " seconds REAL NOT NULL, path TEXT NOT NULL)")
        connection.execute("INSERT INTO results VALUES ('k', 'old', '{}', '[]', x'00', 1, 0.5, '/run/old.sp')")
    cache = Cache(path, MODELS, OSDI, version=VERSION)
    report = capsys.readouterr().err.strip().splitlines()
    print(report)
    assert len(report) == 1 and str(path) in report[0] and "older format" in report[0]
    assert len(cache) == 0 and cache.lookup("k") is None

    deck = inverter_deck("inverter")
    cache.put(deck, stored_result())
    assert cache.get(deck).measures == stored_result().measures


# Damaged files

def full_cache(path):
    cache = Cache(path, MODELS, OSDI, version=VERSION)
    for index in range(40):
        cache.store(f"key{index}", stored_result(f"deck{index}"))
    return cache


@pytest.mark.parametrize("damage", ["torn", "garbage"])
def test_damaged_file_names_itself(tmp_path, damage):
    print(f"\nopening a {damage} cache file")
    path = tmp_path / "INVx1_TEST.tt.sqlite"
    full_cache(path)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2] if damage == "torn" else b"not a database\n" * 300)

    with pytest.raises(CacheError) as caught:
        cache = Cache(path, MODELS, OSDI, version=VERSION)
        for index in range(40):
            cache.lookup(f"key{index}")
    message = str(caught.value)
    print(message)
    assert str(path) in message and "delete" in message and "\n" not in message


# Keys

def test_key_follows_content_not_path(tmp_path):
    print("\nkeying the same netlist at two paths")
    cache = Cache(tmp_path / "INVx1_TEST.tt.sqlite", MODELS, OSDI, version=VERSION)
    here = tmp_path / "build" / "netlists" / "inverter.sp"
    there = tmp_path / "copy" / "build" / "netlists" / "inverter.sp"
    for path in (here, there):
        path.parent.mkdir(parents=True)
        shutil.copy(INVERTER, path)
    assert cache.key(inverter_deck("inverter", include=here)) == cache.key(inverter_deck("inverter", include=there))
    assert cache.key(inverter_deck("inverter", include=here)) != cache.key(inverter_deck("inverter", load="1f", include=here))

    print("editing one copy")
    there.write_text(there.read_text().replace("CY Y VSS 0.1f", "CY Y VSS 0.3f"))
    assert cache.key(inverter_deck("inverter", include=here)) != cache.key(inverter_deck("inverter", include=there))
