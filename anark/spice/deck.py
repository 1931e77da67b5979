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
    return with_path(match, os.path.abspath(path))


def with_path(match, path):
    """The include card of an INCLUDE match with its file replaced by path"""
    text = match.string
    return text[match.start(0): match.start(1)] + path + text[match.end(1): match.end(0)]


def include_path(match):
    return os.path.normpath(match.group(1).strip("\"'"))


def included_files(text):
    return [include_path(match) for match in INCLUDE.finditer(text)]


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
