"""Devices, nets and ports of a drawn cell, read from Magic's flat extraction (.ext)."""

import os
import shlex
import subprocess
from dataclasses import dataclass, field

MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                       "libs.tech", "magic", os.environ.get("PDK", "sky130A") + ".magicrc")
# Magic 8.3 writes lscale in units of 1e-8 um (500000 for its 5 nm grid)
LSCALE_UM = 1e-8


@dataclass
class Device:
    kind: str            # msubckt, rsubckt, csubckt
    model: str
    x: float             # lower left of the device's first tile, um
    y: float
    parameters: dict     # l, w and others, um where they are lengths
    substrate: str
    terminals: list      # msubckt: gate, source, drain; rsubckt: body, end, end; csubckt: top, bottom

    def ends(self):
        """The two nets a resistor joins, or a MOSFET's source and drain."""
        return self.terminals[1], self.terminals[2]

    @property
    def gate(self):
        """The first terminal: a MOSFET's gate."""
        return self.terminals[0]

    @property
    def nets(self):
        return list(self.terminals)

    @property
    def length(self):
        return self.parameters.get("l", 0.0)

    @property
    def width(self):
        return self.parameters.get("w", 0.0)

    @property
    def centre(self):
        """Centre of a gate drawn with its channel along x, as the layout scripts draw them."""
        return (self.x + self.length / 2, self.y + self.width / 2)


@dataclass
class Extraction:
    devices: list = field(default_factory=list)
    ports: dict = field(default_factory=dict)    # name: (x1, y1, x2, y2, layer), um
    nodes: dict = field(default_factory=dict)    # name: (x, y, type, area um2, perimeter um)

    def of_model(self, text):
        return [device for device in self.devices if text in device.model]


def extract(gds, cell, folder):
    """Runs Magic on a GDS in folder (a scratch one) and returns the path of its flat .ext."""
    if not os.path.isfile(gds):
        raise FileNotFoundError(f"{gds} is missing")
    script = os.path.join(folder, "extract.tcl")
    with open(script, "w") as handle:
        handle.write(f"crashbackups stop\ndrc off\ngds read {{{os.path.abspath(gds)}}}\n"
                     f"if {{[cellname list exists {cell}] eq 0}} {{ puts \"no cell {cell}\"; quit -noprompt }}\n"
                     f"load {cell}\nflatten {cell}_flat\nload {cell}_flat\nextract do local\nextract all\n"
                     "puts \"EXTRACTED\"\nquit -noprompt\n")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script],
                         cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    path = os.path.join(folder, f"{cell}_flat.ext")
    if "EXTRACTED" not in run.stdout or not os.path.isfile(path):
        raise RuntimeError(f"magic did not extract {cell} from {gds}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return path


def _number(word, path, number):
    try:
        return float(word)
    except ValueError:
        raise ValueError(f"{path}: line {number}: '{word}' is not a number") from None


def read(path):
    """The devices, ports and nodes of a flat .ext file; a line it cannot read is an error."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    extraction = Extraction()
    unit = None
    aliases = {}
    for number, line in enumerate(lines, 1):
        try:
            words = shlex.split(line)
        except ValueError:
            raise ValueError(f"{path}: line {number} has an open quote: {line}") from None
        if not words:
            continue
        key = words[0]
        if key == "scale":
            if len(words) != 4:
                raise ValueError(f"{path}: line {number}: scale needs three numbers: {line}")
            unit = _number(words[3], path, number) * LSCALE_UM
            if unit <= 0:
                raise ValueError(f"{path}: line {number}: scale is not positive")
        elif key in ("port", "node", "device") and unit is None:
            raise ValueError(f"{path}: line {number}: {key} before the scale line")
        elif key == "port":
            if len(words) != 8:
                raise ValueError(f"{path}: line {number}: port needs a name, number, rectangle and layer: {line}")
            x1, y1, x2, y2 = (_number(word, path, number) * unit for word in words[3:7])
            extraction.ports[words[1]] = (x1, y1, x2, y2, words[7])
        elif key == "node":
            # node name resistance capacitance x y type, then area and perimeter by layer
            if len(words) < 9 or len(words[7:]) % 2:
                raise ValueError(f"{path}: line {number}: node is cut short: {line}")
            x, y = (_number(word, path, number) * unit for word in words[4:6])
            pairs = [(_number(a, path, number), _number(p, path, number)) for a, p in zip(words[7::2], words[8::2])]
            area, perimeter = next(((a * unit * unit, p * unit) for a, p in pairs if a > 0), (0.0, 0.0))
            extraction.nodes[words[1]] = (x, y, words[6], area, perimeter)
        elif key == "equiv":
            if len(words) != 3:
                raise ValueError(f"{path}: line {number}: equiv needs two names: {line}")
            aliases.setdefault(words[1], set()).add(words[2])
            aliases.setdefault(words[2], set()).add(words[1])
        elif key == "device":
            extraction.devices.append(_device(words, unit, path, number, line))
    if unit is None:
        raise ValueError(f"{path}: no scale line")
    if not extraction.devices:
        raise ValueError(f"{path}: no devices")
    for device in extraction.devices:
        device.terminals = [_labelled(net, aliases) for net in device.terminals]
        device.substrate = _labelled(device.substrate, aliases)
    return extraction


def _labelled(net, aliases):
    """A net's labelled name among its equivalents: one without '#' or '/', else the first in order."""
    group, todo = {net}, [net]
    while todo:
        for other in aliases.get(todo.pop(), ()):
            if other not in group:
                group.add(other)
                todo.append(other)
    labelled = sorted(name for name in group if "#" not in name and "/" not in name)
    return labelled[0] if labelled else sorted(group)[0]


def _device(words, unit, path, number, line):
    if len(words) < 8:
        raise ValueError(f"{path}: line {number}: device is cut short: {line}")
    kind, model = words[1], words[2]
    x, y = (_number(word, path, number) * unit for word in words[3:5])
    _number(words[5], path, number)
    _number(words[6], path, number)
    rest = words[7:]
    parameters = {}
    while rest and "=" in rest[0]:
        name, value = rest.pop(0).split("=", 1)
        parameters[name] = _number(value, path, number) * (unit if name in ("l", "w") else 1.0)
    if not rest:
        raise ValueError(f"{path}: line {number}: device has no substrate: {line}")
    substrate = rest.pop(0)
    if len(rest) % 3 or not rest:
        raise ValueError(f"{path}: line {number}: terminals are not name, length and attributes: {line}")
    terminals = rest[0::3]
    for length in rest[1::3]:
        _number(length, path, number)
    expected = {"msubckt": 3, "rsubckt": 3, "csubckt": 2}
    if kind in expected and len(terminals) != expected[kind]:
        raise ValueError(f"{path}: line {number}: {kind} with {len(terminals)} terminals: {line}")
    return Device(kind, model, x, y, parameters, substrate, terminals)
