import argparse
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LEG_LONG = (200.0, 12)       # length um, fingers
LEG_SHORT = (50.0, 1)
BANK_LONG = (200.0, 12)      # 2.5 um poly
# leg 0 of the drawn array: one segment behind 5 stack fingers; bank bit 2:
# one 2.5 um bank unit behind 16
ELEMENT = (160.180, 5)
BANK_ELEMENT = (51.020, 16)
# the probed drains of leg 0 and of bank bit 2 in each view of the array
DRAINS = {"extracted": ("xarray.xleg0_drain", "xarray.xbank2_0_drain"),
          "schematic": ("xarray.xleg0.drain", "xarray.xbank2_0.drain")}
WIRING_CURRENT = 1e-3
# the switch stack sees up to about 0.12 V in the array (leg 0 at ss_hot)
STACK_FIT_MAX = 0.15
# the poly is read where the replica and the pad sit
POLY_FIT_MIN = 0.2
POLY_FIT_MAX = 1.0
# poly contact heads: Magic's technology file gives 152 ohm a pc cut, and
# its squares rule puts 0.17 um cuts at 0.17 um spacing inside the head's
# width less 0.08 um each side; the kit's rcp1 (145.28 ohm at the typical
# passive set) gives the corner's factor
CONTACT_OHM = 152.0
CUT = 0.17
CUT_SPACING = 0.17
CUT_INSET = 0.08
WIDTH = 2.0
BANK_WIDTH = 2.5
KIT_CONTACT_TYPICAL_OHM = 145.28
FIT_TOLERANCE = 0.01
# comparator staircase, as in benches/model_comparator.sp
STAIR_PERIOD = 100e-9
STAIR_LEVELS = 32
STAIR_WARM = 2
STAIR_SPAN = 4e-3
STAIR_STEP = 0.25e-3

# cells as signoff simulates them, extracted; the schematic view is for
# runs outside signoff while the array is redrawn
DRAWN = ("becat_array", "becat_comparator", "becat_reference")
SCHEMATICS = ("build/schematic/becat_array.spice", "build/xschem/becat_comparator.spice",
              "build/xschem/becat_reference.spice")

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

NAMES = [
    "segment_ohm_per_um",
    "segment_voltage_coefficient",
    "stack_g1",
    "stack_g2",
    "comparator_offset",
    "reference_ratio",
    "wiring_pad_ohm",
    "wiring_vss_ohm",
    "wiring_zq_ohm",
    "wiring_vss_replica_ohm",
    "head_ohm",
    "bank_ohm_per_um",
    "bank_head_ohm",
]

# the silicon estimate's two switch views
SWITCH_VIEWS = ("drawn", "pessimistic")


class ModelError(Exception):
    pass


def read_table(path, columns):
    """Reads an ngspice wrdata table with the benches' reader; every name in columns must be there."""
    try:
        table = measure.read_table(path)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    for name in columns:
        if name not in table:
            raise ModelError(f"{path} has no column {name}")
    return table


def read_figures(text, names):
    """Takes 'name = number' lines for each of names from a log's text."""
    figures = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in names:
            try:
                figures[words[0]] = float(words[2])
            except ValueError:
                raise ModelError(f"'{line}' has no number") from None
    for name in names:
        if name not in figures:
            raise ModelError(f"no figure {name}")
    return figures


def fit_line(xs, ys):
    """Least squares y = a + b x; returns (a, b)."""
    count = len(xs)
    if count < 2:
        raise ModelError("a line needs two points")
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise ModelError("a line needs two distinct x")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return mean_y - slope * mean_x, slope


def fit_triode(voltages, currents):
    """Least squares i = g1 v - g2 v^2 through the origin; returns (g1, g2)."""
    if len(voltages) < 3:
        raise ModelError("the stack fit needs three points")
    s2 = sum(v ** 2 for v in voltages)
    s3 = sum(v ** 3 for v in voltages)
    s4 = sum(v ** 4 for v in voltages)
    t1 = sum(v * i for v, i in zip(voltages, currents))
    t2 = sum(v * v * i for v, i in zip(voltages, currents))
    determinant = s2 * s4 - s3 * s3
    if determinant <= 0:
        raise ModelError("the stack fit has too few distinct voltages")
    g1 = (t1 * s4 - t2 * s3) / determinant
    a2 = (s2 * t2 - s3 * t1) / determinant
    return g1, -a2


