import argparse
import math
import os
import sys


class MeasureError(Exception):
    pass


def read_table(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path} holds {len(lines)} lines, too few for a waveform")
    names = lines[0]
    if names[0] != "time" and names[0] != "v-sweep":
        raise MeasureError(f"{path} does not start with a scale column (time or v-sweep)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path} names a column twice")
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path} line {number} has {len(row)} fields, not {len(names)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number} holds a value that is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    scale = columns[names[0]]
    if any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise MeasureError(f"{path} has a scale that runs backwards")
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}")
    return table[name]


def crossings(time, values, level, edge):
    """Interpolated times where values pass level, rising or falling."""
    if edge not in ("rise", "fall"):
        raise ValueError(edge)
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        rising = before < 0 <= after
        falling = before >= 0 > after
        if (edge == "rise" and rising) or (edge == "fall" and falling):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, instant):
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant:g} s lies outside the record")
    for index in range(1, len(time)):
        if time[index] >= instant:
            span = time[index] - time[index - 1]
            share = 0.0 if span == 0 else (instant - time[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def mean_between(time, values, start, stop):
    """Time average by the trapezoid rule between start and stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record")
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def expected_search(code, bits=6):
    """Trial codes of an MSB-first search that ends at code, then the code."""
    trials = []
    for bit in reversed(range(bits)):
        above = code & ~((1 << (bit + 1)) - 1)
        trials.append(above | (1 << bit))
    trials.append(code)
    collapsed = [trials[0]]
    for trial in trials[1:]:
        if trial != collapsed[-1]:
            collapsed.append(trial)
    return collapsed


def calibration(table, vdd, settle=100e-9):
    time = column(table, "time")
    level = vdd / 2
    released = crossings(time, column(table, "v(pd)"), level, "fall")
    if len(released) != 1:
        raise MeasureError(f"pd falls {len(released)} times, not once")
    release = released[0]
    ready = [t for t in crossings(time, column(table, "v(ready)"), level, "rise") if t > release]
    if not ready:
        raise MeasureError("ready never rises after pd falls")
    ready = ready[0]

    bits = [column(table, f"v(code{bit})") for bit in range(6)]
    changes = [t for values in bits for edge in ("rise", "fall")
               for t in crossings(time, values, level, edge) if t > release]
    if not changes:
        raise MeasureError("the code never changes after pd falls")

    # code read at each falling clock edge, where it is settled
    samples = [t for t in crossings(time, column(table, "v(clk)"), level, "fall") if release < t < ready]
    trace = []
    for instant in samples:
        code = sum(1 << bit for bit in range(6) if value_at(time, bits[bit], instant) > level)
        if not trace or trace[-1] != code:
            trace.append(code)
    if time[-1] < ready + settle:
        raise MeasureError("the record ends before the legs settle after ready")
    final = sum(1 << bit for bit in range(6) if bits[bit][-1] > level)
    if trace and trace[0] == 0:
        trace = trace[1:]
    if not trace or trace[-1] != final:
        trace.append(final)

    pad = mean_between(time, column(table, "v(pad)"), ready + settle, time[-1])
    current = -mean_between(time, column(table, "i(vpad)"), ready + settle, time[-1])
    if current <= 0:
        raise MeasureError("the pad draws no current after ready")
    supply = -mean_between(time, column(table, "i(vsupply)"), release, ready)
    return {
        "r50_ohm": pad / current,
        "code_final_us": (max(changes) - release) * 1e6,
        "ready_us": (ready - release) * 1e6,
        "current_ma": supply * 1e3,
        "code": final,
        "search_errors": 0 if trace == expected_search(final) else 1,
        "trace": trace,
    }


def joined(first, second):
    """Two tables of the same columns as one, the second's scale above the first's."""
    if list(first) != list(second):
        raise MeasureError("the tables to join do not hold the same columns")
    scale = list(first)[0]
    if second[scale][0] <= first[scale][-1]:
        raise MeasureError("the second table's scale does not start above the first's")
    return {name: first[name] + second[name] for name in first}


def small_signal(voltage, current, at, step):
    """dV/dI by a central difference of the sweep around at."""
    low = value_at(voltage, current, at - step)
    high = value_at(voltage, current, at + step)
    if high == low:
        raise MeasureError(f"no current change around {at} V")
    return 2 * step / (high - low)


def linearity(tables, low=0.2, high=0.9, step=0.01):
    """Largest change of small-signal resistance between low and high pad voltage."""
    figures = {}
    for name, table in tables.items():
        voltage = column(table, "v-sweep")
        current = [-value for value in column(table, "i(vpad)")]
        resistance_low = small_signal(voltage, current, low, step)
        resistance_high = small_signal(voltage, current, high, step)
        if resistance_low <= 0 or resistance_high <= 0:
            raise MeasureError(f"{name}: the pad is not a load")
        figures[f"r_low_{name}_ohm"] = resistance_low
        figures[f"r_high_{name}_ohm"] = resistance_high
        figures[f"r_change_{name}_pct"] = 100 * abs(resistance_low - resistance_high) / resistance_high
    changes = [value for key, value in figures.items() if key.startswith("r_change_")]
    figures["r_change_pct"] = max(changes)
    return figures


def array_stacks(path, prefix="xnetwork.xarray."):
    """Names of the switch stacks (becat_leg instances) in the array's netlist."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    # an instance line: name, pad, gate, vdd, source, vss, becat_leg
    stacks = [prefix + words[0] for words in (line.split() for line in lines)
              if len(words) > 6 and words[0].lower().startswith("x") and words[6] == "becat_leg"]
    if not stacks:
        raise MeasureError(f"{path} holds no becat_leg stack")
    return stacks


def stress(table, stacks=None):
    """Largest |Vgd|, |Vgs| or |Vds| of the two switches of every stack.

    After time and v(vdd) the table holds one triple a stack: its drain and
    middle nodes and the net on its lower gate. vss is 0 V. Inner nodes carry
    the extracted netlist's flat names (xbase0/drain is xbase0_drain). Every
    stack named in stacks must have its triple, each column as long as the
    time scale.
    """
    names = list(table)
    if names[:2] != ["time", "v(vdd)"]:
        raise MeasureError("the stress table must start with time and v(vdd)")
    legs = names[2:]
    if not legs or len(legs) % 3:
        raise MeasureError("the stress table must hold drain, middle and gate triples")
    length = len(table["time"])
    for name in names:
        if not table[name] or len(table[name]) != length:
            raise MeasureError(f"column {name} is empty or shorter than the time scale")
    found = set()
    supply = table["v(vdd)"]
    worst, where = 0.0, None
    for index in range(0, len(legs), 3):
        drain, middle, gate = legs[index:index + 3]
        if not (drain.endswith("_drain)") and middle.endswith("_middle)")
                and drain[:-len("drain)")] == middle[:-len("middle)")]):
            raise MeasureError(f"columns {drain} and {middle} are not one leg's drain and middle")
        stack = drain[2:-len("_drain)")]
        found.add(stack)
        for d, m, g, s in zip(table[drain], table[middle], table[gate], supply):
            upper = max(abs(s - d), abs(s - m), abs(d - m))
            lower = max(abs(g - m), abs(g), abs(m))
            if max(upper, lower) > worst:
                worst, where = max(upper, lower), stack
    if stacks is not None:
        missing = [name for name in stacks if name not in found]
        if missing:
            raise MeasureError(f"no probe for {len(missing)} stacks, first {missing[0]}")
    return worst, where


def mean_current(table, start, stop):
    """Mean supply plus pad current drawn from the bench, in amperes."""
    time = column(table, "time")
    total = [-(a + b) for a, b in zip(column(table, "i(vsupply)"), column(table, "i(vpad)"))]
    return mean_between(time, total, start, stop)


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["calibration", "linearity", "overshoot", "powerdown"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--array", default=os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                                       "spice", "becat_array.spice"))
    options = parser.parse_args(arguments)
    if not options.folder:
        raise MeasureError("no run folder: set SIGNOFF_DIR or --folder")
    folder = options.folder

    if options.bench == "calibration":
        if options.vdd is None:
            raise MeasureError("no supply: set SIGNOFF_VDD or --vdd")
        figures = calibration(read_table(os.path.join(folder, "calibration.txt")), float(options.vdd))
        print("code trace: " + " ".join(str(code) for code in figures.pop("trace")))
    elif options.bench == "linearity":
        tables = {name: joined(read_table(os.path.join(folder, f"linearity_{name}_low.txt")),
                               read_table(os.path.join(folder, f"linearity_{name}_high.txt")))
                  for name in ("50", "35")}
        figures = linearity(tables)
    elif options.bench == "overshoot":
        figures = {}
        stacks = array_stacks(options.array)
        for case, name in (("overshoot", "stress_v"), ("undershoot", "undershoot_stress_v")):
            worst, where = stress(read_table(os.path.join(folder, f"{case}.txt")), stacks)
            print(f"{case}: worst switch {where}")
            figures[name] = worst
    else:
        table = read_table(os.path.join(folder, "powerdown.txt"))
        time = column(table, "time")
        figures = {"current_ua": mean_current(table, time[-1] - 1e-6, time[-1]) * 1e6}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
