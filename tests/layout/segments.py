"""Resistor strings of becat_array's extracted netlist, grouped for the head-share check."""

import re

TOPS = ("pad", "zq")


def read_devices(path):
    """Resistors (a, b, length) and nfets (d, g, s) of a flat extracted netlist."""
    with open(path) as handle:
        text = handle.read()
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    resistors, nfets = [], []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends", ".end"):
            continue
        head = words[0][0].upper()
        if head == "C":
            continue
        if head != "X":
            raise ValueError(f"{path}: line {number} is not a device: {line}")
        models = [word for word in words if word.startswith("sky130_fd_pr__")]
        if len(models) != 1:
            raise ValueError(f"{path}: line {number} has no kit model: {line}")
        model = models[0]
        pins = words[1:words.index(model)]
        values = dict(word.split("=", 1) for word in words[words.index(model) + 1:] if "=" in word)
        if model == "sky130_fd_pr__res_generic_po":
            if len(pins) != 2 or "l" not in values:
                raise ValueError(f"{path}: line {number}: resistor without two pins and l: {line}")
            try:
                length = float(values["l"])
            except ValueError:
                raise ValueError(f"{path}: line {number}: l is not a number: {line}") from None
            resistors.append((pins[0], pins[1], length))
        elif model == "sky130_fd_pr__nfet_01v8":
            if len(pins) != 4:
                raise ValueError(f"{path}: line {number}: nfet without four pins: {line}")
            nfets.append(tuple(pins[:3]))
        else:
            raise ValueError(f"{path}: line {number}: unexpected model {model}")
    if not resistors or not nfets:
        raise ValueError(f"{path}: no resistors or no transistors")
    return resistors, nfets


def strings(path):
    """One entry an element: (top net, code gate net, segment lengths from the top)."""
    resistors, nfets = read_devices(path)
    live = [r for r in resistors if r[0] != r[1]]  # dummies have both ends on one net
    by_net = {}
    for index, (a, b, _) in enumerate(live):
        by_net.setdefault(a, []).append(index)
        by_net.setdefault(b, []).append(index)
    result = {}
    for drain, gate, source in nfets:
        if gate != "vdd":
            continue
        for top_side, middle in ((drain, source), (source, drain)):
            if top_side not in by_net or top_side in result:
                continue
            codes = {g for d, g, s in nfets if g != "vdd" and middle in (d, s)}
            if len(codes) != 1:
                raise ValueError(f"{path}: upper switch at {top_side} has code gates {sorted(codes)}")
            lengths, net, used = [], top_side, set()
            while net not in TOPS:
                step = [i for i in by_net.get(net, []) if i not in used]
                if len(step) != 1:
                    raise ValueError(f"{path}: string from {top_side} branches or ends at {net}")
                used.add(step[0])
                a, b, length = live[step[0]]
                lengths.append(length)
                net = b if a == net else a
            result[top_side] = (net, codes.pop(), list(reversed(lengths)))
    if not result:
        raise ValueError(f"{path}: no resistor strings found")
    return list(result.values())


def groups(entries):
    """Segment lengths of each group that must share one length, and every segment."""
    found = {"base": [], "bank": [], "replica_legs": [], "all": []}
    for top, gate, lengths in entries:
        found["all"] += lengths
        count = len(lengths)
        if (top, gate, count) in (("pad", "base", 1), ("zq", "replica", 3)):
            found["base"] += lengths
        elif re.fullmatch(r"bank\d", gate) and top == "pad" or re.fullmatch(r"trial\d", gate) and top == "zq":
            found["bank"] += lengths
        elif (top, gate, count) == ("zq", "replica", 2):
            found["replica_legs"] += lengths
    return found


def problems(path, tolerance=0.001, shortest=50.0):
    """Why the extracted array breaks the one-length rule; empty when it holds."""
    found = groups(strings(path))
    messages = []
    for name in ("base", "bank", "replica_legs"):
        lengths = found[name]
        if not lengths:
            messages.append(f"no {name} segments")
        elif max(lengths) - min(lengths) > tolerance:
            messages.append(f"{name} segments from {min(lengths)} to {max(lengths)} um")
    short = [length for length in found["all"] if length < shortest]
    if short:
        messages.append(f"{len(short)} segments under {shortest} um, shortest {min(short)} um")
    return messages
