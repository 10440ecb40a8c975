#!/usr/bin/env python3
"""The model command bench: parameters and calibration on the whole netlist, then the model."""
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import GAIN, MeasureError, read_wrdata, trim_code  # noqa: E402

ROOT = os.getcwd()
DECKS = os.path.join(ROOT, "benches", "model")
LIBRARIES = {"kernelbridge_sar.sp": "sar_cosim.so", "kernelbridge_param.sp": "param_sequence.so"}
MODEL_SOURCES = ["rtl/sar_cal.sv", "model/kernelbridge_model.sv", "model/model_run.sv"]
LEVEL = re.compile(r"^level (\w+) (\S+)\s*$")
TRIAL = re.compile(r"^trial (\S+) (\S+)\s*$")
ERROR = re.compile(r"^(error|.*\berror\b:|.*simulation\(s\) aborted|.*timestep too small)", re.I)
PARAMETER_STEPS = ["code0"] + [f"bit{bit}" for bit in range(6)]


class BenchError(Exception):
    pass


def number(text):
    value = float(text)
    if value != value or abs(value) == float("inf"):
        raise BenchError(f"not a number: {text}")
    return value


# The comparator's trials reset the transient, which a d_cosim library does not follow, so their
# logic is a set of fixed levels: code 32, CAL low, the comparator clocked.
FIXED_LOGIC = """Adone done_d logic_low
Acal cal_d logic_low
Acmp cmp_en_d logic_high
At5 t5_d logic_high
At4 t4_d logic_low
At3 t3_d logic_low
At2 t2_d logic_low
At1 t1_d logic_low
At0 t0_d logic_low
.model logic_high d_pullup
.model logic_low d_pulldown
"""


def write_tops(folder):
    """ip/kernelbridge.sp without its leaf includes (signoff's netlist has them): with the SAR's
    d_cosim library, with the parameter sequence, and with fixed logic levels. Only the logic
    changes, so every transistor keeps its place in the instance order and its mismatch draw."""
    with open(os.path.join(ROOT, "ip", "kernelbridge.sp")) as handle:
        lines = [line for line in handle if not line.lower().startswith(".include")]
    text = "".join(lines)
    sar = [line for line in lines if line.startswith("Asar ")]
    if "$ROOT/build/cosim/sar_cosim.so" not in text or len(sar) != 1:
        raise BenchError("ip/kernelbridge.sp no longer has one Asar on the SAR's d_cosim library")
    tops = {"kernelbridge_fixed.sp": text.replace(sar[0], FIXED_LOGIC)}
    for name, library in LIBRARIES.items():
        path = os.path.join(ROOT, "build", "cosim", library)
        if not os.path.exists(path):
            raise BenchError(f"{path} is missing: run make cosim")
        tops[name] = text.replace("$ROOT/build/cosim/sar_cosim.so", path)
    for name, top in tops.items():
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(top)


def run_deck(folder, deck):
    """Runs one deck of benches/model in the run folder; returns its levels and trials."""
    shutil.copy(os.path.join(DECKS, deck), folder)
    log = os.path.join(folder, deck.replace(".sp", ".log"))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        lines = handle.read().splitlines()
    errors = [line for line in lines if ERROR.match(line.strip())]
    if result.returncode or errors:
        raise BenchError(f"{deck}: ngspice exit {result.returncode}, {errors[:3]}")
    levels, trials = {}, []
    for line in lines:
        if match := LEVEL.match(line.strip()):
            levels[match[1]] = number(match[2])
        elif match := TRIAL.match(line.strip()):
            trials.append((number(match[1]), number(match[2])))
    return levels, trials


def comparator_threshold(trials, supply):
    """OUT - VREF at which the comparator flips, between the highest level answered low and the
    lowest answered high."""
    if len(trials) != 12:
        raise BenchError(f"{len(trials)} comparator trials instead of 12")
    low = [level for level, answer in trials if answer < supply / 2]
    high = [level for level, answer in trials if answer >= supply / 2]
    if not low or not high:
        raise BenchError("the comparator's threshold lies outside the bisection")
    if max(low) > min(high):
        raise BenchError(f"the comparator answered high at {min(high):.3f} mV and low at "
                         f"{max(low):.3f} mV")
    return (max(low) + min(high)) / 2, min(high) - max(low)


