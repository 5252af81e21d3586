#!/usr/bin/env python3
"""Parameters of the stage's model from block runs at one corner."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import residue  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
MODEL = Path(__file__).resolve().parent
PERIOD_NS = 50.0
FIRST_TICK_NS = 100.0

# Inputs of the network block: two a decision region, away from the thresholds.
NETWORK_INPUTS = [(0.40, -1), (0.50, -1), (0.56, 0), (0.64, 0), (0.70, 1), (0.80, 1)]

# The stops block converts at both edges of each decision region, so that the residues span the
# range and the leftovers are taken where the stage converts: at the ends of the input range, and
# this far from each comparator's measured threshold.
STOP_ENDS = (0.36, 0.84)
STOP_MARGIN = 0.008

LINE_RESIDUAL = 0.25e-3

# Levels at which the sampling block holds vin still, then ramps it through them, V/s.
SAMPLE_LEVELS = [0.40, 0.60, 0.80]
SAMPLE_SLOPE = 10e6
RAMP_NS = 15.0

# The load's capacitors are instances in its netlist. Cs, Cf, Cos and Cr are one drawn array,
# read on the netlist that the stage simulates.
LOAD_CAPACITORS = {"XC1": "spice/load_replica.spice", "XC2": "spice/load_replica.spice",
                   "XCREF": "spice/load_replica.spice"}
ARRAY_CAPACITORS = {"XCS": "bs", "XCF": "out", "XCOS": "kick"}
CAPACITORS = [*ARRAY_CAPACITORS, "XCR", *LOAD_CAPACITORS]


class BlockError(Exception):
    pass


# CORNER
class Corner:
    def __init__(self, environment):
        def need(name):
            value = environment.get(name)
            if not value:
                raise BlockError(f"{name} is not set; run under signoff or set it by hand")
            return value

        self.header = Path(need("SIGNOFF_HEADER"))
        self.netlist = Path(need("SIGNOFF_NETLIST"))
        self.folder = Path(need("SIGNOFF_DIR"))
        self.name = environment.get("SIGNOFF_CORNER", "corner")
        self.vdd = float(need("SIGNOFF_VDD"))
        self.temp = float(need("SIGNOFF_TEMP"))
        self.vcm = float(need("SIGNOFF_VCM"))
        self.vrefp = float(need("SIGNOFF_VREFP"))
        self.vrefn = float(need("SIGNOFF_VREFN"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BlockError(f"missing {path}")


# NGSPICE
def run_deck(corner, name, text):
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not init.is_file():
        raise BlockError(f"missing {init}")
    shutil.copy(init, folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text(errors="replace")
    trouble = [line for line in output.splitlines()
               if not line.lstrip().lower().startswith("warning") and re.search(r"\berror\b|failed|interrupted|no simulations run|timestep too small",
                            line, re.IGNORECASE)]
    if result.returncode != 0 or trouble:
        raise BlockError(f"{name}: ngspice exit {result.returncode}: " + "; ".join(trouble[:5]))
    return folder


def deck_head(corner, title, parameters=None):
    lines = [title,
             f".include {corner.header}",
             f".include {corner.netlist}",
             f".include {ROOT / 'spice/sampling_network.spice'}",
             f".include {ROOT / 'spice/load_replica.spice'}",
             f".include {ROOT / 'benches/references.inc'}"]
    for key, value in (parameters or {}).items():
        lines.append(f".param {key}={value:.9g}")
    return "\n".join(lines) + "\n"


def read_fields(path, first):
    text = path.read_text()
    if f"{first} done" not in text:
        raise BlockError(f"{path.name} ends early")
    return [line.split() for line in text.splitlines() if line.strip()]


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise BlockError(f"not a number: {text}")
    if not math.isfinite(value):
        raise BlockError(f"not a number: {text}")
    return value


# CAPACITORS
def capacitor_sizes():
    sizes = {}
    for name, source in LOAD_CAPACITORS.items():
        text = (ROOT / source).read_text()
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", text, re.MULTILINE)
        if not match:
            raise BlockError(f"no {name} in {source}")
        sizes[name] = (match.group(1), match.group(2))
    return sizes


def capacitors_block(corner):
    """The array driven on x and on xr in turn, every other port held, and the load's caps alone.

    Cs, Cf and Cos are x's capacitance to bs, out and kick, wiring included. XCR is taken as xr's
    whole capacitance less x's own beyond those three, so that c_xr = XCR + c_x - Cs - Cf - Cos
    holds for the array as it did for separate capacitors.
    """
    ports = ["x", "xr", "bs", "out", "kick", "vssa"]
    lines = ["capacitors of the charge equation", f".include {corner.header}", f".include {corner.netlist}"]
    for copy, driven in enumerate(("x", "xr")):
        nodes = [f"{port}{copy}" for port in ports]
        lines.append(f"xarray{copy} {' '.join(nodes)} cap_array")
        for port, node in zip(ports, nodes):
            ac = " ac 1" if port == driven else ""
            lines.append(f"v{node} {node} 0 dc 0{ac}")
    names = list(capacitor_sizes().items())
    for index, (name, (width, length)) in enumerate(names):
        lines += [f"X{name} top{index} bottom{index} cap_cmim w={width} l={length} m=1",
                  f"vtop{index} top{index} 0 dc 0 ac 1",
                  f"vbottom{index} bottom{index} 0 0"]
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg", "let w = 2 * pi * 1e6"]
    for port in ports[1:]:
        lines.append(f"let c = abs(imag(i(v{port}0))) / w")
        lines.append(f'echo "x_{port} $&c" >> capacitors.txt')
    for port in ports:
        if port != "xr":
            lines.append(f"let c = abs(imag(i(v{port}1))) / w")
            lines.append(f'echo "xr_{port} $&c" >> capacitors.txt')
    for index, (name, _) in enumerate(names):
        lines.append(f"let c = abs(imag(i(vbottom{index}))) / w")
        lines.append(f'echo "{name} $&c" >> capacitors.txt')
    lines += ['echo "capacitors done" >> capacitors.txt', ".endc", ".end"]
    folder = run_deck(corner, "capacitors", "\n".join(lines) + "\n")
    read = {}
    for words in read_fields(folder / "capacitors.txt", "capacitors"):
        if words[0] != "capacitors":
            read[words[0]] = number(words[1])
    wanted = [f"x_{port}" for port in ports[1:]] + [f"xr_{port}" for port in ports if port != "xr"]
    wanted += list(LOAD_CAPACITORS)
    missing = [key for key in wanted if key not in read]
    if missing:
        raise BlockError("capacitors: missing " + ", ".join(missing))
    values = {name: read[f"x_{port}"] for name, port in ARRAY_CAPACITORS.items()}
    x_total = sum(read[f"x_{port}"] for port in ports[1:])
    xr_total = sum(read[f"xr_{port}"] for port in ports if port != "xr")
    values["XCR"] = xr_total - (x_total - sum(values.values()))
    values.update({name: read[name] for name in LOAD_CAPACITORS})
    return values


# RAMPS
def ramps_block(corner):
    text = deck_head(corner, "ramp cells on the stage's output") + (MODEL / "ramps.sp").read_text()
    folder = run_deck(corner, "ramps", text)
    return read_ramps(folder / "ramps.txt")


def read_ramps(path):
    result = {"handovers": []}
    for words in read_fields(path, "ramps block"):
        if words[0] == "out_max":
            result["out_max"] = number(words[1])
        elif words[0] == "handover":
            fields = dict(zip(words[1::2], words[2::2]))
            result["handovers"].append({"coarse_start": number(fields["coarse_start"]),
                                        "at": number(fields["at"]), "probes": []})
        elif words[0] == "probe":
            if not result["handovers"]:
                raise BlockError("ramps: a probe before any handover")
            fields = dict(zip(words[2::2], words[3::2]))
            result["handovers"][-1]["probes"].append(
                (number(words[1]), number(fields["out"]), number(fields["x"]),
                 number(fields["coarse"]), number(fields["fine"])))
        elif words[0] != "ramps":
            raise BlockError(f"ramps: unread line {' '.join(words)}")
    if "out_max" not in result or len(result["handovers"]) != 2:
        raise BlockError("ramps: a segment is missing")
    return result


def handover_figures(handover):
    """Rates, delays and the fine current's settling over one coarse-to-fine handover."""
    start, at, probes = handover["coarse_start"], handover["at"], handover["probes"]
    coarse = [probe for probe in probes if start + 0.15e-9 <= probe[0] <= at - 0.15e-9]
    fine = [probe for probe in probes if at + 1.0e-9 <= probe[0] <= at + 5.05e-9]
    late = [probe for probe in fine if probe[0] >= at + 3.5e-9]
    if len(coarse) < 3 or len(late) < 5:
        raise BlockError("ramps: a handover has too few points")
    coarse_base, coarse_rate = straight_line([(time, level) for time, level, *_ in coarse])
    peak = coarse_base + coarse_rate * at
    late_base, late_rate = straight_line([(time, level) for time, level, *_ in late])
    _, x_gain = straight_line([(level, x) for _, level, x, *_ in fine])

    # fine current net of the coarse source's leak, settling as 1 - settle exp(-t / tau)
    net = [(probe[0] - at, probe[4] - probe[3]) for probe in fine]
    best = None
    for step in range(6, 81):
        tau = step * 0.05e-9
        weights = [math.exp(-time / tau) for time, _ in net]
        final, droop = straight_line([(weight, current) for weight, (_, current) in zip(weights, net)])
        error = sum((final + droop * weight - current) ** 2 for weight, (_, current) in zip(weights, net))
        if best is None or error < best[0]:
            best = (error, tau, final, -droop / final)
    _, tau2, final_current, settle2 = best
    late_current = sum(current for time, current in net if time >= 3.5e-9) / len(late)
    cout = late_current / -late_rate
    slope2 = final_current / cout

    # delay that puts the settling ramp through the points read
    def displacement(time):
        return slope2 * (time - settle2 * tau2 * (1 - math.exp(-time / tau2)))
    t_on2 = sum((displacement(probe[0] - at) - (peak - probe[1])) / slope2
                for probe in fine) / len(fine)
    return {
        "level": sum(probe[1] for probe in late) / len(late),
        "slope1": coarse_rate, "slope2": slope2, "cout": cout, "x_gain": x_gain,
        "t_on1_cell": (probes[0][1] - coarse_base) / coarse_rate - start,
        "t_on2": t_on2, "settle2": settle2, "tau2": tau2,
    }


