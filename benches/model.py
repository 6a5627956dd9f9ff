import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_parameters  # noqa: E402
from model_parameters import ROOT, ModelError  # noqa: E402

SETTINGS = 31
SUPPLIES = {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_cold": 1.98, "ff_hot": 1.98}
CTRL = os.path.join(ROOT, "rtl", "becat_ctrl.sv")
NOMINAL = re.compile(r"\s*localparam\s+int\s+NOMINAL_HALF_CODES\s*=\s*(\d+)\s*;\s*")


def nominal_half_codes(path=CTRL):
    """N in half codes, from becat_ctrl's 'localparam int NOMINAL_HALF_CODES = number;', its one source."""
    if not os.path.isfile(path):
        raise ModelError(f"no {path}")
    found = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.split("//")[0]
            if "NOMINAL_HALF_CODES" not in text or "localparam" not in text:
                continue
            match = NOMINAL.fullmatch(text)
            if not match:
                raise ModelError(f"{path} line {number}: '{line.strip()}' is not "
                                 "'localparam int NOMINAL_HALF_CODES = number;'")
            found.append(int(match.group(1)))
    if not found:
        raise ModelError(f"{path} has no localparam NOMINAL_HALF_CODES")
    if len(found) > 1:
        raise ModelError(f"{path} gives NOMINAL_HALF_CODES {len(found)} times")
    if not 0 < found[0] < 126:
        raise ModelError(f"{path}: NOMINAL_HALF_CODES {found[0]} is not a half code inside 0 to 63")
    return found[0]


def scaled_code(code, setting, half):
    """code(n) = N + (c - N) 50 / (65 - n) with N = half / 2, rounded half up, held within 0 to 63.

    Setting 31 is taken as 30. Whole numbers only:
    floor(((half + 1)(65 - n) + (2c - half) 50) / (2 (65 - n))).
    """
    divisor = 65 - min(setting, 30)
    value = ((half + 1) * divisor + (2 * code - half) * 50) // (2 * divisor)
    return min(max(value, 0), 63)


def check_scaled(code, codes, half, source):
    """Each setting's bank code must be code(n) of the run's own code."""
    for setting in sorted(codes):
        expected = scaled_code(code, setting, half)
        if codes[setting] != expected:
            raise ModelError(f"{source}: setting {setting} runs the bank at {codes[setting]}, "
                             f"not code(n) = {expected} of code {code}")


def code_disagreements(model_codes, transistor_codes):
    """Settings where the model's bank code differs from the transistors'."""
    if sorted(model_codes) != sorted(transistor_codes):
        raise ModelError("the model and the transistors do not cover the same settings")
    return [setting for setting in sorted(model_codes) if model_codes[setting] != transistor_codes[setting]]


def six_bit(word, source, what):
    try:
        value = float(word)
    except ValueError:
        raise ModelError(f"{source}: {what} '{word}' is not a number") from None
    if value != int(value) or not 0 <= value <= 63:
        raise ModelError(f"{source}: {what} {word} is not a 6-bit code")
    return int(value)


def parse_run(text, source, code_name):
    """Reads a run's code and its 'setting N code K ohm R' lines.

    Every setting 0 to 30 must be there once with its bank code K and a
    positive resistance. Returns (code, {setting: K}, {setting: ohm}).
    """
    code = None
    codes = {}
    ohms = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == code_name and words[1] == "=":
            if code is not None:
                raise ModelError(f"{source}: two codes")
            code = six_bit(words[2], source, "code")
        elif words and words[0] == "setting":
            if len(words) != 6 or words[2] != "code" or words[4] != "ohm":
                raise ModelError(f"{source}: '{line.strip()}' is not 'setting N code K ohm R'")
            try:
                setting = float(words[1])
                ohm = float(words[5])
            except ValueError:
                raise ModelError(f"{source}: '{line.strip()}' is garbled") from None
            if setting != int(setting) or not 0 <= setting < SETTINGS:
                raise ModelError(f"{source}: no setting {words[1]}")
            if int(setting) in ohms:
                raise ModelError(f"{source}: setting {int(setting)} twice")
            if not 0 < ohm < 1e6:
                raise ModelError(f"{source}: setting {int(setting)} reads {words[5]} ohm")
            codes[int(setting)] = six_bit(words[3], source, f"setting {int(setting)} code")
            ohms[int(setting)] = ohm
    if code is None:
        raise ModelError(f"{source}: no {code_name}")
    missing = [setting for setting in range(SETTINGS) if setting not in ohms]
    if missing:
        raise ModelError(f"{source}: no resistance at settings {missing}")
    return code, codes, ohms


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


def write_settings_csv(path, model_codes, transistor_codes, model, transistors):
    """Every setting with each side's bank code, code(n), and its resistance."""
    if not sorted(model) == sorted(transistors) == sorted(model_codes) == sorted(transistor_codes):
        raise ModelError(f"{os.path.basename(path)}: the model and the transistors do not cover the same settings")
    with open(path, "w") as handle:
        handle.write("setting,model_code,transistor_code,model_ohm,transistor_ohm\n")
        for setting in sorted(model):
            handle.write(f"{setting},{model_codes[setting]},{transistor_codes[setting]},"
                         f"{model[setting]:.6f},{transistors[setting]:.6f}\n")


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


def write_silicon_csv(path, codes, ohms, errors):
    """One switch view's silicon estimate: every setting's bank code, resistance and error."""
    if not sorted(codes) == sorted(ohms) == sorted(errors) == list(range(SETTINGS)):
        raise ModelError(f"{os.path.basename(path)}: the estimate does not hold settings 0 to {SETTINGS - 1}")
    with open(path, "w") as handle:
        handle.write("setting,code,silicon_ohm,error_pct\n")
        for setting in range(SETTINGS):
            handle.write(f"{setting},{codes[setting]},{ohms[setting]:.6f},{errors[setting]:.4f}\n")


# the silicon estimate's files and figures by switch view: the drawn
# diffusion is the central figure, the schematic's 0.29/W the pessimistic bound
SILICON_FILES = {"drawn": "model_silicon.csv", "pessimistic": "model_silicon_pessimistic.csv"}
SILICON_PREFIXES = {"drawn": "silicon", "pessimistic": "silicon_pessimistic"}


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
    parser.add_argument("--view", default="extracted", choices=sorted(model_parameters.DRAINS),
                        help="the array's view outside signoff (default extracted, the judged one)")
    options = parser.parse_args(arguments)
    try:
        # N first: a garbled source stops the run at once
        half = nominal_half_codes()
        print(f"nominal code from rtl/becat_ctrl.sv: NOMINAL_HALF_CODES {half}, N {half / 2:g}")
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        folder = os.environ.get("SIGNOFF_DIR")
        view = "extracted"
        if header and netlist and folder:
            supply = float(os.environ["SIGNOFF_VDD"])
        elif options.folder:
            view = options.view
            folder = os.path.abspath(options.folder)
            os.makedirs(folder, exist_ok=True)
            if options.corner not in SUPPLIES:
                raise ModelError(f"no corner {options.corner}")
            supply = SUPPLIES[options.corner]
            header, netlist = model_parameters.corner_header(folder, options.corner, view)
        else:
            raise ModelError("not under signoff: give --folder and --corner")
        print(f"array view: {view}")

        values, silicon, notes = model_parameters.parameters(folder, header, netlist, view)
        files = model_parameters.write_sets(folder, values, silicon, notes, view)
        print("parameters: " + ", ".join(f"{name} {values[name]:.6g}" for name in model_parameters.NAMES))
        for switch in model_parameters.SWITCH_VIEWS:
            print(f"silicon parameters, {switch} switch: "
                  + ", ".join(f"{name} {silicon[switch][name]:.6g}" for name in model_parameters.NAMES))

        image = compile_model(folder)
        model_log = run_model(image, files["judged"], supply, "model_driver")
        model_code, model_codes, model_ohms = parse_run(model_log, "model", "code")
        check_scaled(model_code, model_codes, half, "model")
        model_sweep = parse_sweep(model_log, "model")
        estimates = {}
        for switch in model_parameters.SWITCH_VIEWS:
            name = SILICON_PREFIXES[switch]
            log = run_model(image, files[switch], supply, name)
            code, codes, ohms = parse_run(log, name, "code")
            check_scaled(code, codes, half, name)
            estimates[switch] = (code, codes, ohms, setting_errors(ohms))

        # the array's search decides as the model does, on the comparator's
        # offset and the reference's ratio from their block runs
        decision = {"NOMINAL_HALF_CODES": half, "REFERENCE_RATIO": f"{values['reference_ratio']:.9g}",
                    "COMPARATOR_OFFSET": f"{values['comparator_offset']:.9g}"}
        log = model_parameters.run_deck(folder, "model_array", header, netlist, decision)
        if "failed operating points" in log:
            raise ModelError(f"the array run has failed operating points, see {folder}/model_array.log")
        transistor_code, transistor_codes, transistor_ohms = parse_run(log, "array", "transistor_code")
        check_scaled(transistor_code, transistor_codes, half, "array")
        transistor_sweep = parse_sweep(log, "array")

        error, worst = compare(model_ohms, transistor_ohms)
        disagreements = code_disagreements(model_codes, transistor_codes)
        write_settings_csv(os.path.join(folder, "model_settings.csv"), model_codes, transistor_codes,
                           model_ohms, transistor_ohms)
        write_csv(os.path.join(folder, "model_sweep.csv"), "pad_v", model_sweep, transistor_sweep)
        for switch, (_, codes, ohms, errors) in estimates.items():
            write_silicon_csv(os.path.join(folder, SILICON_FILES[switch]), codes, ohms, errors)
    except (ModelError, OSError, KeyError, ValueError) as error:
        print(f"model: {error}")
        return 1
    for setting in range(SETTINGS):
        if model_codes[setting] == transistor_codes[setting]:
            used = f"code(n) {model_codes[setting]}"
        else:
            used = f"code(n) {model_codes[setting]} model, {transistor_codes[setting]} transistors"
        print(f"setting {setting}: {used}, model {model_ohms[setting]:.4f} ohm, "
              f"transistors {transistor_ohms[setting]:.4f} ohm")
    if model_code == transistor_code and not disagreements:
        print(f"the model and the transistors agree on code {model_code} and on code(n) at all {SETTINGS} settings")
    else:
        print(f"the model and the transistors disagree: code {model_code} against {transistor_code}, "
              f"code(n) at settings {disagreements}")
    print(f"error_ohm = {error:.4f}")
    print(f"model_code = {model_code}")
    print(f"transistor_code = {transistor_code}")
    print(f"nominal_code = {half / 2:g}")
    print(f"code_disagreements = {len(disagreements)}")
    print(f"worst_setting = {worst}")
    # the estimate: heads, and the drawn diffusion beside the 0.29/W bound
    drawn, pessimistic = estimates["drawn"], estimates["pessimistic"]
    for setting in range(SETTINGS):
        print(f"silicon estimate setting {setting}: drawn code(n) {drawn[1][setting]}, "
              f"{drawn[2][setting]:.4f} ohm, {drawn[3][setting]:+.3f}%; 0.29/W code(n) {pessimistic[1][setting]}, "
              f"{pessimistic[2][setting]:.4f} ohm, {pessimistic[3][setting]:+.3f}%")
    for switch in model_parameters.SWITCH_VIEWS:
        code, _, _, errors = estimates[switch]
        error, worst = worst_error(errors)
        prefix = SILICON_PREFIXES[switch]
        print(f"{prefix}_code = {code}")
        print(f"{prefix}_worst_error_pct = {error:.4f}")
        print(f"{prefix}_worst_setting = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