def parameters(folder, supply):
    levels, _ = run_deck(folder, "params.sp")
    missing = {"code32", "cal32", "code63", *PARAMETER_STEPS} - levels.keys()
    if missing:
        raise BenchError(f"params.sp printed no {sorted(missing)}")
    rest, trials = run_deck(folder, "comparator.sp")
    if "rest" not in rest:
        raise BenchError("comparator.sp printed no level at rest")
    threshold, bracket = comparator_threshold(trials, supply)
    steps = [levels[f"bit{bit}"] - levels["code0"] for bit in range(6)]
    lsb = (levels["code0"] - levels["code63"]) / 63
    return {
        "vos_out_mv": levels["code32"],
        "cal_step_mv": levels["cal32"] - levels["code32"],
        **{f"bit_step{bit}_mv": step for bit, step in enumerate(steps)},
        "comp_offset_mv": threshold,
        "comp_bracket_mv": bracket,
        "comp_rest_mv": rest["rest"],
        "lsb_mv": lsb,
        "dac_superposition_lsb": (levels["code63"] - levels["code0"] - sum(steps)) / lsb,
    }


def transistor_calibration(folder):
    levels, _ = run_deck(folder, "cal.sp")
    if not {"pretrim", "residual"} <= levels.keys():
        raise BenchError("cal.sp printed no pre-trim or residual level")
    time, columns = read_wrdata(os.path.join(folder, "cal.dat"),
                                ["v(done)", "v(vdd)"] + [f"v(trim{bit})" for bit in range(6)])
    if columns["v(done)"][-1] < columns["v(vdd)"][-1] / 2:
        raise BenchError("DONE is low at the end of the calibration")
    return trim_code(columns), levels["pretrim"], levels["residual"]


def amplifier(folder):
    levels, _ = run_deck(folder, "ac.sp")
    if not {"gain", "pole"} <= levels.keys():
        raise BenchError("ac.sp printed no gain or pole")
    return levels["gain"], levels["pole"]


def run_model(folder, values):
    binary = os.path.join(folder, "model_run.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary] + [os.path.join(ROOT, source) for
                   source in MODEL_SOURCES], check=True)
    names = ["gain", "pole_hz", "vos_out_mv", "cal_step_mv", "comp_offset_mv"] + \
        [f"bit_step{bit}_mv" for bit in range(6)]
    arguments = [f"+{name}={values[name]:.6g}" for name in names]
    result = subprocess.run(["vvp", "-n", binary] + arguments, capture_output=True, text=True,
                            cwd=folder)
    with open(os.path.join(folder, "model_run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    found = dict(re.findall(r"^(model_\w+) = (\S+)\s*$", result.stdout, re.M))
    if result.returncode or not {"model_code", "model_residual_mv"} <= found.keys():
        raise BenchError(f"the model run failed: {result.stdout[-300:]} {result.stderr[-300:]}")
    return int(found["model_code"]), number(found["model_residual_mv"])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.exists(os.path.join(folder, "header.spice")):
        raise BenchError("run by signoff: SIGNOFF_DIR holds no header.spice")
    supply = number(os.environ["SIGNOFF_VDD"])
    write_tops(folder)
    shutil.copy(os.path.join(DECKS, "sources.inc"), folder)

    values = parameters(folder, supply)
    print(f"pretrim_params_mv = {abs(values['vos_out_mv']) / GAIN:.4f}")
    for name, value in values.items():
        print(f"{name} = {value:.4f}")

    values["gain"], values["pole_hz"] = amplifier(folder)
    print(f"gain = {values['gain']:.4f}")
    print(f"pole_mhz = {values['pole_hz'] / 1e6:.3f}")

    # make spreads needs the parameters alone
    if os.environ.get("MODEL_PARTS") == "params":
        return 0

    code, pretrim, residual = transistor_calibration(folder)
    print(f"pretrim_cal_mv = {abs(pretrim) / GAIN:.4f}")
    print(f"pretrim_diff_mv = {abs(pretrim - values['vos_out_mv']) / GAIN:.4f}")
    print(f"transistor_code = {code}")
    print(f"transistor_residual_mv = {residual / values['gain']:.4f}")

    model_code, model_residual = run_model(folder, values)
    print(f"model_code = {model_code}")
    print(f"model_residual_mv = {model_residual:.4f}")
    print(f"code_error_lsb = {abs(model_code - code)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, OSError, subprocess.CalledProcessError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
