#!/usr/bin/env python3
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
LUB_DISTANCE = 20.0  # um, LU.b
CIRCLE_POINTS = 256  # the distance is read 0.0075% high at most

# WIDE-METAL SPACING
# layers, wider than (um), parallel run above (um), space (um), rule
WIDE_RULES = [
    (["Metal1"], 0.3, 1.0, 0.22, "M1.e"),
    (["Metal1"], 10.0, 10.0, 0.6, "M1.f"),
    (["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24, "Mn.e"),
    (["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6, "Mn.f"),
    (["TopMetal2"], 5.0, 50.0, 5.0, "TM2.bR"),
]


class RuleError(Exception):
    pass


def kit_layers():
    path = os.path.join(os.environ.get("PDK_ROOT", ""), LAYER_PROPERTIES)
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"can't read the kit's layer map {path}: {error}")
    layers = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name") or ""
        source = (entry.findtext("source") or "").split("@")[0]
        if name.endswith((".drawing", ".block")) and "/" in source:
            layer, datatype = source.split("/")
            layers[name] = (int(layer), int(datatype))
    return layers


def read_cell(path, cell_name):
    if not os.path.isfile(path):
        raise RuleError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"can't read {path}: {error}")
    if cell_name is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells; name one")
        return layout, tops[0]
    if not layout.has_cell(cell_name):
        raise RuleError(f"{path} has no cell {cell_name}")
    return layout, layout.cell(cell_name)


def region(layout, cell, layers, name):
    layer, datatype = layers[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# LATCH-UP
def disc(radius, dbu):
    points = [db.Point(round(radius / dbu * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius / dbu * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def reached(area, ties, radius, dbu):
    if radius <= 0:
        return (area - ties).is_empty()
    return (area - ties.minkowski_sum(disc(radius, dbu))).is_empty()


# Smallest radius around the ties that covers the whole area, to 0.5 nm.
def farthest(area, ties, dbu):
    box = area.bbox() + ties.bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) * dbu
    while high - low > 0.0005:
        middle = (low + high) / 2
        if reached(area, ties, middle, dbu):
            high = middle
        else:
            low = middle
    return high


def latch_up(layout, cell, layers):
    dbu = layout.dbu
    well = region(layout, cell, layers, "NWell.drawing")
    active = region(layout, cell, layers, "Activ.drawing")
    psd = region(layout, cell, layers, "pSD.drawing")
    nsd_block = region(layout, cell, layers, "nSD.block")
    contacts = region(layout, cell, layers, "Cont.drawing")
    nplus = active - psd - nsd_block - well
    ties = ((active & psd) - well).interacting(contacts)

    figures = {"nplus_areas": nplus.count(), "lub_violations": 0}
    if nplus.is_empty():
        return figures, []
    if ties.is_empty():
        figures["lub_violations"] = nplus.count()
        return figures, [f"LU.b: no contacted substrate tie, {nplus.count()} N+ areas"]

    reports = []
    for polygon in nplus.each():
        single = db.Region(polygon)
        if not reached(single, ties, LUB_DISTANCE, dbu):
            distance = farthest(single, ties, dbu)
            center = polygon.bbox().center()
            reports.append(f"LU.b: N+ area at ({center.x * dbu:.3f}, {center.y * dbu:.3f}) "
                           f"reaches {distance:.3f} um from a substrate tie")
    figures["lub_violations"] = len(reports)
    figures["lub_worst_um"] = round(farthest(nplus, ties, dbu), 3)
    return figures, reports


# SPACING
def overlap(edge, other):
    direction = edge.d()
    length = math.hypot(direction.x, direction.y)
    along = [(point.x * direction.x + point.y * direction.y) / length
             for point in (edge.p1, edge.p2, other.p1, other.p2)]
    return min(max(along[:2]), max(along[2:])) - max(min(along[:2]), min(along[2:]))


# A gap counts where the part of one side that lies on a wide line runs beside the other side
# for more than the rule's run.
def beside_wide(pair, wide, run):
    for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
        for part in (db.Edges([edge]) & wide).each():
            if overlap(part, other) > run:
                return True
    return False


def wide_spacing(layout, cell, layers):
    dbu = layout.dbu
    worst = None
    found = 0
    reports = []
    for names, width, run, space, rule in WIDE_RULES:
        for name in names:
            metal = region(layout, cell, layers, f"{name}.drawing")
            if metal.is_empty():
                continue
            half = round(width / 2 / dbu)
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue
            pairs = metal.space_check(round(2 * space / dbu), metrics=db.Metrics.Projection,
                                      min_projection=round(run / dbu) + 1)
            for pair in pairs.each():
                if not beside_wide(pair, wide, round(run / dbu)):
                    continue
                distance = pair.distance() * dbu
                found += 1
                if worst is None or distance - space < worst[0] - worst[1]:
                    worst = (distance, space)
                if distance < space - dbu / 2:
                    center = pair.bbox().center()
                    reports.append(f"{rule}: {distance:.3f} um beside a wide {name} line at "
                                   f"({center.x * dbu:.3f}, {center.y * dbu:.3f}), {space} um needed")
    figures = {"wide_spaces": found, "spacing_violations": len(reports)}
    if worst is not None:
        figures["wide_space_worst_um"] = round(worst[0], 3)
        figures["wide_space_rule_um"] = worst[1]
    return figures, reports


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: rules.py LAYOUT.gds [CELL]", file=sys.stderr)
        return 2
    try:
        layers = kit_layers()
        layout, cell = read_cell(arguments[0], arguments[1] if len(arguments) == 2 else None)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    latch_figures, latch_reports = latch_up(layout, cell, layers)
    spacing_figures, spacing_reports = wide_spacing(layout, cell, layers)
    print(f"rules on {cell.name} in {arguments[0]}")
    for line in latch_reports + spacing_reports:
        print(line)
    for name, value in {**latch_figures, **spacing_figures}.items():
        print(f"{name} = {value}")
    return 1 if latch_reports or spacing_reports else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
