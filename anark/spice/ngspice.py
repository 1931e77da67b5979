"""ngspice through libngspice"""

import ctypes
import math
import os
import re
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from anark.errors import AnarkError


LIBRARY = "/usr/local/lib/libngspice.so"

RETRIES = 1
RETRY_OPTION = ".option trtol=0.5"

# Output that 7nm_TT.pm causes on every load
MODEL_ISSUE = re.compile(r"Warning: Model issue on line \d+ :")
MODEL_ECHO = re.compile(r"\.model\s")
MODEL_PARAMETER = re.compile(r"unrecognized parameter \((?:version|coremod|capmod|nseg)\) - ignored")

NOTE = re.compile(r"Note:")

# Operating-point homotopy: its warnings stand only when no stepping method completes
OPERATING_WARNING = re.compile(r"Warning: (singular matrix: +check node \S+|Dynamic gmin stepping failed"
                               r"|True gmin stepping failed)")
OPERATING_DONE = re.compile(r"Note: (Dynamic gmin|True gmin|Source) stepping completed")
TRANSIENT_START = re.compile(r"Initial Transient Solution")
TROUBLE = re.compile(r"error|warning|fail|abort", re.IGNORECASE)
TABLE_ROW = re.compile(r"\S+\s+[-+]?[\d.]+(?:e[-+]?\d+)?", re.IGNORECASE)
NONCONVERGENCE = re.compile(r"time ?step too small|no convergence|iteration limit", re.IGNORECASE)
MEASURE_CARD = re.compile(r"^\s*\.meas(?:ure)?\s+\w+\s+(\S+)", re.IGNORECASE | re.MULTILINE)
MEASURE_VALUE = re.compile(r"(\S+)\s*=\s*(\S+)")
PWL = re.compile(r"\bpwl\s*\(([^)]*)\)", re.IGNORECASE)
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
SCALE = {
    None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}


class SimulationError(AnarkError):
    def __init__(self, path, message, attempts=1):
        super().__init__(str(path), message, attempts)
        self.path = str(path)
        self.message = message
        self.attempts = attempts

    def __str__(self):
        return f"{self.path}: {self.message}"


class LibraryError(AnarkError):
    pass


@dataclass(frozen=True)
class Result:
    name: str
    measures: dict
    vectors: dict = field(default_factory=dict)
    attempts: int = 1
    seconds: float = 0.0
    path: str = ""


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.POINTER(ctypes.c_double)),
        ("v_length", ctypes.c_int),
    ]


SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
ControlledExit = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)


# One libngspice per process, shared by every session in it
class Library:
    def __init__(self, path):
        # Pin OpenMP before libgomp is loaded with the library
        os.environ["OMP_NUM_THREADS"] = "1"
        self.path = path
        try:
            self.handle = ctypes.CDLL(path)
            self.handle.ngSpice_Init
        except (OSError, AttributeError) as error:
            reason = str(error).removeprefix(f"{path}: ")
            raise LibraryError(f"cannot load libngspice from {path} ({reason}). Set ANARK_LIBNGSPICE"
                               " to the path of libngspice.so") from None
        self.handle.ngSpice_Init.argtypes = [
            SendChar, SendStat, ControlledExit, ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p,
        ]
        self.handle.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.handle.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.handle.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.handle.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.lock = threading.RLock()
        self.lines = []
        self.exits = []
        self.osdi = set()

        # Keep the callbacks referenced for the life of the library
        self.callbacks = (SendChar(self._output), SendStat(self._status), ControlledExit(self._exit))
        self.handle.ngSpice_Init(*self.callbacks, None, None, None, None)
        self.command("set num_threads=1")
        self.version = self._banner()

    def _output(self, text, ident, user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, unload, on_quit, ident, user):
        self.exits.append(status)
        return 0

    def command(self, text):
        return self.handle.ngSpice_Command(text.encode())

    def capture(self):
        self.lines = []
        self.exits = []

    def _banner(self):
        self.capture()
        self.command("version -s")
        found = [line.split(None, 1)[-1].strip("* ") for line in self.lines]
        found = [line for line in found if "ngspice" in line or "Date" in line]
        if not found:
            raise RuntimeError(f"{self.path} gave no version string")
        return " ".join(found)

    def load_osdi(self, osdi):
        osdi = str(Path(osdi).resolve())
        if osdi in self.osdi:
            return
        if not Path(osdi).is_file():
            raise FileNotFoundError(f"no OSDI library {osdi}")
        self.capture()
        status = self.command(f"osdi {osdi}")
        trouble = [line for line in self.lines if TROUBLE.search(line)]
        if status or trouble or self.exits:
            raise RuntimeError(f"ngspice could not load {osdi}: {' '.join(trouble)}")
        self.osdi.add(osdi)

    def circuit(self, lines):
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        return self.handle.ngSpice_Circ(array)

    def vector(self, name):
        info = self.handle.ngGet_Vec_Info(name.encode())
        if not info:
            return None
        info = info.contents
        if info.v_realdata:
            return np.ctypeslib.as_array(info.v_realdata, shape=(info.v_length,)).copy()
        if info.v_compdata:
            pairs = np.ctypeslib.as_array(info.v_compdata, shape=(info.v_length, 2)).copy()
            return pairs[:, 0] + 1j * pairs[:, 1]
        return None


