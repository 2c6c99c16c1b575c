#!/usr/bin/env python3
# =============================================================================
# agreement.py - model against whole-circuit calibration at one corner
# =============================================================================
import argparse
import math
import os
import pathlib
import re
import signal
import subprocess
import sys
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ModelError, ParameterError, load_parameters, nominal_calibration  # noqa: E402

RANGES      = ("slow", "fast")
DECKS       = {name: ROOT / "benches" / f"calibrate_{name}.sp" for name in RANGES}
MODEL_BENCH = ROOT / "scripts" / "model_bench.py"
NGSPICE     = ["ngspice"]
LAST_CODE   = 511
LOG_TAIL    = 8

INCLUDE     = re.compile(r'^\s*\.inc(?:lude)?\s+"?\$ROOT/(?P<path>[^"\s]+)"?\s*$', re.IGNORECASE)
FIGURE      = re.compile(r"^(?P<name>\w+)\s*=\s*(?P<value>.*?)\s*$")
FAILURE     = re.compile(r"^(measure_calibration: .*|.*\bmeas\b.*\bfailed!.*|error\b.*"
                         r"|.*timestep too small.*)$", re.IGNORECASE)
PARAMETERS  = "parameters: "


class AgreementError(Exception):
    pass


@dataclass(frozen=True)
class Calibration:
    freq_hz: float
    code: int


@dataclass(frozen=True)
class Job:
    name: str
    command: list
    folder: pathlib.Path
    log: pathlib.Path


# -----------------------------------------------------------------------------
# Environment
# -----------------------------------------------------------------------------
def setting(environment, key):
    value = environment.get(key, "")
    if not value:
        raise AgreementError(f"{key} is not set; run the bench through signoff")
    return value


def existing_file(environment, key):
    path = pathlib.Path(setting(environment, key))
    if not path.is_file():
        raise AgreementError(f"{key} names {path}, which does not exist")
    return path