def straight_line(points):
    """Least-squares line through (x, y) points, as its value at x = 0 and its slope."""
    try:
        slope, base = residue.line_fit([x for x, _ in points], [y for _, y in points])
    except residue.BenchError:
        raise BlockError("a line through one abscissa")
    return base, slope


def pwl(points):
    return " ".join(f"{time:.6g}n {value:.6g}" for time, value in points)


def conversion_phases(corner, inputs):
    """Sequencer phases, vin and the forced decision for conversions 50 ns apart."""
    vdd = corner.vdd
    edge = 0.05
    phi1, preset, ramp, vin, decide_p, decide_n = ([(0, 0)], [(0, 0)], [(0, 0)],
                                                   [(0, corner.vcm)], [(0, vdd)], [(0, vdd)])
    strobe = [(0, 0)]
    for index, (level, decision) in enumerate(inputs):
        start = FIRST_TICK_NS + PERIOD_NS * index
        strobe += [(start + 23.75, 0), (start + 23.75 + edge, vdd), (start + 26.25, vdd),
                   (start + 26.25 + edge, 0)]
        phi1 += [(start, 0), (start + edge, vdd), (start + 25, vdd), (start + 25 + edge, 0)]
        preset += [(start + 25, 0), (start + 25 + edge, vdd), (start + 27.5, vdd),
                   (start + 27.5 + edge, 0)]
        ramp += [(start + 27.5, 0), (start + 27.5 + edge, vdd), (start + 50, vdd),
                 (start + 50 + edge, 0)]
        previous = vin[-1][1]
        vin += [(start + 0.5, previous), (start + 0.5 + 0.2, level)]
        high_p = 0 if decision == 1 else vdd
        high_n = 0 if decision == -1 else vdd
        decide_p += [(start + 23.75, decide_p[-1][1]), (start + 23.75 + edge, high_p)]
        decide_n += [(start + 23.75, decide_n[-1][1]), (start + 23.75 + edge, high_n)]
    stop = FIRST_TICK_NS + PERIOD_NS * len(inputs)
    return [f"vphi1 phi1_d 0 pwl({pwl(phi1)})",
            f"vstrobe strobe_d 0 pwl({pwl(strobe)})",
            f"vpreset preset_d 0 pwl({pwl(preset)})",
            f"vramp ramp_d 0 pwl({pwl(ramp)})",
            "vpd pd_d 0 0",
            f"vin_source vin_s 0 pwl({pwl(vin)})",
            f"vdecide_p decide_p_n 0 pwl({pwl(decide_p)})",
            f"vdecide_n decide_n_n 0 pwl({pwl(decide_n)})",
            f".param conversions={len(inputs)}",
            f".csparam stop_c={stop * 1e-9:.6g}"]