_libraries = {}
_libraries_lock = threading.Lock()


def library(path=None):
    path = str(path or os.environ.get("ANARK_LIBNGSPICE") or LIBRARY)
    with _libraries_lock:
        if path not in _libraries:
            _libraries[path] = Library(path)
        return _libraries[path]


def version(path=None):
    return library(path).version


def spice_number(token):
    match = NUMBER.fullmatch(token)
    if not match:
        raise ValueError(token)
    scale = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[scale]


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def check_sources(text):
    """Describe the first PWL source whose times do not increase strictly, if any"""
    for line in logical_lines(text):
        card = line.strip()
        if not card or card[0] not in "VvIi":
            continue
        for match in PWL.finditer(card):
            tokens = match.group(1).replace(",", " ").split()
            try:
                values = [spice_number(token) for token in tokens]
            except ValueError as bad:
                return f"cannot read PWL value {bad.args[0]!r} in: {card}"
            if len(values) < 2 or len(values) % 2:
                return f"PWL needs time and value pairs: {card}"
            times = values[0::2]
            for earlier, later in zip(times, times[1:]):
                if not later > earlier:
                    return f"PWL times do not increase ({earlier:g} then {later:g}): {card}"
    return None


def measure_names(text):
    return [name.lower() for name in MEASURE_CARD.findall(text)]


def judge(lines, expected):
    """Read measures from ngspice's output and list everything that fails the deck"""
    problems = []
    measures = {}
    nonconvergence = False
    in_measures = False
    after_issue = False
    operating = []
    in_transient = False
    for raw in lines:
        stream, _, text = raw.partition(" ")
        if stream not in ("stdout", "stderr"):
            stream, text = "stdout", raw
        text = text.strip()
        if NONCONVERGENCE.search(text):
            nonconvergence = True

        # Hold operating-point warnings until a stepping method converges or the transient starts
        if not in_transient:
            if OPERATING_WARNING.fullmatch(text):
                operating.append(text)
                continue
            if OPERATING_DONE.match(text):
                operating = []
                continue
            if TRANSIENT_START.search(text):
                in_transient = True
                problems += operating
                operating = []

        # Pass the model card's own warnings
        if after_issue and MODEL_ECHO.match(text):
            after_issue = False
            continue
        after_issue = bool(MODEL_ISSUE.fullmatch(text))
        if after_issue or MODEL_PARAMETER.fullmatch(text):
            continue

        if not text or NOTE.match(text):
            continue
        if text.startswith("Measurements for"):
            in_measures = True
            continue
        if stream == "stderr":
            problems.append(text)
            continue
        if in_measures:
            match = MEASURE_VALUE.match(text)
            if match and match.group(1).lower() in expected:
                name, value = match.group(1).lower(), match.group(2)
                try:
                    measures[name] = float(value)
                except ValueError:
                    problems.append(f"measure {name} gave {value!r}")
                continue
        if TROUBLE.search(text) and not TABLE_ROW.fullmatch(text):
            problems.append(text)

    problems += operating

    # Fail every measure that printed no finite value
    for name in expected:
        if name not in measures:
            problems.append(f"measure {name} has no value")
        elif not math.isfinite(measures[name]):
            problems.append(f"measure {name} is {measures[name]}")
    return measures, problems, nonconvergence