def number_setting(environment, key):
    text = setting(environment, key)
    try:
        value = float(text)
    except ValueError:
        raise AgreementError(f"{key} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise AgreementError(f"{key} = {text!r} is not finite")
    return value


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
# Includes under $ROOT are inlined, because ngspice expands $ROOT in an
# .include path but not in the d_cosim model's simulation string.
def expand(path, root, parents=()):
    path = pathlib.Path(path)
    if path in parents:
        raise AgreementError(f"{path} includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise AgreementError(f"{path} cannot be read ({error.strerror})") from None

    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            lines.extend(expand(root / match["path"], root, parents + (path,)))
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return lines


def write_deck(source, header, netlist, folder, root=ROOT):
    lines = expand(source, root)
    if not lines or not lines[0].strip():
        raise AgreementError(f"{source} has no title line")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    body = [lines[0], f'.include "{header}"', f'.include "{netlist}"'] + lines[1:]
    deck.write_text("\n".join(body) + "\n")
    return deck


# -----------------------------------------------------------------------------
# Jobs
# -----------------------------------------------------------------------------
def calibration_job(name, header, netlist, directory):
    folder = directory / f"calibrate_{name}"
    deck = write_deck(DECKS[name], header, netlist, folder)
    return Job(f"calibrate_{name}", NGSPICE + ["-b", deck.name], folder, folder / "run.log")


def parameter_job(directory):
    # Refuse before the calibrations start, because they take minutes.
    if not MODEL_BENCH.is_file():
        raise AgreementError(f"{MODEL_BENCH} does not exist, so the model has no parameters")
    folder = directory / "model"
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(pathlib.Path(__file__).resolve()), "--parameters", str(folder)]
    return Job("model", command, folder, folder / "parameters.log")


def tail(path, count=LOG_TAIL):
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError:
        return f"    ({path} cannot be read)"
    return "\n".join("    " + line for line in lines[-count:]) or "    (empty log)"


def run_jobs(jobs):
    """Start every job at once and wait for all; CPU seconds of each."""
    running = {}
    errors = []
    try:
        for job in jobs:
            with open(job.log, "w") as log:
                try:
                    running[job.name] = subprocess.Popen(job.command, cwd=job.folder, stdout=log,
                                                         stderr=subprocess.STDOUT)
                except OSError as error:
                    errors.append(f"{job.name}: {job.command[0]} cannot be started ({error.strerror})")

        cpu = {}
        for job in jobs:
            process = running.get(job.name)
            if process is None:
                continue
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
            cpu[job.name] = usage.ru_utime + usage.ru_stime
            if process.returncode != 0:
                errors.append(f"{job.name}: exited with {process.returncode}, last lines of "
                              f"{job.log}:\n{tail(job.log)}")
    finally:
        for process in running.values():
            if process.returncode is None:
                process.terminate()
                process.wait()

    if errors:
        raise AgreementError("\n".join(errors))
    return cpu


# -----------------------------------------------------------------------------
# Results
# -----------------------------------------------------------------------------
def read_calibration(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise AgreementError(f"{path} does not exist")

    values = {}
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        if FAILURE.match(line):
            raise AgreementError(f"{path}: {line}")
        match = FIGURE.match(line)
        if not match or match["name"] not in ("freq_hz", "trim_code"):
            continue
        if match["name"] in values:
            raise AgreementError(f"{path}: {match['name']} printed twice")
        try:
            values[match["name"]] = float(match["value"])
        except ValueError:
            raise AgreementError(f"{path}: unreadable value in '{line}'") from None

    for name in ("freq_hz", "trim_code"):
        if name not in values:
            raise AgreementError(f"{path}: no {name}")
    freq = values["freq_hz"]
    if not math.isfinite(freq) or freq <= 0:
        raise AgreementError(f"{path}: freq_hz = {freq} is not a positive frequency")
    code = values["trim_code"]
    if not math.isfinite(code) or code != round(code) or not 0 <= code <= LAST_CODE:
        raise AgreementError(f"{path}: trim_code = {code} is not a code from 0 to {LAST_CODE}")
    return Calibration(freq, int(code))


def read_parameter_path(log):
    try:
        lines = pathlib.Path(log).read_text(errors="replace").splitlines()
    except OSError as error:
        raise AgreementError(f"{log} cannot be read ({error.strerror})") from None
    found = [line[len(PARAMETERS):].strip() for line in lines if line.startswith(PARAMETERS)]
    if len(found) != 1 or not found[0]:
        raise AgreementError(f"{log} names {len(found)} parameter files, one is expected")
    return pathlib.Path(found[0])


def agreement_pct(model_hz, transistor_hz):
    for name, value in (("model", model_hz), ("transistor", transistor_hz)):
        if not math.isfinite(value) or value <= 0:
            raise AgreementError(f"{name} frequency {value} is not a positive frequency")
    return (model_hz - transistor_hz) / transistor_hz * 100


def model_calibrations(path, corner, vdd, temp):
    try:
        params = load_parameters(path)
        if params.corner != corner:
            raise AgreementError(f"{path} holds corner {params.corner}, the bench runs {corner}")
        if not math.isclose(params.vdd, vdd, abs_tol=1e-9) or not math.isclose(params.temp, temp,
                                                                                  abs_tol=1e-9):
            raise AgreementError(f"{path} holds {params.vdd:g} V and {params.temp:g} C, "
                                 f"the bench runs {vdd:g} V and {temp:g} C")
        calibrations = {}
        for name in RANGES:
            code, freq = nominal_calibration(params, name)
            calibrations[name] = Calibration(freq, code)
        return calibrations
    except (ParameterError, ModelError) as error:
        raise AgreementError(str(error)) from None


def figures(model, transistor):
    values = {}
    for name in RANGES:
        values[f"{name}_pct"] = agreement_pct(model[name].freq_hz, transistor[name].freq_hz)
    for name in RANGES:
        values[f"model_code_{name}"] = model[name].code
        values[f"transistor_code_{name}"] = transistor[name].code
        values[f"model_freq_{name}_hz"] = model[name].freq_hz
        values[f"transistor_freq_{name}_hz"] = transistor[name].freq_hz
    return values


def format_value(value):
    return str(value) if isinstance(value, int) else f"{value:.8g}"


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------
def extract(folder):
    sys.path.insert(0, str(ROOT / "scripts"))
    try:
        from model_bench import extract_parameters
    except ImportError as error:
        raise AgreementError(f"the model's parameter bench cannot be loaded ({error})") from None
    path = pathlib.Path(extract_parameters(pathlib.Path(folder))).resolve()
    if not path.is_file():
        raise AgreementError(f"the parameter bench returned {path}, which does not exist")
    return path


def bench(environment):
    directory = pathlib.Path(setting(environment, "SIGNOFF_DIR"))
    header = existing_file(environment, "SIGNOFF_HEADER")
    netlist = existing_file(environment, "SIGNOFF_NETLIST")
    corner = setting(environment, "SIGNOFF_CORNER")
    vdd = number_setting(environment, "SIGNOFF_VDD")
    temp = number_setting(environment, "SIGNOFF_TEMP")

    parameters = parameter_job(directory)
    calibrations = [calibration_job(name, header, netlist, directory) for name in RANGES]
    cpu = run_jobs(calibrations + [parameters])

    transistor = {}
    errors = []
    for name, job in zip(RANGES, calibrations):
        try:
            transistor[name] = read_calibration(job.log)
        except AgreementError as error:
            errors.append(str(error))
    try:
        model = model_calibrations(read_parameter_path(parameters.log), corner, vdd, temp)
    except AgreementError as error:
        errors.append(str(error))
    if errors:
        raise AgreementError("\n".join(errors))

    values = figures(model, transistor)
    for job in calibrations + [parameters]:
        values[f"cpu_{job.name}_s"] = cpu[job.name]
    return values


def stop_on_signal(signum, frame):
    sys.exit(128 + signum)


def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(
        description="Nominal calibration of the model against the whole circuit on both ranges.")
    parser.add_argument("--parameters", metavar="FOLDER",
                        help="only run the model's parameter bench in FOLDER")
    args = parser.parse_args(argv)
    environment = os.environ if environment is None else environment

    try:
        if args.parameters:
            print(f"{PARAMETERS}{extract(args.parameters)}")
            return 0
        values = bench(environment)
    except AgreementError as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    signal.signal(signal.SIGTERM, stop_on_signal)
    sys.exit(main())
