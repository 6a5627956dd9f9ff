import argparse
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_parameters  # noqa: E402
from model_parameters import ROOT, ModelError  # noqa: E402

SETTINGS = 31
SUPPLIES = {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_cold": 1.98, "ff_hot": 1.98}


def parse_run(text, source, code_name):
    """Reads a run's code and its 'setting N ohm R' lines.

    Every setting 0 to 30 must be there once with a positive resistance.
    Returns (code, {setting: ohm}).
    """
    code = None
    ohms = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == code_name and words[1] == "=":
            try:
                value = float(words[2])
            except ValueError:
                raise ModelError(f"{source}: '{line.strip()}' has no code") from None
            if value != int(value) or not 0 <= value <= 63:
                raise ModelError(f"{source}: code {words[2]} is not a 6-bit code")
            if code is not None:
                raise ModelError(f"{source}: two codes")
            code = int(value)
        elif len(words) == 4 and words[0] == "setting" and words[2] == "ohm":
            try:
                setting = float(words[1])
                ohm = float(words[3])
            except ValueError:
                raise ModelError(f"{source}: '{line.strip()}' is garbled") from None
            if setting != int(setting) or not 0 <= setting < SETTINGS:
                raise ModelError(f"{source}: no setting {words[1]}")
            if int(setting) in ohms:
                raise ModelError(f"{source}: setting {int(setting)} twice")
            if not 0 < ohm < 1e6:
                raise ModelError(f"{source}: setting {int(setting)} reads {words[3]} ohm")
            ohms[int(setting)] = ohm
    if code is None:
        raise ModelError(f"{source}: no {code_name}")
    missing = [setting for setting in range(SETTINGS) if setting not in ohms]
    if missing:
        raise ModelError(f"{source}: no resistance at settings {missing}")
    return code, ohms


def parse_sweep(text, source):
    """Reads a run's 'sweep VOLTS ohm R' lines; returns {volts: ohm}, at least two points."""
    ohms = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "sweep":
            continue
        try:
            if len(words) != 4 or words[2] != "ohm":
                raise ValueError
            level = round(float(words[1]), 3)
            ohm = float(words[3])
        except ValueError:
            raise ModelError(f"{source}: '{line.strip()}' is garbled") from None
        if level in ohms:
            raise ModelError(f"{source}: pad {level} V twice")
        if not 0 < ohm < 1e6:
            raise ModelError(f"{source}: pad {level} V reads {words[3]} ohm")
        ohms[level] = ohm
    if len(ohms) < 2:
        raise ModelError(f"{source}: no pad voltage sweep")
    return ohms


def compare(model, transistors):
    """Largest |model - transistors| over the settings; returns (error, setting).

    The first of equal differences is taken.
    """
    if sorted(model) != sorted(transistors) or not model:
        raise ModelError("the model and the transistors do not cover the same settings")
    worst = None
    for setting in sorted(model):
        difference = abs(model[setting] - transistors[setting])
        if worst is None or difference > worst[0]:
            worst = (difference, setting)
    return worst


def write_csv(path, key, model, transistors):
    if sorted(model) != sorted(transistors):
        raise ModelError(f"{os.path.basename(path)}: the model and the transistors do not cover the same points")
    with open(path, "w") as handle:
        handle.write(f"{key},model_ohm,transistor_ohm\n")
        for point in sorted(model):
            handle.write(f"{point},{model[point]:.6f},{transistors[point]:.6f}\n")


def setting_errors(ohms):
    """Each setting's error against its target, 65 - n ohm, in percent."""
    return {setting: 100 * (ohm / (65 - setting) - 1) for setting, ohm in ohms.items()}


def worst_error(errors):
    """Largest |error| and its setting; the first of equal magnitudes is taken, its sign kept."""
    if not errors:
        raise ModelError("no settings to judge")
    worst = None
    for setting in sorted(errors):
        if worst is None or abs(errors[setting]) > abs(worst[0]):
            worst = (errors[setting], setting)
    return worst


def compile_model(folder):
    """Compiles becat_model with its driver for Icarus; returns the image."""
    image = os.path.join(folder, "model_driver.vvp")
    sources = [os.path.join(ROOT, "rtl", "becat_model.sv"), os.path.join(ROOT, "rtl", "becat_ctrl.sv"),
               os.path.join(ROOT, "benches", "model_driver.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", image] + sources, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog: {compiled.stderr.strip()}")
    return image


def run_model(image, parameter_file, supply, name):
    """Runs the compiled model with one parameter file; the log is NAME.log beside the image."""
    folder = os.path.dirname(image)
    result = subprocess.run(["vvp", "-n", image, f"+becat_parameters={parameter_file}", f"+vdd={supply}"],
                            cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout or "FATAL" in result.stderr:
        raise ModelError(f"vvp: exit {result.returncode}, see {folder}/{name}.log")
    return result.stdout


def main(arguments):
    parser = argparse.ArgumentParser(
        description="becat_model against the extracted array at one corner; under signoff it takes "
                    "$SIGNOFF_DIR, $SIGNOFF_HEADER and $SIGNOFF_NETLIST, alone --folder and --corner")
    parser.add_argument("--folder", help="run folder outside signoff")
    parser.add_argument("--corner", default="tt", help="corner outside signoff")
    options = parser.parse_args(arguments)
    try:
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        folder = os.environ.get("SIGNOFF_DIR")
        if header and netlist and folder:
            supply = float(os.environ["SIGNOFF_VDD"])
        elif options.folder:
            folder = os.path.abspath(options.folder)
            os.makedirs(folder, exist_ok=True)
            if options.corner not in SUPPLIES:
                raise ModelError(f"no corner {options.corner}")
            supply = SUPPLIES[options.corner]
            header, netlist = model_parameters.corner_header(folder, options.corner)
        else:
            raise ModelError("not under signoff: give --folder and --corner")

        values, silicon, notes = model_parameters.parameters(folder, header, netlist)
        parameter_file, silicon_file = model_parameters.write_sets(folder, values, silicon, notes)
        print("parameters: " + ", ".join(f"{name} {values[name]:.6g}" for name in model_parameters.NAMES))
        print("silicon parameters: " + ", ".join(f"{name} {silicon[name]:.6g}" for name in model_parameters.NAMES))

        image = compile_model(folder)
        model_log = run_model(image, parameter_file, supply, "model_driver")
        model_code, model_ohms = parse_run(model_log, "model", "code")
        model_sweep = parse_sweep(model_log, "model")
        silicon_code, silicon_ohms = parse_run(run_model(image, silicon_file, supply, "silicon"), "silicon", "code")
        silicon_errors = setting_errors(silicon_ohms)

        log = model_parameters.run_deck(folder, "model_array", header, netlist)
        if "failed operating points" in log:
            raise ModelError(f"the array run has failed operating points, see {folder}/model_array.log")
        transistor_code, transistor_ohms = parse_run(log, "array", "transistor_code")
        transistor_sweep = parse_sweep(log, "array")

        error, worst = compare(model_ohms, transistor_ohms)
        write_csv(os.path.join(folder, "model_settings.csv"), "setting", model_ohms, transistor_ohms)
        write_csv(os.path.join(folder, "model_sweep.csv"), "pad_v", model_sweep, transistor_sweep)
        with open(os.path.join(folder, "model_silicon.csv"), "w") as handle:
            handle.write("setting,silicon_ohm,error_pct\n")
            for setting in range(SETTINGS):
                handle.write(f"{setting},{silicon_ohms[setting]:.6f},{silicon_errors[setting]:.4f}\n")
    except (ModelError, OSError, KeyError, ValueError) as error:
        print(f"model: {error}")
        return 1
    for setting in range(SETTINGS):
        print(f"setting {setting}: model {model_ohms[setting]:.4f} ohm, transistors {transistor_ohms[setting]:.4f} ohm")
    print(f"error_ohm = {error:.4f}")
    print(f"model_code = {model_code}")
    print(f"transistor_code = {transistor_code}")
    print(f"worst_setting = {worst}")
    silicon_error, silicon_worst = worst_error(silicon_errors)
    for setting in range(SETTINGS):
        print(f"silicon estimate setting {setting}: {silicon_ohms[setting]:.4f} ohm, {silicon_errors[setting]:+.3f}%")
    print(f"silicon_code = {silicon_code}")
    print(f"silicon_worst_error_pct = {silicon_error:.4f}")
    print(f"silicon_worst_setting = {silicon_worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
