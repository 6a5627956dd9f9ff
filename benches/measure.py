import argparse
import bisect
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
    index = max(1, bisect.bisect_left(time, instant))
    if index >= len(time):
        return values[-1]
    span = time[index] - time[index - 1]
    share = 0.0 if span == 0 else (instant - time[index - 1]) / span
    return values[index - 1] + share * (values[index] - values[index - 1])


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


def released(table, level):
    """Time of the one fall of pd and of the first rise of ready after it."""
    time = column(table, "time")
    falls = crossings(time, column(table, "v(pd)"), level, "fall")
    if len(falls) != 1:
        raise MeasureError(f"pd falls {len(falls)} times, not once")
    ready = column(table, "v(ready)")
    rises = [t for t in crossings(time, ready, level, "rise") if t > falls[0]]
    if not rises:
        raise MeasureError("ready never rises after pd falls")
    if any(t > rises[0] for t in crossings(time, ready, level, "fall")):
        raise MeasureError("ready falls after it has risen")
    return falls[0], rises[0]


def word(table, name, width, instant, level):
    """The binary word on columns v(name0) to v(name{width-1}) at instant."""
    time = column(table, "time")
    return sum(1 << bit for bit in range(width)
               if value_at(time, column(table, f"v({name}{bit})"), instant) > level)


def resistance(table, start, stop):
    """Mean pad voltage over mean pad current between start and stop."""
    time = column(table, "time")
    pad = mean_between(time, column(table, "v(pad)"), start, stop)
    current = -mean_between(time, column(table, "i(vpad)"), start, stop)
    if current <= 0:
        raise MeasureError(f"the pad draws no current between {start:g} and {stop:g} s")
    return pad / current


def resistance_at(table, instant):
    time = column(table, "time")
    current = -value_at(time, column(table, "i(vpad)"), instant)
    if current <= 0:
        raise MeasureError(f"the pad draws no current at {instant:g} s")
    return value_at(time, column(table, "v(pad)"), instant) / current


def settings(table, vdd, window=20e-9, guard=5e-9, gather=10e-9):
    """Each setting's V/I just before the next change, against 65 - n ohm.

    Setting bits that cross within gather of each other are one change. The
    last setting runs to the end of the record, which must last at least as
    long as the shortest whole hold. In each window ready must be high, the
    legs must show the setting (legs 0 to n - 1 on) and the code must be the
    same for every setting.
    """
    time = column(table, "time")
    level = vdd / 2
    _, ready = released(table, level)
    edges = sorted(t for bit in range(5) for edge in ("rise", "fall")
                   for t in crossings(time, column(table, f"v(setting{bit})"), level, edge) if t > ready)
    changes = []
    for t in edges:
        if not changes or t - changes[-1] > gather:
            changes.append(t)
    bounds = [ready] + changes + [time[-1]]
    holds = [stop - start for start, stop in zip(bounds[1:-1], bounds[2:-1])]
    if holds and bounds[-1] - bounds[-2] < min(holds) - 1e-9:
        raise MeasureError("the record ends before the last setting's hold")
    legs = [column(table, f"v(xdut.leg_in{index})") for index in range(30)]
    ready_values = column(table, "v(ready)")
    rows = []
    codes = set()
    for start, stop in zip(bounds, bounds[1:]):
        first, last = stop - guard - window, stop - guard
        if first <= start:
            raise MeasureError(f"the setting held from {start:g} s is too short to be read")
        middle = (first + last) / 2
        setting = word(table, "setting", 5, middle, level)
        for instant in (first, last):
            if value_at(time, ready_values, instant) <= level:
                raise MeasureError(f"ready is low at {instant:g} s")
        lit = [value_at(time, values, middle) > level for values in legs]
        steps = min(setting, 30)
        if lit != [index < steps for index in range(30)]:
            raise MeasureError(f"the legs do not show setting {setting} at {middle:g} s")
        codes.add(word(table, "code", 6, middle, level))
        ohm = resistance(table, first, last)
        rows.append((setting, ohm, 100 * (ohm / (65 - steps) - 1), word(table, "xdut.bank_in", 6, middle, level)))
    found = sorted(row[0] for row in rows)
    if found != list(range(31)):
        missing = sorted(set(range(31)) - set(found))
        repeated = sorted({setting for setting in found if found.count(setting) > 1})
        raise MeasureError(f"the record does not hold settings 0 to 30 once each (missing {missing}, "
                           f"repeated {repeated})")
    if len(codes) != 1:
        raise MeasureError(f"the code changes while the settings step: {sorted(codes)}")
    worst = max(rows, key=lambda row: abs(row[2]))
    return {
        "worst_error_pct": abs(worst[2]),
        "worst_setting": worst[0],
        "code": codes.pop(),
        "rows": sorted(rows),
    }


