#!/usr/bin/env python3
import argparse
import importlib.util
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
SOURCES = [ROOT / "benches/model/tb_sndr.sv", ROOT / "rtl/hop_ramp_model.sv", ROOT / "rtl/sequencer.sv"]
SEED = 1

spec = importlib.util.spec_from_file_location("sndr", ROOT / "benches/model/sndr.py")
sndr = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sndr)


class RunError(Exception):
    pass


def work_folder():
    return pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/sndr").resolve()


# COMPILE
# The kit's cell files are read as libraries, so only the sequencer's clock gate is
# elaborated. iverilog's complaints about the cells' specify blocks stay in the log.
def compile_bench(work):
    work.mkdir(parents=True, exist_ok=True)
    executable = work / "tb_sndr.vvp"
    log = work / "tb_sndr.compile.log"
    command = ["iverilog", "-g2012", "-Wall", "-s", "tb_sndr", "-o", str(executable),
               *map(str, SOURCES),
               "-l", str(CELLS / "sg13g2_stdcell.v"), "-l", str(CELLS / "sg13g2_udp.v")]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"iverilog did not start: {error}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not executable.exists():
        errors = [line for line in log.read_text().splitlines() if "sorry: ifnone" not in line]
        raise RunError("tb_sndr did not compile:\n" + "\n".join(errors))
    return executable


def run_bench(executable, parameters, record, samples, noise, seed=SEED, amplitude=None,
              cycles=None, moving=True):
    record = pathlib.Path(record).resolve()
    record.unlink(missing_ok=True)
    command = ["vvp", "-n", str(pathlib.Path(executable).resolve()), f"+model_params={parameters}",
               f"+model_noise={1 if noise else 0}", f"+model_seed={seed}",
               f"+samples={samples}", f"+record={record}"]
    if amplitude is not None:
        command.append(f"+amplitude={amplitude:.9f}")
    if cycles is not None:
        command.append(f"+cycles={cycles}")
    command.append(f"+moving={1 if moving else 0}")
    log = record.with_suffix(".log")
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=record.parent)
    except OSError as error:
        raise RunError(f"vvp did not start: {error}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RunError(f"tb_sndr failed ({log}):\n{result.stdout}{result.stderr}")
    if not record.exists():
        raise RunError(f"tb_sndr wrote no {record.name}")
    return record


def prime_cycles(samples, fraction):
    """The largest prime number of cycles at or below fraction of the record."""
    candidate = int(samples * fraction)
    while candidate > 2 and any(candidate % divisor == 0
                                for divisor in range(2, int(candidate ** 0.5) + 1)):
        candidate -= 1
    if candidate < 3 or 2 * candidate >= samples:
        raise RunError(f"no coherent prime below {fraction} of {samples} samples")
    return candidate


def measure(executable, parameters, work, samples, noise, cycles=None, moving=True, tag=""):
    name = tag + ("noise" if noise else "noiseless")
    record = run_bench(executable, parameters, work / f"record_{name}.txt", samples, noise,
                       cycles=cycles, moving=moving)
    results, rows = sndr.figures(sndr.read(record))
    sndr.write_spectrum(work / f"spectrum_{name}.txt", rows)
    return results


def main(argv):
    parser = argparse.ArgumentParser(prog="run_sndr")
    parser.add_argument("parameters", help="model parameter file, one name and value a line")
    parser.add_argument("samples", nargs="?", type=int, default=4096)
    parser.add_argument("--fraction", type=float,
                        help="tone at the largest prime number of cycles below this part of fs")
    parser.add_argument("--held", action="store_true",
                        help="hold vin through each conversion, as an ideal sample-and-hold")
    parser.add_argument("--tag", default="", help="prefix of the printed names and files")
    args = parser.parse_args(argv[1:])
    parameters = pathlib.Path(args.parameters).resolve()
    work = work_folder()
    try:
        if not parameters.is_file():
            raise RunError(f"no parameter file {parameters}")
        cycles = prime_cycles(args.samples, args.fraction) if args.fraction else None
        executable = compile_bench(work)
        tag = f"{args.tag}_" if args.tag else ""
        noisy = measure(executable, parameters, work, args.samples, True, cycles, not args.held, tag)
        quiet = measure(executable, parameters, work, args.samples, False, cycles, not args.held, tag)
    except (OSError, RunError, sndr.RecordError) as error:
        print(f"run_sndr: {error}", file=sys.stderr)
        return 1
    print(f"{tag}sndr_db = {noisy['sndr_db']:.6g}")
    print(f"{tag}enob = {noisy['enob']:.6g}")
    print(f"{tag}signal_bin = {noisy['signal_bin']}")
    print(f"{tag}signal_dbfs = {noisy['signal_dbfs']:.6g}")
    print(f"{tag}sndr_noiseless_db = {quiet['sndr_db']:.6g}")
    print(f"{tag}enob_noiseless = {quiet['enob']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
