"""Result cache"""

import dataclasses
import hashlib
import io
import json
import sqlite3
from contextlib import closing
from pathlib import Path

import numpy as np

from anark.spice import ngspice
from anark.spice.ngspice import Result

SCHEMA = """
CREATE TABLE IF NOT EXISTS results (
    key TEXT PRIMARY KEY,
    name TEXT NOT NULL,
    measures TEXT NOT NULL,
    vector_names TEXT NOT NULL,
    vectors BLOB NOT NULL,
    attempts INTEGER NOT NULL,
    seconds REAL NOT NULL,
    path TEXT NOT NULL
)
"""


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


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

        self.path.parent.mkdir(parents=True, exist_ok=True)
        with closing(self._connect()) as connection, connection:
            connection.execute(SCHEMA)

    def _connect(self):
        return sqlite3.connect(self.path)

    def key(self, deck):
        digest = hashlib.sha256()
        parts = [b"simulator", self.simulator.encode(), b"deck", deck.text.encode()]
        for path in deck.files:
            parts += [b"file", Path(path).read_bytes()]
        for part in parts:
            digest.update(len(part).to_bytes(8, "little") + part)
        return digest.hexdigest()

    def get(self, deck):
        return self.lookup(self.key(deck), deck.name)

    def put(self, deck, result):
        self.store(self.key(deck), result)

    def lookup(self, key, name=None):
        with closing(self._connect()) as connection, connection:
            row = connection.execute(
                "SELECT name, measures, vector_names, vectors, attempts, seconds, path FROM results WHERE key = ?",
                (key,),
            ).fetchone()
        if row is None:
            return None
        stored_name, measures, vector_names, vectors, attempts, seconds, path = row
        result = Result(stored_name, json.loads(measures), unpack(json.loads(vector_names), vectors), attempts, seconds, path)
        if name is not None and name != stored_name:
            result = dataclasses.replace(result, name=name)
        return result

    def store(self, key, result):
        if not isinstance(result, Result):
            raise TypeError(f"only successful results are cached, not {type(result).__name__}")
        names, blob = pack(result.vectors)
        with closing(self._connect()) as connection, connection:
            connection.execute(
                "INSERT OR REPLACE INTO results VALUES (?, ?, ?, ?, ?, ?, ?, ?)",
                (key, result.name, json.dumps(result.measures), json.dumps(names), blob,
                 result.attempts, result.seconds, result.path),
            )

    def __len__(self):
        with closing(self._connect()) as connection:
            return connection.execute("SELECT COUNT(*) FROM results").fetchone()[0]


def pack(vectors):
    names = list(vectors)
    buffer = io.BytesIO()
    np.savez(buffer, *[np.asarray(vectors[name]) for name in names])
    return names, buffer.getvalue()


def unpack(names, blob):
    with np.load(io.BytesIO(blob), allow_pickle=False) as arrays:
        return {name: arrays[f"arr_{index}"] for index, name in enumerate(names)}
