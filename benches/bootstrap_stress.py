#!/usr/bin/env python3
"""Types out the gate-stress lines of benches/bootstrap.sp from the bootstraps' netlists."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/bootstrap.sp"
CELLS = ROOT / "build/cells"

# Instance path in the bench, cell, and the bench's net on each port.
INSTANCES = [
    ("xnet.xsample", "input_bootstrap",
     {"vdd": "vdd", "vss": "vss", "vin": "vin", "bs": "bs", "out": "out", "en": "smp", "hold": "xnet.hold",
      "fallen": "sampled"}),
    ("xnet.xsumming", "summing_bootstrap",
     {"vdd": "vdd", "vss": "vss", "vcm": "vcm", "x": "x", "xr": "xr", "en": "tga", "hold": "xnet.hold"}),
    ("xload.xin", "boot_switch", {"vdd": "vdd", "vss": "vss", "a": "out", "b": "ld_in", "en": "xload.track"}),
    ("xload.xsamp", "boot_switch_top", {"vdd": "vdd", "vss": "vss", "a": "vcm_load", "b": "ld_top", "en": "samp"}),
    ("xload.xref", "boot_switch_top", {"vdd": "vdd", "vss": "vss", "a": "vcm_load", "b": "ld_ref", "en": "samp"}),
]
BEGIN = "* GATE STRESS"
END = 'echo "max_gate_v = $&worst"'


def devices(cell):
    text = (CELLS / f"{cell}.spice").read_text()
    ports = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.MULTILINE)
    if not ports:
        raise SystemExit(f"bootstrap_stress: no subcircuit {cell} in build/cells; run make cells")
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("XM"):
            yield words[0][1:], words[1], words[2], words[3]


def section():
    saves = set()
    lines = [BEGIN,
             "* The largest gate-source or gate-drain voltage of each device, over the whole run. The",
             "* lines from here to max_gate_v are typed out by benches/bootstrap_stress.py from the cells'",
             "* netlists.",
             "define larger(first, second) (first gt second) * first + (first le second) * second",
             "let worst = 0",
             "set worst_device = none"]
    for path, cell, ports in INSTANCES:
        for name, drain, gate, source in devices(cell):
            nodes = [ports.get(node, f"{path}.{node}") for node in (drain, gate, source)]
            saves.update(nodes)
            drain, gate, source = nodes
            lines += [f"let stress = larger(vecmax(abs(v({gate}) - v({source}))), "
                      f"vecmax(abs(v({gate}) - v({drain}))))",
                      "if stress gt worst",
                      "  let worst = stress",
                      f"  set worst_device = {path}.{name}",
                      "end"]
    return lines, saves


def main():
    lines, saves = section()
    deck = DECK.read_text().splitlines()
    try:
        begin = deck.index(BEGIN)
        end = deck.index(END)
    except ValueError:
        raise SystemExit("bootstrap_stress: the deck has lost its markers")
    save_line = next(i for i, line in enumerate(deck) if line.startswith("save ") and i < begin)
    known = set(re.findall(r"v\(([^)]+)\)", deck[save_line]))
    deck[save_line] = "save " + " ".join(f"v({node})" for node in sorted(known | saves))
    deck[begin:end] = lines
    DECK.write_text("\n".join(deck) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
