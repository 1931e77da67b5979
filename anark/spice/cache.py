"""Result cache"""

import dataclasses
import hashlib
import io
import json
import sqlite3
import sys
from contextlib import closing, contextmanager
from pathlib import Path

import numpy as np

from anark.errors import AnarkError
from anark.spice import ngspice
from anark.spice.deck import INCLUDE, include_path, with_path
from anark.spice.ngspice import Result

COLUMNS = ("key", "name", "measures", "vector_names", "vectors", "attempts", "seconds", "path", "digest")

SCHEMA = """
CREATE TABLE IF NOT EXISTS results (
    key TEXT PRIMARY KEY,
    name TEXT NOT NULL,
    measures TEXT NOT NULL,
    vector_names TEXT NOT NULL,
    vectors BLOB NOT NULL,
    attempts INTEGER NOT NULL,
    seconds REAL NOT NULL,
    path TEXT NOT NULL,
    digest TEXT NOT NULL
)
"""


class CacheError(AnarkError):
    pass


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def digest_of(parts):
    digest = hashlib.sha256()
    for part in parts:
        part = part if isinstance(part, bytes) else str(part).encode()
        digest.update(len(part).to_bytes(8, "little") + part)
    return digest.hexdigest()


class Cache:
    def __init__(self, path, models, osdi, version=None):
        self.path = Path(path)
        self.models = Path(models).resolve()
        self.osdi = Path(osdi).resolve()
        self.version = version if version is not None else ngspice.version()

        # Hash the simulator once, since every key shares it
        simulator = hashlib.sha256()
        for part in (file_digest(self.models), file_digest(self.osdi), self.version):
            simulator.update(part.encode() + b"\0")
        self.simulator = simulator.hexdigest()

        # Drop a table of an older schema, whose rows carry no digest
        self.path.parent.mkdir(parents=True, exist_ok=True)
        with self._connect() as connection:
            columns = [row[1] for row in connection.execute("PRAGMA table_info(results)")]
            if columns and "digest" not in columns:
                count = connection.execute("SELECT COUNT(*) FROM results").fetchone()[0]
                print(f"cache {self.path}: dropped the results of an older format without digests ({count} rows),"
                      " so their decks will be simulated again", file=sys.stderr)
                connection.execute("DROP TABLE results")
            connection.execute(SCHEMA)

    @contextmanager
    def _connect(self):
        try:
            with closing(sqlite3.connect(self.path)) as connection, connection:
                yield connection
        except sqlite3.OperationalError as error:
            raise CacheError(f"check that the cache {self.path} can be written and its disk has space ({error})") from None
        except sqlite3.DatabaseError as error:
            raise CacheError(f"delete the damaged cache {self.path} and run again ({error})") from None

    def key(self, deck):
        contents = {path: file_digest(path) for path in deck.files}

        # Name each included file by its content, so that a build folder copied elsewhere still hits
        text = INCLUDE.sub(lambda match: with_path(match, "content:" + contents[include_path(match)]), deck.text)

        parts = [b"simulator", self.simulator, b"deck", text]
        for path in deck.files:
            parts += [b"file", contents[path]]
        return digest_of(parts)

    def get(self, deck):
        return self.lookup(self.key(deck), deck.name)

    def put(self, deck, result):
        self.store(self.key(deck), result)

    def lookup(self, key, name=None):
        with self._connect() as connection:
            row = connection.execute(f"SELECT {', '.join(COLUMNS)} FROM results WHERE key = ?", (key,)).fetchone()
            if row is None:
                return None

            # Drop a row whose content no longer matches its digest
            if row[-1] != digest_of(row[:-1]):
                print(f"cache {self.path}: the result of deck {name or row[1]} does not match its digest,"
                      " so it is dropped and simulated again", file=sys.stderr)
                connection.execute("DELETE FROM results WHERE key = ?", (key,))
                return None

        _, stored_name, measures, vector_names, vectors, attempts, seconds, path, _ = row
        result = Result(stored_name, json.loads(measures), unpack(json.loads(vector_names), vectors), attempts, seconds, path)
        if name is not None and name != stored_name:
            result = dataclasses.replace(result, name=name)
        return result

    def store(self, key, result):
        if not isinstance(result, Result):
            raise TypeError(f"only successful results are cached, not {type(result).__name__}")
        names, blob = pack(result.vectors)
        row = (key, result.name, json.dumps(result.measures), json.dumps(names), blob,
               result.attempts, float(result.seconds), result.path)
        with self._connect() as connection:
            connection.execute(f"INSERT OR REPLACE INTO results ({', '.join(COLUMNS)}) VALUES"
                               f" ({', '.join('?' * len(COLUMNS))})", (*row, digest_of(row)))

    def __len__(self):
        with self._connect() as connection:
            return connection.execute("SELECT COUNT(*) FROM results").fetchone()[0]


def pack(vectors):
    names = list(vectors)
    buffer = io.BytesIO()
    np.savez(buffer, *[np.asarray(vectors[name]) for name in names])
    return names, buffer.getvalue()


def unpack(names, blob):
    with np.load(io.BytesIO(blob), allow_pickle=False) as arrays:
        return {name: arrays[f"arr_{index}"] for index, name in enumerate(names)}