def fit_split(poly_points, stack_points):
    """Poly resistance per um against pad voltage, and the stack per finger.

    poly_points are (pad volts, ohm per um), stack_points (stack volts,
    amperes a finger). Returns (ohm_per_um, voltage_coefficient, g1, g2,
    worst relative residual of the stack fit).
    """
    if len(poly_points) < 2:
        raise ModelError(f"the run has no points from {POLY_FIT_MIN} to {POLY_FIT_MAX} V for the poly")
    base, slope = fit_line([v for v, _ in poly_points], [r for _, r in poly_points])
    if base <= 0:
        raise ModelError(f"poly resistance per um {base} is not positive")
    g1, g2 = fit_triode([v for v, _ in stack_points], [i for _, i in stack_points])
    if g1 <= 0:
        raise ModelError(f"stack conductance {g1} per finger is not positive")
    residual = max(abs(g1 * v - g2 * v * v - i) / i for v, i in stack_points)
    return base, slope / base, g1, g2, residual


def split_points(pads, currents, drains, length, fingers, poly=True):
    """Poly and stack points of one element from its pad, current and drain columns."""
    poly_points, stack_points = [], []
    for pad, current, drain in zip(pads, currents, drains):
        # the sense source carries the element's current out of the pad node
        current = abs(current)
        if pad <= 0 or current <= 0:
            continue
        if poly and POLY_FIT_MIN <= pad <= POLY_FIT_MAX + 1e-9:
            poly_points.append((pad, (pad - drain) / current / length))
        if 0 < drain <= STACK_FIT_MAX:
            stack_points.append((drain, current / fingers))
    return poly_points, stack_points


def fit_leg(table, long="long", short="short"):
    """A leg pair of one switch view: poly from the long cell, stack from both."""
    poly_points, stack_points = [], []
    for cell, (length, fingers) in ((long, LEG_LONG), (short, LEG_SHORT)):
        poly, stack = split_points(table["v(pad)"], table[f"i(vsense_{cell})"], table[f"v(x{cell}.drain)"],
                                   length, fingers, poly=cell == long)
        poly_points += poly
        stack_points += stack
    return fit_split(poly_points, stack_points)


def fit_poly(pads, currents, drains, length):
    """Poly resistance per um of one cell at the pad voltages of the fit."""
    poly_points, _ = split_points(pads, currents, drains, length, 1)
    if len(poly_points) < 2:
        raise ModelError(f"the run has no points from {POLY_FIT_MIN} to {POLY_FIT_MAX} V for the poly")
    base, _ = fit_line([v for v, _ in poly_points], [r for _, r in poly_points])
    if base <= 0:
        raise ModelError(f"poly resistance per um {base} is not positive")
    return base


def fit_element(table, drain="xarray.xleg0_drain"):
    """Leg 0 of the array: poly and stack from its labelled drain."""
    length, fingers = ELEMENT
    poly_points, stack_points = split_points(table["v(pad)"], table["i(vsense)"], table[f"v({drain})"],
                                             length, fingers)
    return fit_split(poly_points, stack_points)


def fit_bank_element(table, drain="xarray.xbank2_0_drain"):
    """Bank bit 2 of the array, one 2.5 um unit: its poly per um from its labelled drain."""
    return fit_poly(table["v(pad)"], table["i(vsense)"], table[f"v({drain})"], BANK_ELEMENT[0])


def head_cuts(width):
    """Cuts in one head of a stripe of this width, one row, as Magic's squares rule places them."""
    room = width - 2 * CUT_INSET
    if room < CUT:
        raise ModelError(f"a {width} um head holds no cut")
    return int((room + CUT_SPACING) / (CUT + CUT_SPACING) + 1e-9)


def head_ohm(contact_ohm, cuts):
    """One head at the corner: its cuts at the technology file's resistance, scaled as the kit's rcp1."""
    if not 0 < contact_ohm < 1e4:
        raise ModelError(f"the kit's poly contact reads {contact_ohm} ohm")
    if cuts < 1:
        raise ModelError(f"a head of {cuts} cuts")
    return CONTACT_OHM / cuts * contact_ohm / KIT_CONTACT_TYPICAL_OHM


