"""Cell and device records"""

from dataclasses import dataclass, field

from anark.errors import AnarkError


class NetlistError(AnarkError):
    pass


class CellNotFound(NetlistError):
    pass


@dataclass
class Device:
    name: str
    kind: str          # "nmos" or "pmos"
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    nfin: int = 1
    length: float = 2e-8
    fingers: int = 1


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    power: str = "VDD"
    ground: str = "VSS"

    @property
    def nets(self):
        found = set()
        for device in self.devices:
            found.update((device.drain, device.gate, device.source))
        return sorted(found)

    @property
    def signal_ports(self):
        return [port for port in self.ports if port not in (self.power, self.ground)]