def background_sequence(table, level):
    """Wake-up, clock and every background calibration of a record.

    A background calibration is a pulse of the replica enable after ready;
    its start and update edges are the rising clk edges that launch the
    pulse's two ends. One that lasts other than nine cycles was aborted or
    is out of step, and fails.
    """
    time = column(table, "time")
    release, ready = released(table, level)
    rising = [t for t in crossings(time, column(table, "v(clk)"), level, "rise") if t > release]
    if len(rising) < 3:
        raise MeasureError("the clock runs for fewer than three cycles")
    spans = sorted(later - earlier for earlier, later in zip(rising, rising[1:]))
    period = spans[len(spans) // 2]
    replica = column(table, "v(xdut.replica_in)")
    starts = [t for t in crossings(time, replica, level, "rise") if t > ready]
    ends = crossings(time, replica, level, "fall")

    def launching(instant):
        edges = [edge for edge in rising if edge <= instant]
        if not edges or instant - edges[-1] > period / 4:
            raise MeasureError(f"no rising clk edge launches the replica enable at {instant:g} s")
        return edges[-1]

    calibrations = []
    for start in starts:
        later = [t for t in ends if t > start]
        if not later:
            raise MeasureError(f"the background calibration started at {start:g} s never ends")
        first, update = launching(start), launching(later[0])
        cycles = (update - first) / period
        if abs(cycles - 9) > 0.25:
            raise MeasureError(f"the background calibration started at {start:g} s lasts {cycles:.2f} cycles, "
                               "not 9: aborted or out of step")
        calibrations.append({"start": first, "update": update})
    if not calibrations:
        raise MeasureError("no background calibration after ready")
    return {"release": release, "ready": ready, "rising": rising, "period": period, "calibrations": calibrations}


def glitch(table, update, old, new, limit=0.05, span=50e-9, step=0.2e-9, resolved=10e-9):
    """How long V/I lies beyond limit of new after an update from old.

    From the first instant after the update edge at which V/I leaves limit
    of its old value to the last at which it lies beyond limit of its new
    value; zero when it never does both. A clean step between two values
    within twice the limit of each other therefore reads zero, and a spike
    reads its width. The record must resolve the first resolved seconds
    after the edge in steps of at most step.
    """
    time = column(table, "time")
    if update + span > time[-1]:
        raise MeasureError("the record ends too soon after the update")
    inside = [t for t in time if update <= t <= update + resolved]
    if len(inside) < 2 or max(b - a for a, b in zip([update] + inside, inside + [update + resolved])) > step:
        raise MeasureError(f"the record steps more than {step * 1e9:g} ns apart after the update edge")
    instants = [update] + [t for t in time if update < t < update + span] + [update + span]
    values = [resistance_at(table, t) for t in instants]

    def beyond(value, reference):
        return abs(value / reference - 1) > limit

    def boundary(earlier, later, reference):
        (t0, r0), (t1, r1) = earlier, later
        edge = reference * (1 + limit if max(r0, r1) > reference * (1 + limit) else 1 - limit)
        return t0 if r1 == r0 else t0 + (edge - r0) / (r1 - r0) * (t1 - t0)

    points = list(zip(instants, values))
    leaving = None
    for earlier, later in zip(points, points[1:]):
        if beyond(earlier[1], old):
            leaving = earlier[0]
            break
        if beyond(later[1], old):
            leaving = boundary(earlier, later, old)
            break
    settled = None
    if beyond(points[-1][1], new):
        settled = points[-1][0]
    else:
        for earlier, later in reversed(list(zip(points, points[1:]))):
            if beyond(earlier[1], new):
                settled = boundary(later, earlier, new)
                break
    extreme = max(values, key=lambda value: abs(value / new - 1))
    width = 0.0 if leaving is None or settled is None else max(0.0, settled - leaving)
    return width, extreme


def background(table, vdd, crossing=False, settle=50e-9, guard=5e-9, cycles=1024, length=10, idle_cycles=3):
    """Figures of the background bench.

    Calibrations 1, 2 and 3 are the unchanged one, the 432 ohm one and the
    crossing. With crossing, the record holds one or more and the last is
    the crossing.

    The average current at one calibration every cycles is taken from the
    first calibration: the mean supply current from its start edge to the
    last idle_cycles whole cycles before recal falls, which holds the
    calibration and the recovery after it, and the idle mean over those last
    cycles for the rest of the cycles.
    """
    time = column(table, "time")
    level = vdd / 2
    sequence = background_sequence(table, level)
    period, ready, rising = sequence["period"], sequence["ready"], sequence["rising"]
    calibrations = sequence["calibrations"]
    if not crossing and len(calibrations) != 3:
        raise MeasureError(f"the record holds {len(calibrations)} background calibrations, not 3")
    external = column(table, "v(external_resistor)")
    bounds = [calibration["start"] for calibration in calibrations[1:]] + [time[-1]]
    for calibration, stop in zip(calibrations, bounds):
        start, update = calibration["start"], calibration["update"]
        calibration["external"] = mean_between(time, external, start, update)
        calibration["code_before"] = word(table, "code", 6, update - guard, level)
        calibration["code_after"] = word(table, "code", 6, update + settle, level)
        calibration["bank_before"] = word(table, "xdut.bank_in", 6, update - guard, level)
        calibration["bank_after"] = word(table, "xdut.bank_in", 6, update + settle, level)
        if stop - guard - (update + settle) < settle:
            raise MeasureError(f"too little record after the update at {update:g} s")
        calibration["ohm"] = resistance(table, update + settle, stop - guard)
    first = calibrations[0]
    if first["start"] - guard - (ready + settle) < settle:
        raise MeasureError("too little record between ready and the first background calibration")
    calibrated = resistance(table, ready + settle, first["start"] - guard)

    last = calibrations[-1]
    before = calibrations[-2]["ohm"] if len(calibrations) > 1 else calibrated
    width, extreme = glitch(table, last["update"], before, last["ohm"])

    recal = column(table, "v(recal)")
    if any(first["start"] - period < t < first["update"] for t in crossings(time, recal, level, "fall")):
        raise MeasureError("recal falls during the first background calibration")
    falls = [t for t in crossings(time, recal, level, "fall") if t > first["update"]]
    end = falls[0] if falls else time[-1]
    edges = [t for t in rising if first["update"] < t <= end][-(idle_cycles + 1):]
    if len(edges) < idle_cycles + 1 or edges[0] < first["update"] + 3 * period:
        raise MeasureError(f"fewer than {idle_cycles + 3} idle cycles with recal high after the first "
                           "background calibration")
    if value_at(time, recal, first["start"]) <= level or value_at(time, recal, edges[-1]) <= level:
        raise MeasureError("recal is not high through the first background calibration and its idle cycles")
    supply = [-value for value in column(table, "i(vsupply)")]
    active = mean_between(time, supply, first["start"], first["start"] + length * period)
    counted = round((edges[0] - first["start"]) / period)
    spent = mean_between(time, supply, first["start"], first["start"] + counted * period)
    idle = mean_between(time, supply, edges[0], edges[-1])
    figures = {
        "glitch_ns": width * 1e9,
        "current_ua": (counted * spent + (cycles - counted) * idle) / cycles * 1e6,
        "calibration_current_ma": active * 1e3,
        "idle_current_ua": idle * 1e6,
    }
    if not crossing:
        samples = [t - 5e-9 for edge in ("rise", "fall")
                   for t in crossings(time, column(table, "v(clk)"), level, edge)
                   if first["start"] - 1e-9 <= t <= first["update"] + 1e-9]
        if len(samples) < 2 * 9 + 1:
            raise MeasureError("the first background calibration shows fewer than 19 clk edges")
        samples.append(first["update"] + 10e-9)
        hold = max(abs(resistance_at(table, t) / calibrated - 1) for t in samples)
        tracking = calibrations[1]
        figures = {
            "r50_ohm": first["ohm"],
            "tracking_error_pct": 100 * (tracking["ohm"] / (tracking["external"] / 8) - 1),
            "hold_pct": 100 * hold,
            **figures,
        }
    lines = [f"wake-up: code {word(table, 'code', 6, first['start'] - guard, level)}, "
             f"V/I {calibrated:.4g} ohm"]
    for number, calibration in enumerate(calibrations, start=1):
        lines.append(f"update {number} at {calibration['external']:.4g} ohm: "
                     f"code {calibration['code_before']} to {calibration['code_after']}, "
                     f"bank {calibration['bank_before']} to {calibration['bank_after']}, "
                     f"V/I {calibration['ohm']:.4g} ohm")
    lines.append(f"last update: V/I {before:.4g} to {last['ohm']:.4g} ohm, farthest {extreme:.4g} ohm")
    figures["lines"] = lines
    return figures


def powerdown(tables, vdd):
    """Mean current over the last microsecond of each record, and the worse.

    The records are named recal_low and recal_high, and recal must sit on
    its side of vdd/2 through each.
    """
    if sorted(tables) != ["recal_high", "recal_low"]:
        raise MeasureError("the power-down records must be recal_low and recal_high")
    figures = {}
    for name, table in tables.items():
        time = column(table, "time")
        recal = column(table, "v(recal)")
        wanted = name == "recal_high"
        if any((value > vdd / 2) != wanted for value in recal):
            raise MeasureError(f"recal is not {'high' if wanted else 'low'} through the {name} record")
        figures[f"current_{name}_ua"] = mean_current(table, time[-1] - 1e-6, time[-1]) * 1e6
    figures["current_ua"] = max(figures.values())
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["calibration", "linearity", "overshoot", "powerdown", "settings",
                                          "background", "crossing"])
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
        if options.vdd is None:
            raise MeasureError("no supply: set SIGNOFF_VDD or --vdd")
        if options.bench == "powerdown":
            figures = powerdown({name: read_table(os.path.join(folder, f"powerdown_{name}.txt"))
                                 for name in ("recal_low", "recal_high")}, float(options.vdd))
        elif options.bench == "settings":
            figures = settings(read_table(os.path.join(folder, "settings.txt")), float(options.vdd))
            for setting, ohm, error, bank in figures.pop("rows"):
                print(f"setting {setting} ohm {ohm:.4f} error {error:+.3f}% bank {bank}")
        else:
            figures = background(read_table(os.path.join(folder, "background.txt")), float(options.vdd),
                                 crossing=options.bench == "crossing")
            for line in figures.pop("lines"):
                print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