def deck_lines(lines):
    return "\n".join("\n+ ".join(wrap(line)) for line in lines) + "\n"


def network_phases(corner, inputs, capacitors, slope1, slope2_at, t_on1, t_stop1):
    out = [(0, corner.vcm)]
    kick = capacitors["XCOS"] / capacitors["XCF"] * (corner.vrefp - corner.vrefn)
    reference = {1: corner.vrefp, 0: corner.vcm, -1: corner.vrefn}
    for index, (level, decision) in enumerate(inputs):
        start = FIRST_TICK_NS + PERIOD_NS * index

        # out: vin, then ground once the input switches are open, then the two ramps
        cross = (corner.vcm + 2 * (level - corner.vcm) - decision * (reference[1] - corner.vcm)
                 + kick)
        slope2 = slope2_at(cross)
        ramp_start = start + 27.5 + t_on1 * 1e9
        top = ramp_start + cross / slope1 + t_stop1 * 1e9
        peak = slope1 * (top - ramp_start)
        bottom = top + (peak - cross + 0.1) / slope2
        out += [(start + 0.5, out[-1][1]), (start + 0.7, level), (start + 26.5, level),
                (start + 26.6, 0), (ramp_start, 0), (top, peak), (bottom, cross - 0.1),
                (start + 50, cross - 0.1)]
    return deck_lines(conversion_phases(corner, inputs) + [f"vout_force out_force 0 pwl({pwl(out)})"])


