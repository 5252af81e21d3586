#!/usr/bin/env python3
"""Model against transistors: the stage bench's inputs through both, no fit between them."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import parameters as blocks  # noqa: E402
import residue  # noqa: E402

ROOT = blocks.ROOT
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"


# MODEL
def run_model(folder, parameter_file, inputs, decisions=None, noise=False, seed=1):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "inputs.txt").write_text("".join(f"{value:.6f}\n" for value in inputs))
    extra = []
    if decisions is not None:
        (folder / "decisions.txt").write_text("".join(f"{p} {n}\n" for p, n in decisions))
        extra = [f"+decisions={folder / 'decisions.txt'}"]
    binary = folder / "tb_stage.vvp"
    compile_log = folder / "compile.log"
    with open(compile_log, "w") as log:
        result = subprocess.run(
            ["iverilog", "-g2012", "-s", "tb_stage", "-o", str(binary),
             str(ROOT / "benches/model/tb_stage.sv"), str(ROOT / "rtl/hop_ramp_model.sv"),
             str(ROOT / "rtl/sequencer.sv"),
             "-l", str(CELLS / "sg13g2_stdcell.v"), "-l", str(CELLS / "sg13g2_udp.v")],
            stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise blocks.BlockError("model: compilation failed, see " + str(compile_log))
    record = folder / "record.txt"
    with open(folder / "model.log", "w") as log:
        result = subprocess.run(
            ["vvp", "-n", str(binary), f"+model_params={parameter_file}",
             f"+inputs={folder / 'inputs.txt'}", f"+record={record}",
             f"+model_noise={1 if noise else 0}", f"+model_seed={seed}", *extra],
            stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    text = (folder / "model.log").read_text()
    if result.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise blocks.BlockError("model: the run failed, see " + str(folder / "model.log"))
    return read_record(record, len(inputs))


def read_record(path, expected):
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 20 or words[0] != "conversion":
            raise blocks.BlockError(f"model: unread line {line!r}")
        fields = dict(zip(words[0::2], words[1::2]))
        try:
            rows.append({"vin": float(fields["vin"]), "dp": int(fields["dp"]),
                         "dn": int(fields["dn"]), "own_dp": int(fields["own_dp"]),
                         "own_dn": int(fields["own_dn"]), "residue": float(fields["residue"]),
                         "out_cross": float(fields["out_cross"]),
                         "out_open": float(fields["out_open"])})
        except (KeyError, ValueError):
            raise blocks.BlockError(f"model: unread line {line!r}")
    if len(rows) != expected:
        raise blocks.BlockError(f"model: {len(rows)} of {expected} conversions")
    return rows


# INPUTS
def read_inputs(path):
    levels = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#")[0].strip()
        if not text:
            continue
        try:
            level = float(text)
        except ValueError:
            raise blocks.BlockError(f"{path}: line {number} is not a level")
        if not 0.3 <= level <= 0.9:
            raise blocks.BlockError(f"{path}: {level} is outside the input range")
        levels.append(level)
    if len(levels) < 3:
        raise blocks.BlockError(f"{path}: fewer than three inputs")
    return levels


def replace_inputs(text, levels):
    """The stage deck with its input staircase replaced by levels, on the same ticks."""
    match = re.search(r"^vin_source\s+vin_s\s+0\s+pwl\((.*?)\)", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise blocks.BlockError("stage.sp: no vin_source staircase")
    words = match.group(1).replace("\n+", " ").split()
    try:
        times = [float(word.rstrip("n")) for word in words[2::2]]
    except ValueError:
        raise blocks.BlockError("stage.sp: the staircase's times are not in ns")
    if len(times) < 4 or len(times) % 2:
        raise blocks.BlockError("stage.sp: the staircase has no steps")
    first, period = times[0], times[2] - times[0]
    rise = times[1] - times[0]
    counts = {}
    for name in ("count_c", "stop_c"):
        found = re.search(rf"^\.csparam\s+{name}=(\S+)", text, re.MULTILINE)
        if not found:
            raise blocks.BlockError(f"stage.sp: no {name}")
        counts[name] = float(found.group(1))
    old_count = int(counts["count_c"])
    if len(times) != 2 * (old_count - 1):
        raise blocks.BlockError("stage.sp: the staircase and count_c disagree")

    points = [f"0 {levels[0]:.6f}"]
    for index in range(1, len(levels)):
        start = first + period * (index - 1)
        points.append(f"{start:.4f}n {levels[index - 1]:.6f} {start + rise:.4f}n {levels[index]:.6f}")
    staircase = "vin_source vin_s 0 pwl(" + "\n+ ".join(points) + ")"
    stop = counts["stop_c"] + (len(levels) - old_count) * period * 1e-9
    text = text[:match.start()] + staircase + text[match.end():]
    text = re.sub(r"^\.csparam\s+count_c=\S+", f".csparam count_c={len(levels)}", text,
                  flags=re.MULTILINE)
    return re.sub(r"^\.csparam\s+stop_c=\S+", f".csparam stop_c={stop:.6g}", text,
                  flags=re.MULTILINE)


# TRANSISTORS
def stage_deck(corner, levels=None):
    text = (ROOT / "benches/stage.sp").read_text()
    if levels is not None:
        text = replace_inputs(text, levels)
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            line = f".include {(ROOT / 'benches' / match.group(1)).resolve()}"
        lines.append(line.replace("$ROOT", str(ROOT)))
    lines.insert(1, f".include {corner.header}\n.include {corner.netlist}")
    return "\n".join(lines) + "\n"


def run_stage(corner, levels=None):
    text = stage_deck(corner, levels)
    # conversions.inc is read through its own include; its $ROOT is set here as well
    folder = corner.folder / "stage"
    folder.mkdir(parents=True, exist_ok=True)
    include = (ROOT / "benches/conversions.inc").read_text().replace("$ROOT", str(ROOT))
    (folder / "conversions.inc").write_text(include)
    text = text.replace(f".include {(ROOT / 'benches/conversions.inc').resolve()}",
                        f".include {folder / 'conversions.inc'}")
    blocks.run_deck(corner, "stage", text)
    lines = (folder / "conversions.txt").read_text().splitlines()
    _, conversions, _ = residue.parse(lines)
    return conversions


# AGREEMENT
def agreement(model_rows, stage_rows):
    worst, worst_input = -1.0, None
    for model_row, stage_row in zip(model_rows, stage_rows):
        if (model_row["dp"], model_row["dn"]) != (stage_row["dp"], stage_row["dn"]):
            raise blocks.BlockError(f"decisions differ at vin {stage_row['vin']:.4f}")
        difference = abs(model_row["residue"] - stage_row["read1"])
        if difference > worst:
            worst, worst_input = difference, stage_row["vin"]
    if worst_input is None:
        raise blocks.BlockError("no conversions to compare")
    return worst, worst_input


def compare(corner, parameter_file, stage_rows):
    inputs = [row["vin"] for row in stage_rows]
    decisions = [(row["dp"], row["dn"]) for row in stage_rows]
    model_rows = run_model(corner.folder / "model", parameter_file, inputs, decisions)
    return model_rows, agreement(model_rows, stage_rows)


def terms(model_rows, stage_rows):
    """Model less transistors at the crossing, over the fine stop and in the read, mV."""
    lines = []
    for model_row, stage_row in zip(model_rows, stage_rows):
        line = (f"vin {stage_row['vin']:.4f} transistors {stage_row['read1']:.5f} "
                f"model {model_row['residue']:.5f} "
                f"difference {1e3 * (model_row['residue'] - stage_row['read1']):+.3f} mV")
        if stage_row.get("out_cross") is not None and stage_row.get("out_open") is not None:
            cross = model_row["out_cross"] - stage_row["out_cross"]
            fall = ((model_row["out_open"] - model_row["out_cross"])
                    - (stage_row["out_open"] - stage_row["out_cross"]))
            read = ((model_row["residue"] - model_row["out_open"])
                    - (stage_row["read1"] - stage_row["out_open"]))
            line += f" (cross {1e3 * cross:+.3f} fall {1e3 * fall:+.3f} read {1e3 * read:+.3f})"
        lines.append(line)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--inputs", help="file of input levels, one a line, in place of the "
                        "stage bench's own, on the same ticks")
    arguments = parser.parse_args(argv)
    try:
        levels = read_inputs(arguments.inputs) if arguments.inputs else None
        corner = blocks.Corner(os.environ)
        values, _ = blocks.parameters(corner)
        values["vn_det"] = blocks.noise_block(corner)
        values["t_wake"] = blocks.wake_block(corner)
        parameter_file = corner.folder / "model_parameters.txt"
        blocks.write(values, parameter_file)
        stage_rows = run_stage(corner, levels)
        model_rows, (worst, worst_input) = compare(corner, parameter_file, stage_rows)
    except (blocks.BlockError, residue.BenchError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for line in terms(model_rows, stage_rows):
        print(line)
    differ = sum((row["own_dp"], row["own_dn"]) != (row["dp"], row["dn"]) for row in model_rows)
    print(f"agreement_mv = {worst * 1e3:.4f}")
    print(f"model_decisions_differ = {differ}")
    print(f"agreement_worst_vin = {worst_input:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
