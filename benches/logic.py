#!/usr/bin/env python3

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VIEWS = ("rtl", "netlist", "model")

RESET_SUMMARY = re.compile(r"reset test (\w+): (\d+) unknown output bits in (\d+) checks")
RESET_FINDING = re.compile(r"reset test (\w+): (\d+) unknown output bits \S.*")
LOGIC_SUMMARY = re.compile(r"logic bench: (\d+) cases, (\d+) checks, (\d+) failures")


class BenchError(Exception):
    pass


def read_log(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from error


def reset_unknowns(text, view):
    """Unknown output bits from one view's reset test log."""
    summaries, found = [], 0
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("reset test "):
            continue
        match = RESET_SUMMARY.fullmatch(line)
        if match:
            if match.group(1) != view:
                raise BenchError(f"reset test log of view {match.group(1)}, {view} expected")
            summaries.append((int(match.group(2)), int(match.group(3))))
            continue
        match = RESET_FINDING.match(line)
        if not match or match.group(1) != view:
            raise BenchError(f"unread reset test line: {line}")
        found += int(match.group(2))
    if len(summaries) != 1:
        raise BenchError(f"reset test {view}: {len(summaries)} summary lines, one expected")
    unknown, checks = summaries[0]
    if checks == 0:
        raise BenchError(f"reset test {view}: no checks")
    if unknown != found:
        raise BenchError(f"reset test {view}: summary gives {unknown} unknown bits, "
                         f"its findings {found}")
    return unknown


def logic_failures(text):
    """Failures, cases and checks from the logic bench's log."""
    summaries, failure_lines = [], 0
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("failure at "):
            failure_lines += 1
        elif line.startswith("logic bench"):
            match = LOGIC_SUMMARY.fullmatch(line)
            if not match:
                raise BenchError(f"unread logic bench line: {line}")
            summaries.append(tuple(int(group) for group in match.groups()))
    if len(summaries) != 1:
        raise BenchError(f"logic bench: {len(summaries)} summary lines, one expected")
    cases, checks, failures = summaries[0]
    if cases == 0 or checks == 0:
        raise BenchError("logic bench: no cases or no checks")
    if failures != failure_lines:
        raise BenchError(f"logic bench: summary gives {failures} failures, "
                         f"its log {failure_lines}")
    return failures, cases, checks


def run(command, log, environment=None):
    # the command's own "name = number" lines stay in its log, where signoff
    # does not read them as this bench's figures
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT,
                                env=environment)
    if result.returncode != 0:
        with open(log) as handle:
            tail = handle.read().splitlines()[-15:]
        raise BenchError(f"{command[0]} exit {result.returncode}, see {log}:\n" + "\n".join(tail))


def source(*parts):
    return os.path.join(ROOT, *parts)


def build_and_run(work, array_view="extracted"):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                       "libs.ref", "sky130_fd_sc_hd")
    cell_models = [os.path.join(kit, "verilog", name)
                   for name in ("primitives.v", "sky130_fd_sc_hd.v")]
    for path in cell_models:
        if not os.path.isfile(path):
            raise BenchError(f"no kit cell models {path}")
    reset_bench = source("benches", "logic", "becat_reset_tb.sv")
    logic_bench = source("benches", "logic", "becat_logic_tb.sv")
    ctrl = source("rtl", "becat_ctrl.sv")
    model = source("rtl", "becat_model.sv")
    os.makedirs(work, exist_ok=True)

    def output(name):
        return os.path.join(work, name)

    # model parameters from block runs at the typical corner
    parameters_folder = output("parameters")
    run([sys.executable, source("benches", "model_parameters.py"), parameters_folder, "--corner", "tt",
         "--view", array_view],
        output("parameters.log"))
    parameters = os.path.join(parameters_folder, "model_parameters.txt")
    if not os.path.isfile(parameters):
        raise BenchError(f"model_parameters.py wrote no {parameters}")

    # the kit-cell netlist of this RTL
    netlist = output("becat_ctrl.v")
    environment = dict(os.environ, BECAT_SYNTH_NETLIST=netlist, TMPDIR="/tmp")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment.setdefault("PDK", "sky130A")
    run(["yosys", "-q", "-l", output("synth.log"), "-c", source("synth", "becat_ctrl.tcl")],
        output("synth.yosys.log"), environment)

    builds = {
        "reset_rtl": [reset_bench, ctrl],
        "reset_netlist": ["-DFUNCTIONAL", "-DUNIT_DELAY=#1", reset_bench, netlist] + cell_models,
        "reset_model": ["-DMODEL", reset_bench, model, ctrl],
        "logic": [logic_bench, model, ctrl],
    }
    for name, arguments in builds.items():
        run(["iverilog", "-g2012", "-o", output(f"{name}.vvp")] + arguments,
            output(f"{name}.compile.log"))

    unknown = {}
    for view in VIEWS:
        log = output(f"reset_{view}.log")
        arguments = [f"+becat_parameters={parameters}"] if view == "model" else []
        run(["vvp", "-n", output(f"reset_{view}.vvp")] + arguments, log)
        unknown[view] = reset_unknowns(read_log(log), view)

    log = output("logic.log")
    run(["vvp", "-n", output("logic.vvp"), f"+becat_parameters={parameters}"], log)
    failures, cases, checks = logic_failures(read_log(log))
    return unknown, failures, cases, checks


def main():
    parser = argparse.ArgumentParser(
        description="reset test on the RTL, the kit-cell netlist and the model, then the logic bench around the model")
    parser.add_argument("--work", help="build and log folder (default $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--array-view", default="extracted", choices=("extracted", "schematic"),
                        help="the array's view for the model's parameters outside signoff (default extracted)")
    arguments = parser.parse_args()
    work = arguments.work or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    try:
        unknown, failures, cases, checks = build_and_run(os.path.abspath(work), arguments.array_view)
    except BenchError as error:
        sys.exit(f"logic: {error}")
    for view in VIEWS:
        print(f"reset test {view}: {unknown[view]} unknown output bits")
    print(f"logic bench: {cases} cases, {checks} checks")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {sum(unknown.values())}")


if __name__ == "__main__":
    main()