def wiring(table):
    """Bus resistances from the wiring run: volts over the 1 mA forced."""
    values = {}
    for name, column in (("wiring_pad_ohm", "v(wire_pad)"), ("wiring_zq_ohm", "v(wire_zq)"),
                         ("wiring_vss_ohm", "v(wire_vss)"), ("wiring_vss_replica_ohm", "v(wire_vss_replica)")):
        ohm = table[column][0] / WIRING_CURRENT
        if not 0 <= ohm < 100:
            raise ModelError(f"{name} {ohm} is not a bus resistance")
        values[name] = ohm
    return values


def stair_level(cycle):
    """Offset of zq from the tap during a cycle of the staircase."""
    position = max(cycle - STAIR_WARM, 0)
    return -STAIR_SPAN + STAIR_STEP * max(STAIR_LEVELS - abs(position - STAIR_LEVELS), 0)


def comparator_trip(times, decisions, supply):
    """Trip offset of zq against the tap from the staircase run.

    The decision of cycle k is read just before the clock edge that ends
    it. It must be low at the bottom step, high at the top and low again at
    the end. Near the trip the decision may toggle for a few steps (the
    latch's memory at the slow corner), so each way's trip is placed by
    counting: as many steps above the bottom as the way up has low
    decisions, as many below the top as the way down has high ones. The
    trip is the mean of the two ways.
    """
    if supply <= 0:
        raise ModelError("no supply for the decision levels")
    cycles = STAIR_WARM + 2 * STAIR_LEVELS + 1
    bits = []
    index = 0
    for cycle in range(cycles):
        sample = (cycle + 1) * STAIR_PERIOD - 1e-9
        while index + 1 < len(times) and times[index + 1] <= sample:
            index += 1
        if not sample - 2e-9 <= times[index] <= sample:
            raise ModelError(f"the run holds no decision of cycle {cycle}")
        level = decisions[index]
        if level > 0.8 * supply:
            bits.append(1)
        elif level < 0.2 * supply:
            bits.append(0)
        else:
            raise ModelError(f"cycle {cycle}: decision at {level} V is neither high nor low")
    top = STAIR_WARM + STAIR_LEVELS
    if bits[STAIR_WARM] != 0:
        raise ModelError("the decision is not low at the bottom step")
    if bits[top] != 1:
        raise ModelError("the decision is not high at the top step")
    if bits[-1] != 0:
        raise ModelError("the decision is not low again at the end")
    rising = STAIR_WARM + 1 + bits[STAIR_WARM + 1:top + 1].count(0)
    falling = top + 1 + bits[top + 1:].count(1)
    up = (stair_level(rising) + stair_level(rising - 1)) / 2
    down = (stair_level(falling) + stair_level(falling - 1)) / 2
    return (up + down) / 2


def write_parameters(path, values, comments=()):
    for name in NAMES:
        if name not in values or not math.isfinite(values[name]):
            raise ModelError(f"no value for {name}")
    with open(path, "w") as handle:
        for comment in comments:
            handle.write(f"# {comment}\n")
        for name in NAMES:
            handle.write(f"{name} = {values[name]:.9e}\n")


def write_sets(folder, values, silicon, notes, view="extracted"):
    """Writes the judged parameter file and one silicon file a switch view in folder; returns their paths.

    silicon holds {switch view: values}; model_parameters_silicon.txt is
    the drawn diffusion, model_parameters_pessimistic.txt the schematic's
    0.29/W.
    """
    if sorted(silicon) != sorted(SWITCH_VIEWS):
        raise ModelError(f"the silicon estimate needs the switch views {', '.join(SWITCH_VIEWS)}")
    paths = {"judged": os.path.join(folder, "model_parameters.txt"),
             "drawn": os.path.join(folder, "model_parameters_silicon.txt"),
             "pessimistic": os.path.join(folder, "model_parameters_pessimistic.txt")}
    write_parameters(paths["judged"], values, [f"{view} array"] + notes)
    write_parameters(paths["drawn"], silicon["drawn"], ["drawn diffusion nrd = nrs = 0.045, with heads"] + notes)
    write_parameters(paths["pessimistic"], silicon["pessimistic"],
                     ["schematic nrd = nrs = 0.29/W, with heads"] + notes)
    return paths