def wrap(line, width=100):
    parts, current = [], ""
    for word in line.split(" "):
        if current and len(current) + len(word) + 1 > width:
            parts.append(current)
            current = word
        else:
            current = f"{current} {word}" if current else word
    parts.append(current)
    return parts


def network_block(corner, name, inputs, capacitors, slope1, slope2_at, t_on1, t_stop1):
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "phases.inc").write_text(
        network_phases(corner, inputs, capacitors, slope1, slope2_at, t_on1, t_stop1))
    text = deck_head(corner, "sampling network, detector and stop path") + (
        MODEL / "network.sp").read_text()
    run_deck(corner, name, text)
    conversions = []
    for words in read_fields(folder / "network.txt", "network block"):
        if words[0] == "conversion":
            fields = dict(zip(words[2::2], words[3::2]))
            conversions.append({key: number(value) for key, value in fields.items()})
    if len(conversions) != len(inputs):
        raise BlockError(f"{name}: a conversion is missing")
    return conversions


# STOPS
def stop_inputs(corner, offsets):
    """Both edges of each decision region, as (vin, D)."""
    span = corner.vrefp - corner.vrefn
    high = corner.vrefn + 0.625 * span + offsets["p"]
    low = corner.vrefn + 0.375 * span + offsets["n"]
    if not STOP_ENDS[0] + STOP_MARGIN < low < high < STOP_ENDS[1] - STOP_MARGIN:
        raise BlockError(f"subadc: thresholds {low:.4f} and {high:.4f} V leave no regions")
    return [(STOP_ENDS[0], -1), (low - STOP_MARGIN, -1), (low + STOP_MARGIN, 0),
            (high - STOP_MARGIN, 0), (high + STOP_MARGIN, 1), (STOP_ENDS[1], 1)]


