"""Merges a flat extracted netlist's parallel MOSFET fingers into one kit device each.

Fingers whose gate, bulk, model, w and l agree and whose drain and source
are the same two nets become one instance with mult = m = k. The kit's
MOSFETs draw mismatch as sigma / sqrt(l w mult), so one draw for k fingers
has the spread of their mean, and m carries the current. Junction areas and
perimeters are averaged, so that m times them keeps the drawn totals.
Capacitors, resistors and every other line pass unchanged.

    python3 scripts/merge_parallel_devices.py EXTRACTED.spice MERGED.spice
"""
import argparse
import sys

KIT_MOSFETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
               "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_lvt")
AREAS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class MergeError(Exception):
    pass


def logical_lines(text):
    """Lines with their '+' continuations joined, numbered from 1."""
    lines = []
    for number, line in enumerate(text.split("\n"), start=1):
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"line {number} continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.rstrip()))
    return lines


def parse_mosfet(number, line):
    """(name, drain, gate, source, bulk, model, parameters) of a kit MOSFET line, or None."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "Xx" or words[5] not in KIT_MOSFETS:
        return None
    name, drain, gate, source, bulk, model = words[:6]
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise MergeError(f"line {number}: '{word}' is not name=value")
        key = key.lower()
        if key in ("m", "mult", "nf"):
            raise MergeError(f"line {number}: {name} already carries {key}, which this merge would multiply")
        try:
            parameters[key] = float(value)
        except ValueError:
            raise MergeError(f"line {number}: {key}={value} is not a number") from None
    for key in ("w", "l") + AREAS:
        if key not in parameters:
            raise MergeError(f"line {number}: {name} has no {key}")
    return name, drain, gate, source, bulk, model, parameters


def merge(text):
    """The merged netlist's text and (devices before, devices after)."""
    out = []
    groups = {}
    inside = False
    before = after = 0
    for number, line in logical_lines(text):
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            if inside:
                raise MergeError(f"line {number}: .subckt inside a subcircuit")
            inside = True
            groups = {}
            out.append(line)
            continue
        if lowered.startswith(".ends"):
            if not inside:
                raise MergeError(f"line {number}: .ends without .subckt")
            for (drain, gate, source, bulk, model, w, l), fingers in groups.items():
                name = fingers[0][0]
                k = len(fingers)
                sums = dict.fromkeys(AREAS, 0.0)
                for _, flipped, parameters in fingers:
                    for key in AREAS:
                        sums[SWAPPED[key] if flipped else key] += parameters[key]
                areas = " ".join(f"{key}={sums[key] / k:.6g}" for key in AREAS)
                out.append(f"{name} {drain} {gate} {source} {bulk} {model} {areas} w={w:g} l={l:g} mult={k} m={k}")
            after += len(groups)
            inside = False
            out.append(line)
            continue
        device = parse_mosfet(number, line) if inside else None
        if device is None:
            out.append(line)
            continue
        before += 1
        name, drain, gate, source, bulk, model, parameters = device
        flipped = False
        key = (drain, gate, source, bulk, model, parameters["w"], parameters["l"])
        swapped = (source, gate, drain, bulk, model, parameters["w"], parameters["l"])
        if key not in groups and swapped in groups:
            key, flipped = swapped, True
        groups.setdefault(key, []).append((name, flipped, parameters))
    if inside:
        raise MergeError("the netlist ends inside a subcircuit")
    if before == 0:
        raise MergeError("no kit MOSFET in the netlist")
    return "\n".join(out) + "\n", (before, after)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("extracted")
    parser.add_argument("merged")
    options = parser.parse_args(argv)
    try:
        with open(options.extracted) as handle:
            text = handle.read()
        merged, (before, after) = merge(text)
    except OSError as error:
        print(f"merge_parallel_devices: cannot read {options.extracted}: {error.strerror}", file=sys.stderr)
        return 1
    except MergeError as error:
        print(f"merge_parallel_devices: {options.extracted}: {error}", file=sys.stderr)
        return 1
    with open(options.merged, "w") as handle:
        handle.write(f"* {options.extracted} with parallel fingers merged by scripts/merge_parallel_devices.py\n")
        handle.write(merged)
    print(f"merged {before} MOSFET fingers into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