def read_parameters(path):
    """Reads a parameter file as becat_model does: every name, numbers only."""
    if not os.path.isfile(path):
        raise ModelError(f"no parameter file {path}")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            name, equals, value = text.partition("=")
            if not equals or not name.strip() or not value.strip():
                raise ModelError(f"{path} line {number} is not 'name = number'")
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise ModelError(f"{path} line {number}: '{value.strip()}' is not a number") from None
    for name in NAMES:
        if name not in values:
            raise ModelError(f"{path} has no {name}")
    return values


def corner_header(folder, corner, view="extracted"):
    """A header and netlist for a run outside signoff, from benches/corner.sh; view is the array's."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                       "libs.tech", "combined", "sky130.lib.spice")
    stub = os.path.join(folder, "corner_stub.sp")
    with open(stub, "w") as handle:
        handle.write(f"corner\n.lib {kit} tt\n.param vdd=1.8\n")
    result = subprocess.run(["sh", os.path.join(ROOT, "benches", "corner.sh"), corner, stub, ROOT],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"corner.sh: {result.stderr.strip()}")
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write("\n".join(result.stdout.splitlines()[1:]) + "\n")
    if view == "extracted":
        paths = [os.path.join(ROOT, "build", "extracted", f"{cell}.spice") for cell in DRAWN]
    elif view == "schematic":
        paths = [os.path.join(ROOT, path) for path in SCHEMATICS]
    else:
        raise ModelError(f"no view {view}")
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        for path in paths:
            if not os.path.isfile(path):
                raise ModelError(f"no {path}: run make {os.path.relpath(path, ROOT)}")
            handle.write(f".include {path}\n")
    return header, netlist


def fill_deck(text, header, netlist, values=None):
    """A deck's text with its includes and each $NAME of values put in.

    Every name given must be in the deck, and no $NAME in capitals may be
    left over; ngspice's own $names are in lower case.
    """
    text = text.replace("$SIGNOFF_HEADER", header).replace("$SIGNOFF_NETLIST", netlist).replace("$ROOT", ROOT)
    for name, value in (values or {}).items():
        if f"${name}" not in text:
            raise ModelError(f"the deck has no ${name}")
        text = text.replace(f"${name}", str(value))
    left = re.search(r"\$[A-Z][A-Z0-9_]*", text)
    if left:
        raise ModelError(f"the deck's {left.group(0)} is given no value")
    return text


def run_deck(folder, name, header, netlist, values=None):
    """Writes benches/NAME.sp into folder with its includes and values, runs ngspice."""
    with open(os.path.join(ROOT, "benches", f"{name}.sp")) as handle:
        text = fill_deck(handle.read(), header, netlist, values)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    spiceinit = os.path.join(folder, ".spiceinit")
    if not os.path.exists(spiceinit):
        with open(spiceinit, "w") as handle:
            handle.write(SPICEINIT)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read()
    if status != 0:
        raise ModelError(f"ngspice {name}: exit {status}, see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation(s) aborted" in lowered or "no such vector" in lowered:
            raise ModelError(f"ngspice {name}: {line.strip()}, see {log}")
    return text


def parameters(folder, header, netlist, view="extracted"):
    """Runs the block runs in folder; returns the judged parameters, the silicon ones and notes.

    The judged set takes its elements from the array in view, the view
    that the model is compared with: leg 0 for the 2 um poly and the
    switch, bank bit 2 for the banks' 2.5 um poly; it has no heads. The
    silicon sets, {switch view: values}, take the leg pair of each switch
    view (the drawn diffusion, the schematic's 0.29/W), a 2.5 um schematic
    leg, and two heads an element of each width's cuts at the corner.
    """
    if view not in DRAINS:
        raise ModelError(f"no view {view}")
    leg_drain, bank_drain = DRAINS[view]
    for path in (header, netlist, os.path.join(ROOT, "build", "xschem", "becat_leg.spice"),
                 os.path.join(ROOT, "build", "layout", "becat_array_wiring.spice")):
        if not os.path.isfile(path):
            raise ModelError(f"no {path}")
    run_deck(folder, "model_leg", header, netlist)
    leg = read_table(os.path.join(folder, "model_leg.txt"),
                     ["v(pad)", "i(vsense_long)", "v(xlong.drain)", "i(vsense_short)", "v(xshort.drain)",
                      "i(vsense_long_drawn)", "v(xlong_drawn.drain)", "i(vsense_short_drawn)",
                      "v(xshort_drawn.drain)", "i(vsense_bank)", "v(xbank.drain)",
                      "v(wire_pad)", "v(wire_zq)", "v(wire_vss)", "v(wire_vss_replica)"])
    log = run_deck(folder, "model_element", header, netlist, {"LEG_DRAIN": leg_drain, "BANK_DRAIN": bank_drain})
    contact = read_figures(log, ["contact_ohm"])["contact_ohm"]
    element = read_table(os.path.join(folder, "model_element.txt"), ["v(pad)", "i(vsense)", f"v({leg_drain})"])
    bank_element = read_table(os.path.join(folder, "model_element_bank.txt"),
                              ["v(pad)", "i(vsense)", f"v({bank_drain})"])

    log = run_deck(folder, "model_comparator", header, netlist)
    figures = read_figures(log, ["tap_v", "supply_v"])
    stair = read_table(os.path.join(folder, "model_comparator.txt"), ["time", "v(decision)"])
    common = wiring(leg)
    common["comparator_offset"] = comparator_trip(stair["time"], stair["v(decision)"], figures["supply_v"])
    common["reference_ratio"] = figures["tap_v"] / figures["supply_v"]

    bank_silicon = fit_poly(leg["v(pad)"], leg["i(vsense_bank)"], leg["v(xbank.drain)"], BANK_LONG[0])
    heads = {"head_ohm": head_ohm(contact, head_cuts(WIDTH)),
             "bank_head_ohm": head_ohm(contact, head_cuts(BANK_WIDTH))}
    fits = (("judged", fit_element(element, leg_drain), fit_bank_element(bank_element, bank_drain),
             {"head_ohm": 0.0, "bank_head_ohm": 0.0}),
            ("drawn", fit_leg(leg, "long_drawn", "short_drawn"), bank_silicon, heads),
            ("pessimistic", fit_leg(leg), bank_silicon, heads))
    sets = {}
    notes = []
    for name, fit, bank_ohm_per_um, head_values in fits:
        ohm_per_um, coefficient, g1, g2, residual = fit
        if residual > FIT_TOLERANCE:
            raise ModelError(f"the {name} stack fit misses by {100 * residual:.2f}% up to {STACK_FIT_MAX} V")
        sets[name] = dict(common, segment_ohm_per_um=ohm_per_um, segment_voltage_coefficient=coefficient,
                          stack_g1=g1, stack_g2=g2, bank_ohm_per_um=bank_ohm_per_um, **head_values)
        notes.append(f"{name}: stack fit up to {STACK_FIT_MAX} V within {100 * residual:.3f}%")
    notes.append(f"fitted at vdd {figures['supply_v']:.4g} V")
    return sets.pop("judged"), sets, notes


def main(arguments):
    parser = argparse.ArgumentParser(
        description="parameters of becat_model from block runs, written to FOLDER/model_parameters.txt; "
                    "under signoff the corner is signoff's, alone --corner's")
    parser.add_argument("folder")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--view", default="extracted", choices=sorted(DRAINS),
                        help="the array's view outside signoff (default extracted)")
    options = parser.parse_args(arguments)
    folder = os.path.abspath(options.folder)
    os.makedirs(folder, exist_ok=True)
    try:
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            header, netlist = corner_header(folder, options.corner, options.view)
        values, silicon, notes = parameters(folder, header, netlist, options.view)
        write_sets(folder, values, silicon, notes, options.view)
    except ModelError as error:
        print(f"model_parameters: {error}")
        return 1
    for name in NAMES:
        print(f"{name} = {values[name]:.6g}")
    for view in SWITCH_VIEWS:
        for name in NAMES:
            print(f"silicon {view} {name} = {silicon[view][name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