def stops_block(corner, inputs):
    folder = corner.folder / "stops"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stops.inc").write_text(deck_lines(conversion_phases(corner, inputs)))
    text = (deck_head(corner, "fine stops and the next stage's read")
            + f".include {ROOT / 'spice/hop_ramp.spice'}\n" + (MODEL / "stops.sp").read_text())
    run_deck(corner, "stops", text)
    stops = read_stops(folder / "stops.txt", len(inputs))
    for (level, decision), stop in zip(inputs, stops):
        if stop["decision"] != decision:
            raise BlockError(f"stops: the sub-ADC took D = {stop['decision']:.0f} at {level:.4f} V")
    return stops


def read_records(path, block, kind, keys, expected):
    """Lines 'KIND N key value ...' of a block's file, each with every key, and no other lines."""
    name = block.split()[0]
    records = []
    for words in read_fields(path, block):
        if words[0] == kind:
            fields = dict(zip(words[2::2], words[3::2]))
            try:
                records.append({key: number(fields[key]) for key in keys} | {"index": number(words[1])})
            except KeyError as missing:
                raise BlockError(f"{name}: no {missing} in a {kind} line")
        elif words[0] != name:
            raise BlockError(f"{name}: unread line {' '.join(words)}")
    if len(records) != expected:
        raise BlockError(f"{name}: {len(records)} of {expected} {kind}s")
    return records


def read_stops(path, expected):
    stops = read_records(path, "stops block", "stop",
                         ("decision", "cross", "out", "line", "open", "out_open", "read"), expected)
    for stop in stops:
        stop["stop"] = stop.pop("index")
    return stops


def read_line(stops, vcm):
    """The next stage's read less out, as a line in out about vcm, checked on every stop."""
    points = [(stop["out_open"] - vcm, stop["read"] - stop["out_open"]) for stop in stops]
    if max(level for level, _ in points) - min(level for level, _ in points) < 0.2:
        raise BlockError("stops: the stops span less than 0.2 V")
    for level, _ in points:
        if not residue.RANGE_LOW <= level + vcm <= residue.RANGE_HIGH:
            raise BlockError(f"stops: a stop landed at {level + vcm:.3f} V, outside the range")
    base, slope = straight_line(points)
    worst = max(abs(base + slope * level - value) for level, value in points)
    if worst > LINE_RESIDUAL:
        raise BlockError(f"stops: the read leaves its line by {worst * 1e3:.3f} mV")
    return base, slope, worst


# SAMPLING
def sampling_phases(corner, runs):
    """Phases for one conversion a run; vin ramps through its level as phi1_d falls."""
    lines = conversion_phases(corner, [(level, 0) for level, _ in runs])
    vin = [(0, runs[0][0])]
    for index, (level, slope) in enumerate(runs):
        start = FIRST_TICK_NS + PERIOD_NS * index
        instant = start + 25.025
        before = level - slope * RAMP_NS * 1e-9
        after = level + slope * 3e-9
        vin += [(start + 0.5, vin[-1][1]), (start + 0.7, before), (instant - RAMP_NS, before),
                (instant + 3, after)]
    return deck_lines([f"vin_source vin_s 0 pwl({pwl(vin)})" if line.startswith("vin_source")
                       else line for line in lines])


