"""Simulation decks"""

import os
import re
import string
from dataclasses import dataclass
from pathlib import Path

TEMPLATES = Path(__file__).with_name("decks")

OPTIONS = ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

NAME = re.compile(r"[A-Za-z0-9_.+-]+")
INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)", re.IGNORECASE | re.MULTILINE)


@dataclass(frozen=True)
class Deck:
    name: str
    text: str
    files: tuple = ()
    vectors: tuple = ()

    def __post_init__(self):
        if not NAME.fullmatch(self.name):
            raise ValueError(f"deck name {self.name!r} is not a plain file name")
        object.__setattr__(self, "files", tuple(os.path.abspath(path) for path in self.files))
        object.__setattr__(self, "vectors", tuple(self.vectors))

        # Resolve relative includes here, so that a deck written to a worker folder still finds them
        object.__setattr__(self, "text", INCLUDE.sub(absolute_include, self.text))

        # Check every included file is listed so that the cache key covers it
        for included in included_files(self.text):
            if included not in self.files:
                raise ValueError(f"deck {self.name} includes {included}, which is not in its files")


def absolute_include(match):
    path = match.group(1).strip("\"'")
    if os.path.isabs(path):
        return match.group(0)
    start, end = match.span(1)
    card = match.group(0)
    offset = match.start(0)
    return card[: start - offset] + os.path.abspath(path) + card[end - offset:]


def included_files(text):
    return [os.path.normpath(match.group(1).strip("\"'")) for match in INCLUDE.finditer(text)]


def render(template_name, **fields):
    name = template_name.removesuffix(".sp")
    path = TEMPLATES / f"{name}.sp"
    if not path.is_file():
        raise FileNotFoundError(f"no deck template {path}")
    template = string.Template(path.read_text())
    try:
        return template.substitute(fields)
    except KeyError as missing:
        raise KeyError(f"template {name} needs field {missing.args[0]}") from None


def options_line():
    return OPTIONS
