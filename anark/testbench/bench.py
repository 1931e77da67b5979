"""Transient decks for one cell"""

from dataclasses import dataclass

from anark.spice import Deck, options_line, render
from anark.testbench.stimulus import PS, Stimulus, node

FF = 1e-15

# Largest time step. In runs of 2026-12-19 on DFFHQNx2 it moved four constraint limits by 0.2 ps
# at most against 2 ps, and two delays by under 0.1 ps against 1 ps.
STEP = 5 * PS


@dataclass
class Thresholds:
    delay: float = 0.5
    slew_low: float = 0.1
    slew_high: float = 0.9

    @classmethod
    def from_header(cls, header):
        pairs = [
            ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall"),
            ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"),
            ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"),
        ]
        values = []
        for names in pairs:
            missing = [name for name in names if name not in header]
            if missing:
                raise ValueError(f"kit header lacks {missing}")
            found = {float(header[name]) for name in names}
            if len(found) != 1:
                raise ValueError(f"unequal thresholds {names}: {sorted(found)}")
            values.append(found.pop() / 100)
        return cls(*values)


def deck_name(title):
    return "".join(character if character.isalnum() or character in "._-" else "_" for character in title)


def settle_time(load):
    return 150 * PS + 8 * PS * (load / FF)


class Bench:
    def __init__(self, cell, netlist, corner, thresholds, inputs=None):
        self.cell = cell
        self.netlist = str(netlist)
        self.corner = corner
        self.thresholds = thresholds
        self.inputs = list(inputs) if inputs is not None else list(cell.signal_ports)

    def stimulus(self, inputs):
        return Stimulus(list(inputs), self.corner.vdd)

    def nodes(self):
        names = []
        for port in self.cell.ports:
            if port == self.cell.power:
                names.append("vdd")
            elif port == self.cell.ground:
                names.append("vss")
            else:
                names.append(node(port))
        return " ".join(names)

    def deck(self, title, stimulus, loads, measures, saves, step=STEP, placed=(), stop=None, vectors=()):
        sources, edges, steps_end = stimulus.sources(placed=placed)
        stop = stop or steps_end
        load_lines = [f"cl_{node(pin)} {node(pin)} 0 {value:.6g}" for pin, value in loads.items()]
        text = render(
            "transient",
            title=title,
            netlist=self.netlist,
            options=options_line(),
            temp=f"{self.corner.temp:g}",
            vdd=f"{self.corner.vdd:g}",
            sources=sources,
            nodes=self.nodes(),
            cell=self.cell.name,
            loads="\n".join(load_lines),
            saves=" ".join(saves),
            step=f"{step:.3g}",
            stop=f"{stop:.6g}",
            measures="\n".join(measures(edges, stop)),
        )
        deck = Deck(name=deck_name(title), text=text, files=(self.netlist,), vectors=tuple(vectors))
        return deck, edges, stop

    def level(self, fraction):
        return fraction * self.corner.vdd

    def crossing_measures(self, name, output, direction, start):
        word = "RISE" if direction == "rise" else "FALL"
        low, high = self.thresholds.slew_low, self.thresholds.slew_high
        out = f"v({node(output)})"
        return [
            f".meas tran {name}_pre FIND {out} AT={start:.6g}",
            f".meas tran {name}_t50 WHEN {out}={self.level(self.thresholds.delay):.6g} {word}=1 TD={start:.6g}",
            f".meas tran {name}_tlo WHEN {out}={self.level(low):.6g} {word}=1 TD={start:.6g}",
            f".meas tran {name}_thi WHEN {out}={self.level(high):.6g} {word}=1 TD={start:.6g}",
        ]

    def window_measures(self, name, output, start, stop):
        out = f"v({node(output)})"
        return [
            f".meas tran {name}_pre FIND {out} AT={start:.6g}",
            f".meas tran {name}_max MAX {out} FROM={start:.6g} TO={stop:.6g}",
            f".meas tran {name}_min MIN {out} FROM={start:.6g} TO={stop:.6g}",
            f".meas tran {name}_end FIND {out} AT={stop:.6g}",
        ]