def sampling_block(corner):
    runs = [(level, 0.0) for level in SAMPLE_LEVELS] + [(level, SAMPLE_SLOPE) for level in SAMPLE_LEVELS]
    folder = corner.folder / "sampling"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sampling.inc").write_text(sampling_phases(corner, runs))
    text = deck_head(corner, "sampling network with a moving input") + (
        MODEL / "sampling.sp").read_text()
    run_deck(corner, "sampling", text)
    samples = read_samples(folder / "sampling.txt", len(runs))
    return sample_lag(samples[:len(SAMPLE_LEVELS)], samples[len(SAMPLE_LEVELS):], SAMPLE_SLOPE,
                      corner.vcm)


def read_samples(path, expected):
    samples = read_records(path, "sampling block", "sample", ("at", "vin", "gap"), expected)
    for sample in samples:
        del sample["index"]
    return samples


def sample_lag(still, moving, slope, vcm):
    """The held sample's lag behind vin at phi1_d's fall, as a parabola in the level about vcm.

    x - xr falls on a line in the held sample, whose slope comes from the still runs. A ramp's
    held sample, against the still run at the same level, gives its lag."""
    if len(still) != 3 or len(moving) != 3 or slope <= 0:
        raise BlockError("sampling: the lag needs three still and three moving runs")
    _, gain = straight_line([(sample["vin"], sample["gap"]) for sample in still])
    if abs(gain) < 0.1:
        raise BlockError("sampling: x does not follow the held sample")
    lags = []
    for held, ramp in zip(still, moving):
        if abs(held["vin"] - ramp["vin"]) > 2e-3:
            raise BlockError("sampling: a ramp missed its level at the sampling instant")
        sample = held["vin"] + (ramp["gap"] - held["gap"]) / gain
        lags.append((ramp["vin"] - vcm, (ramp["vin"] - sample) / slope))
    (x0, y0), (x1, y1), (x2, y2) = sorted(lags)
    if min(x1 - x0, x2 - x1) < 0.05:
        raise BlockError("sampling: the levels are too close for a parabola")
    curve = ((y2 - y1) / (x2 - x1) - (y1 - y0) / (x1 - x0)) / (x2 - x0)
    change = (y1 - y0) / (x1 - x0) - curve * (x0 + x1)
    base = y0 - change * x0 - curve * x0 * x0
    return {"lag": base, "lag_slope": change, "lag_curve": curve}


# SUB-ADC
def subadc_block(corner):
    """Each comparator's threshold: where its decision flips on a 1 mV staircase of vin."""
    span = corner.vrefp - corner.vrefn
    ideal = {"p": corner.vrefn + 0.625 * span, "n": corner.vrefn + 0.375 * span}
    # The first strobe only sets the latches, and each staircase spans +/-40 mV.
    levels = [ideal["p"] - 0.040]
    levels += [ideal["p"] + 0.001 * step for step in range(-40, 41)]
    levels += [ideal["n"] + 0.001 * step for step in range(-40, 41)]
    vin, strobe = [(0, levels[0])], [(0, 0)]
    for index, level in enumerate(levels):
        start = 20 + 5 * index
        vin += [(start - 3, vin[-1][1]), (start - 2.8, level)]
        strobe += [(start, 0), (start + 0.05, corner.vdd), (start + 1.25, corner.vdd),
                   (start + 1.3, 0)]
    lines = [f"vin_source vin_s 0 pwl({pwl(vin)})", f"vstrobe strobe_d 0 pwl({pwl(strobe)})",
             f".param steps={len(levels)}", f".csparam stop_c={(25 + 5 * len(levels)) * 1e-9:.6g}"]
    folder = corner.folder / "subadc"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "steps.inc").write_text("\n".join("\n+ ".join(wrap(line)) for line in lines) + "\n")
    run_deck(corner, "subadc", deck_head(corner, "sub-ADC thresholds") + (MODEL / "subadc.sp").read_text())
    decisions = []
    for words in read_fields(folder / "subadc.txt", "subadc block"):
        if words[0] == "step":
            fields = dict(zip(words[2::2], words[3::2]))
            decisions.append((number(fields["vin"]), number(fields["dp"]) > corner.vdd / 2,
                              number(fields["dn"]) > corner.vdd / 2))
    if len(decisions) != len(levels):
        raise BlockError("subadc: a step is missing")
    return {"p": flip_level(decisions[1:82], 1) - ideal["p"],
            "n": flip_level(decisions[82:], 2) - ideal["n"]}


