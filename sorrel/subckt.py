# ======================================================================
# subckt.py  flat extracted subcircuits as the benches read them
# ======================================================================
from dataclasses import dataclass, field

from sorrel import paths
from sorrel.errors import SorrelError, clip


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str


@dataclass
class Subckt:
    name: str
    path: str
    ports: list
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)     # (node, node, ohms)
    capacitors: list = field(default_factory=list)    # (node, node, farads)

    def nodes(self):
        found = set(self.ports)
        for device in self.devices:
            found.update((device.drain, device.gate, device.source, device.body))
        for a, b, _ in self.resistors + self.capacitors:
            found.update((a, b))
        return found

    def require(self, probes):
        """Every node that a bench probes, or one line naming the first
        that the netlist lacks. ngspice would make a floating node of it
        and simulate on."""
        nodes = self.nodes()
        for probe in probes:
            if probe not in nodes:
                raise SorrelError(f"{paths.shown(self.path)}: {self.name} has no net {probe}, "
                                  "which the bench probes")


def net(node):
    """The net that a node belongs to. An extraction with wire resistance
    names the pieces of a net NET__PIECE."""
    return node.split("__", 1)[0]


def value(text, path, number):
    try:
        amount = float(text)
    except ValueError:
        raise SorrelError(f"{path}:{number}: unreadable value {clip(text, 40)}") from None
    if not 0 <= amount < float("inf"):
        raise SorrelError(f"{path}:{number}: value {text} is not a finite non-negative number")
    return amount


def read(path, cell):
    """The ports and elements of one flat subcircuit. Only what an
    extraction writes is read: kit devices, resistors and capacitors."""
    text = paths.read_text(path, "netlist")
    found, inside = None, False
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell and found is None
            if inside:
                found = Subckt(cell, str(path), fields[2:])
            continue
        if keyword.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        kind = fields[0][0].upper()
        if fields[0] == "+":
            raise SorrelError(f"{path}:{number}: continuation lines are not read")
        if kind == "X" and len(fields) >= 6 and fields[5].startswith("sky130_fd_pr__"):
            found.devices.append(Device(fields[0].lower(), *fields[1:6]))
        elif kind == "R" and len(fields) >= 4:
            found.resistors.append((fields[1], fields[2], value(fields[3], path, number)))
        elif kind == "C" and len(fields) >= 4:
            found.capacitors.append((fields[1], fields[2], value(fields[3], path, number)))
        else:
            raise SorrelError(f"{path}:{number}: line not read: {clip(' '.join(fields), 80)}")
    if found is None:
        raise SorrelError(f"{path} has no subcircuit {cell}")
    return found
