"""Cell area from the kit's LEF"""

import re
from pathlib import Path

from anark.errors import AnarkError
from anark.kit import flavour_of, kit as find_kit


class LefError(AnarkError):
    pass


_SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;")


def lef_path(flavour="R", flow_home=None):
    if flow_home is None:
        flow_home = find_kit(flavour=flavour).flow_home
    folder = Path(flow_home) / "platforms" / "asap7" / "lef"

    # Take the 1x cell LEF, whose sizes are in microns
    found = sorted(folder.glob(f"asap7sc7p5t_28_{flavour}_1x_*.lef"))
    if len(found) != 1:
        raise LefError(f"expected one asap7sc7p5t_28_{flavour}_1x_*.lef under {folder}, found {len(found)}")
    return found[0]


def cell_size(cell, lef=None):
    path = Path(lef) if lef is not None else lef_path(flavour_of(cell))
    if not path.is_file():
        raise LefError(f"{path}: no such LEF file")
    inside = False
    size = None
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            if words[0] == "MACRO" and len(words) > 1 and words[1] == cell:
                inside = True
                continue
            if not inside:
                continue
            if words[0] == "END" and len(words) > 1 and words[1] == cell:
                break
            match = _SIZE.match(line)
            if match:
                try:
                    size = (float(match.group(1)), float(match.group(2)))
                except ValueError:
                    raise LefError(f"{path}:{number}: bad SIZE line {line.strip()!r}") from None
    if not inside:
        raise LefError(f"{path}: no MACRO {cell}")
    if size is None:
        raise LefError(f"{path}: MACRO {cell} has no SIZE")
    if size[0] <= 0 or size[1] <= 0:
        raise LefError(f"{path}: MACRO {cell} has size {size[0]} by {size[1]}")
    return size


def cell_area(cell, lef=None):
    """Area in square microns, width times height of the cell's MACRO."""
    width, height = cell_size(cell, lef)
    return round(width * height, 9)