def flip_level(steps, column):
    """Input halfway between the two steps where one comparator's decision changes."""
    flips = [(below[0] + above[0]) / 2 for below, above in zip(steps, steps[1:])
             if below[column] != above[column]]
    if len(flips) != 1:
        raise BlockError(f"subadc: a comparator flips {len(flips)} times on its staircase")
    return flips[0]


# WAKE
def wake_block(corner):
    """Time constant of the bias after pd falls, from vbn reaching 63% of its step."""
    text = "\n".join([
        "bias generator waking from power-down",
        f".include {corner.header}",
        f".include {corner.netlist}",
        "vdd vdd 0 {vdd}",
        "vpd pd 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)",
        "xbias vdd 0 pd idet vbp vbpc vbn vbnc bias_gen",
        "xdet vdd 0 inp inn idet pd out detector",
        "vinp inp 0 {vcm}",
        "vinn inn 0 {vcm}",
        ".control",
        "set num_threads=1",
        "tran 20p 300n 0 50p",
        "meas tran asleep find v(vbn) at=1.9n",
        "meas tran awake find v(vbn) at=300n",
        "let mark = asleep + 0.632 * (awake - asleep)",
        "meas tran reached when v(vbn)=$&mark cross=1",
        "let t_wake = reached - 2.025e-9",
        'echo "t_wake $&t_wake" > wake.txt',
        'echo "wake done" >> wake.txt',
        ".endc", ".end", ""])
    folder = run_deck(corner, "wake", text)
    for words in read_fields(folder / "wake.txt", "wake"):
        if words[0] == "t_wake":
            return number(words[1])
    raise BlockError("wake: no t_wake")


# DETECTOR NOISE
def noise_block(corner):
    lines = []
    for line in (ROOT / "benches/noise.sp").read_text().splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(".lib") or lowered.startswith(".include") or lowered.startswith(".param"):
            continue
        lines.append(line)
    lines.insert(1, f".include {corner.header}\n.include {corner.netlist}")
    folder = run_deck(corner, "noise", "\n".join(lines) + "\n")
    match = re.search(r"^input_noise_mv\s*=\s*(\S+)", (folder / "noise.log").read_text(), re.MULTILINE)
    if not match:
        raise BlockError("noise: no input_noise_mv")
    return number(match.group(1)) * 1e-3


