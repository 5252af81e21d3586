#!/usr/bin/env python3
import sys

import klayout.db as db

import rules

# EXTBlock reaches 0.18 um past a resistor's body and heads (Rppd.d), and gaps under 0.31 um
# close (EXTB.b). The body is PolyRes alone, without GatPoly under it.
ENCLOSURE = 0.18
GAP = 0.31


def add_extblock(path, cell_name):
    layers = rules.kit_layers()
    layout, cell = rules.read_cell(path, cell_name)
    poly = rules.region(layout, cell, layers, "GatPoly.drawing")
    body = rules.region(layout, cell, layers, "PolyRes.drawing")
    if body.is_empty():
        return 0
    resistors = (poly.interacting(body) + body).merged()
    grow = round(ENCLOSURE / layout.dbu)
    close = round(GAP / 2 / layout.dbu)
    block = resistors.sized(grow).sized(close).sized(-close)
    layer = layout.layer(*layers["EXTBlock.drawing"])
    cell.shapes(layer).insert(block)
    layout.write(path)
    return block.count()


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: extblock.py LAYOUT.gds [CELL]", file=sys.stderr)
        return 2
    try:
        count = add_extblock(arguments[0], arguments[1] if len(arguments) == 2 else None)
    except rules.RuleError as error:
        print(f"extblock: {error}", file=sys.stderr)
        return 2
    print(f"extblock: {count} EXTBlock shapes in {arguments[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
