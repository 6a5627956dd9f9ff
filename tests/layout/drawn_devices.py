"""Devices of a drawn cell with their positions and nets, from Magic's extraction (.ext)."""

import os
import shlex
import subprocess
from dataclasses import dataclass

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = os.environ.get("PDK", "sky130A")


@dataclass
class Device:
    model: str
    x: float          # lower left corner of the device's first tile, um
    y: float
    length: float     # um
    width: float      # um
    gate: str         # first terminal: a transistor's gate, a resistor's or capacitor's first end
    terminals: list   # the other terminals' nets
    substrate: str

    @property
    def centre(self):
        """Centre of a gate drawn with its channel along x, as the layout scripts draw them."""
        return (self.x + self.length / 2, self.y + self.width / 2)

    @property
    def nets(self):
        return [self.gate] + self.terminals


def extract(gds, cell, folder):
    """Flattens CELL of GDS and extracts it in FOLDER with Magic; returns the .ext path."""
    if not os.path.isfile(gds):
        raise OSError(f"{gds} is missing")
    script = os.path.join(folder, "extract.tcl")
    with open(script, "w") as handle:
        handle.write(
            "crashbackups stop\ndrc off\n"
            f"gds read {{{os.path.abspath(gds)}}}\n"
            f"if {{[cellname list exists {cell}] eq 0}} {{ puts stderr \"no cell {cell}\"; quit -noprompt }}\n"
            f"load {cell}\nselect top cell\nflatten flat\nload flat\n"
            "extract no all\nextract all\nquit -noprompt\n")
    rc = os.path.join(PDK_ROOT, PDK, "libs.tech", "magic", f"{PDK}.magicrc")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, script], cwd=folder,
                         stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    path = os.path.join(folder, "flat.ext")
    if run.returncode != 0 or not os.path.isfile(path):
        raise RuntimeError(f"magic did not extract {cell} from {gds}: {run.stderr[-2000:]}")
    return path


def read(path):
    """Every device of a flat .ext file; nets by their label where they have one."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    unit = None
    aliases = {}
    records = []
    for number, line in enumerate(lines, 1):
        try:
            words = shlex.split(line)
        except ValueError:
            raise ValueError(f"{path}: line {number} cannot be read: {line}") from None
        if not words:
            continue
        if words[0] == "scale":
            if len(words) != 4:
                raise ValueError(f"{path}: line {number}: scale needs three numbers: {line}")
            unit = float(words[3]) / 1e8  # the third figure: one unit in 1e-8 um
        elif words[0] == "equiv":
            if len(words) != 3:
                raise ValueError(f"{path}: line {number}: equiv needs two names: {line}")
            aliases.setdefault(words[1], set()).add(words[2])
            aliases.setdefault(words[2], set()).add(words[1])
        elif words[0] == "device":
            records.append((number, line, words))
    if unit is None:
        raise ValueError(f"{path}: no scale line")
    if not records:
        raise ValueError(f"{path}: no devices")

    def name(net):
        """The labelled name of a net: one without '#' or '/', else the first in order."""
        group, todo = {net}, [net]
        while todo:
            for other in aliases.get(todo.pop(), ()):
                if other not in group:
                    group.add(other)
                    todo.append(other)
        labelled = sorted(n for n in group if "#" not in n and "/" not in n)
        return labelled[0] if labelled else sorted(group)[0]

    devices = []
    for number, line, words in records:
        try:
            model = words[2]
            x, y = (float(value) * unit for value in words[3:5])
            float(words[5]), float(words[6])
            index = 7
            values = {}
            while index < len(words) and "=" in words[index]:
                key, value = words[index].split("=", 1)
                values[key] = float(value) * unit
                index += 1
            substrate = words[index]
            # each terminal: net, length along the gate, attributes
            nets = []
            index += 1
            while index < len(words):
                nets.append(name(words[index]))
                int(words[index + 1])
                words[index + 2]
                index += 3
        except (IndexError, ValueError):
            raise ValueError(f"{path}: line {number} is not a whole device record: {line}") from None
        if len(nets) < 2 or "l" not in values or "w" not in values and not model.startswith("sky130_fd_pr__res"):
            raise ValueError(f"{path}: line {number}: device without its terminals, l and w: {line}")
        devices.append(Device(model, x, y, values["l"], values.get("w", 0.0), nets[0], nets[1:], name(substrate)))
    return devices