# PARAMETERS
def parameters(corner):
    capacitors = capacitors_block(corner)
    ramps = ramps_block(corner)

    # ramps: the fine rate at two levels, its current and the capacitance it sees
    handovers = [handover_figures(handover) for handover in ramps["handovers"]]
    low, high = sorted(handovers, key=lambda figures: figures["level"])
    if high["level"] - low["level"] < 0.1:
        raise BlockError("ramps: the two handovers ended at the same level")
    slope2_change = (high["slope2"] - low["slope2"]) / (high["level"] - low["level"])
    slope2_vcm = low["slope2"] + slope2_change * (corner.vcm - low["level"])
    cout = (low["cout"] + high["cout"]) / 2
    slope1 = (low["slope1"] + high["slope1"]) / 2

    def slope2_at(level):
        return (slope2_vcm + slope2_change * (level - corner.vcm)) * 1e-9   # V/ns

    # network, with the coarse stop taken from a first pass at mid-range
    t_on1_cell = (low["t_on1_cell"] + high["t_on1_cell"]) / 2
    first = network_block(corner, "network_first", [(corner.vcm, 0)], capacitors, slope1 * 1e-9,
                          slope2_at, t_on1_cell + 0.2e-9, 0.6e-9)
    t_stop1 = first[0]["coarse_off"] - first[0]["up_cross"]
    t_on1 = t_on1_cell + first[0]["coarse_on"] - first[0]["tramp"]
    network = network_block(corner, "network", NETWORK_INPUTS, capacitors, slope1 * 1e-9,
                            slope2_at, t_on1, t_stop1)

    # charge equation and the replicas' leftovers
    cs_cf = capacitors["XCS"] / capacitors["XCF"]
    cos_cf = capacitors["XCOS"] / capacitors["XCF"]
    reference = {1: corner.vrefp, 0: corner.vcm, -1: corner.vrefn}
    offsets = subadc_block(corner)
    inputs = stop_inputs(corner, offsets)
    stops = stops_block(corner, inputs)
    leftovers = {-1: [], 0: [], 1: []}
    for (level, decision), stop in zip(inputs, stops):
        equation = (corner.vcm + (1 + cs_cf) * (level - corner.vcm)
                    - cs_cf * (reference[decision] - corner.vcm)
                    + cos_cf * (corner.vrefp - corner.vrefn))
        leftovers[decision].append(stop["cross"] - equation)
    x_gain = sum(c["x_gain"] for c in network) / len(network)
    c_x = capacitors["XCF"] / x_gain
    c_xr = capacitors["XCR"] + c_x - capacitors["XCS"] - capacitors["XCF"] - capacitors["XCOS"]

    # stop path, the fall after the stop and the next stage's read
    average = lambda key: sum(c[key] - c["down_cross"] for c in network) / len(network)
    t_stop2, t_done, t_samp = average("fine_off"), average("done"), average("samp")
    # The sink's current falls before its enable reaches vdd/2, so the tail is taken from the
    # fine ramp's line, which the model follows up to that edge.
    tail2 = sum(stop["out_open"] - stop["line"] for stop in stops) / len(stops)
    load_offset, load_slope, _ = read_line(stops, corner.vcm)

    values = {
        "vcm": corner.vcm, "vrefp": corner.vrefp, "vrefn": corner.vrefn,
        "temp_k": corner.temp + 273.15,
        "cs_cf": cs_cf, "cos_cf": cos_cf,
        "leftover_n": sum(leftovers[-1]) / len(leftovers[-1]),
        "leftover_z": sum(leftovers[0]) / len(leftovers[0]),
        "leftover_p": sum(leftovers[1]) / len(leftovers[1]),
        "x_gain": x_gain, "c_x": c_x, "c_xr": c_xr,
        "c_load": capacitors["XC1"] + capacitors["XC2"], "c_load_ref": capacitors["XCREF"],
        "cout": cout, "i1": slope1 * cout, "i2": slope2_vcm * cout,
        "r2": 1 / (slope2_change * cout) if abs(slope2_change * cout) > 1e-12 else 1e12,
        "t_on1": t_on1, "t_stop1": t_stop1,
        "t_on2": (low["t_on2"] + high["t_on2"]) / 2, "t_stop2": t_stop2,
        "settle2": (low["settle2"] + high["settle2"]) / 2, "tau2": (low["tau2"] + high["tau2"]) / 2,
        "tail2": tail2, "t_done": t_done, "t_samp": t_samp,
        "load_offset": load_offset, "load_slope": load_slope,
        "out_max": ramps["out_max"], "vn_det": 0.0, "t_wake": 0.0,
        "offset_p": offsets["p"], "offset_n": offsets["n"],
    } | sampling_block(corner)
    return values, {"network": network, "handovers": handovers, "capacitors": capacitors,
                    "leftovers": leftovers, "stops": stops}


def write(values, path):
    with open(path, "w") as file:
        file.write("# Model parameters from block runs (benches/model/parameters.py)\n")
        for key, value in values.items():
            file.write(f"{key} {value:.9g}\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()
    try:
        corner = Corner(os.environ)
        values, detail = parameters(corner)
        values["vn_det"] = noise_block(corner)
        values["t_wake"] = wake_block(corner)
    except BlockError as error:
        print(f"parameters: {error}", file=sys.stderr)
        return 1
    write(values, arguments.out)
    for key, value in values.items():
        print(f"{key} {value:.6g}")
    for decision, values_d in detail["leftovers"].items():
        print(f"leftover for D {decision}: " + " ".join(f"{1e3 * v:.3f}" for v in values_d) + " mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