class Session:
    def __init__(self, models, osdi, workdir, library_path=None):
        self.models = Path(models).resolve()
        self.osdi = Path(osdi).resolve()
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.model_lines = self.models.read_text().splitlines()
        self.library = library(library_path)
        self.library.load_osdi(self.osdi)
        self.version = self.library.version

        # Let a person rerun any deck here with ngspice -b
        (self.workdir / ".spiceinit").write_text(f"set num_threads=1\nosdi {self.osdi}\n")

    def run(self, deck):
        path = self.workdir / f"{deck.name}.sp"
        expected = measure_names(deck.text)
        text = deck.text
        attempts = 0
        start = time.perf_counter()
        while True:
            attempts += 1
            self._write(path, text)

            # Refuse a non-increasing PWL, which ngspice would replace
            problem = check_sources(text)
            if problem:
                raise SimulationError(path, problem, attempts)

            with self.library.lock:
                try:
                    lines = self._simulate(text)
                    measures, problems, nonconvergence = judge(lines, expected)
                    vectors = {}
                    if not problems:
                        vectors, missing = self._take_vectors(deck.vectors)
                        problems += missing
                finally:
                    self._free()
            if not problems:
                seconds = time.perf_counter() - start
                return Result(deck.name, measures, vectors, attempts, seconds, str(path))
            if nonconvergence and attempts <= RETRIES:
                text = with_option(deck.text, RETRY_OPTION)
                path = self.workdir / f"{deck.name}.retry.sp"
                continue
            message = "; ".join(problems[:20])
            if attempts > 1:
                message = f"{message} (attempt {attempts}, with {RETRY_OPTION})"
            raise SimulationError(path, message, attempts)

    def _write(self, path, text):
        title, body = split_title(text)
        path.write_text("\n".join([title, f".include {self.models}", *body]) + "\n")

    def _simulate(self, text):
        title, body = split_title(text)
        library = self.library
        library.capture()
        status = library.circuit([title, *self.model_lines, *body])
        if status == 0 and not library.exits:
            status = library.command("run")
        lines = list(library.lines)
        if status:
            lines.append(f"stderr ngspice returned status {status}")
        for code in library.exits:
            lines.append(f"stderr ngspice exited with status {code}")
        return lines

    def _take_vectors(self, names):
        vectors = {}
        missing = []
        for name in names:
            values = self.library.vector(name)
            if values is None:
                missing.append(f"no vector {name}")
            else:
                vectors[name] = values
        return vectors, missing

    def _free(self):
        # Destroy the plots too, because remcirc alone keeps every result set
        self.library.command("destroy all")
        self.library.command("remcirc")
        self.library.capture()


def split_title(text):
    lines = text.splitlines()
    if not lines:
        return "", [".end"]
    body = lines[1:]
    if not any(line.strip().lower() == ".end" for line in body):
        body.append(".end")
    return lines[0], body


def with_option(text, option):
    lines = text.splitlines()
    for index in range(len(lines) - 1, 0, -1):
        if lines[index].strip().lower() == ".end":
            return "\n".join(lines[:index] + [option] + lines[index:]) + "\n"
    return "\n".join(lines + [option]) + "\n"
