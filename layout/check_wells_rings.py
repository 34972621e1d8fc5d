#!/usr/bin/env python3
# Wells and rings check
#
# KLayout Python: the layer booleans on the written GDS are direct in KLayout's Region class.

import sys

import klayout.db as kdb

LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "li1": (67, 20),
    "met1": (68, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}
KINDS = ("ptap", "ntap")


class CheckError(Exception):
    pass


def read_rings(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read ring list {path}: {error.strerror}")
    rings = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 8 or fields[1] not in KINDS:
            raise CheckError(f"ring list {path} line {number} is garbled: {text}")
        try:
            x1, y1, x2, y2, width = (float(value) for value in fields[3:])
        except ValueError:
            raise CheckError(f"ring list {path} line {number} is garbled: {text}")
        if width <= 0 or x2 - x1 <= 2 * width or y2 - y1 <= 2 * width:
            raise CheckError(f"ring list {path} line {number} is not a ring: {text}")
        rings.append({"name": fields[0], "kind": fields[1], "net": fields[2],
                      "box": (x1, y1, x2, y2), "width": width})
    if not rings:
        raise CheckError(f"ring list {path} lists no ring")
    return rings


def read_layout(path, top_name):
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read layout {path}: {error}")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise CheckError(f"layout {path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"layout {path} has {len(tops)} top cells; name one with --top")
        top = tops[0]
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            regions[name] = kdb.Region()
        else:
            regions[name] = kdb.Region(top.begin_shapes_rec(index))
        regions[name].merge()
    return layout, top, regions


def um_box(layout, box):
    x1, y1, x2, y2 = (round(value / layout.dbu) for value in box)
    return kdb.Box(x1, y1, x2, y2)


def point(layout, box):
    return f"({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f})"


def check_nfets(layout, regions):
    gates = regions["poly"] & regions["diff"] & regions["nsdm"]
    outside = gates - regions["dnwell"]
    faults = [f"nfet at {point(layout, polygon.bbox())} lies outside deep n-well"
              for polygon in outside.each()]
    return gates.count(), faults


def check_ring(layout, regions, ring):
    outer = um_box(layout, ring["box"])
    inner = outer.enlarged(-round(ring["width"] / layout.dbu))
    band = kdb.Region(outer) - kdb.Region(inner)
    implant = regions["psdm"] if ring["kind"] == "ptap" else regions["nsdm"]
    if (band & regions["tap"]).is_empty():
        return [f"ring {ring['name']} is missing from the layout"]
    covered = regions["tap"] & regions["li1"] & regions["met1"] & implant
    if ring["kind"] == "ntap":
        covered = covered & regions["nwell"]
    gaps = band - covered
    if gaps.is_empty():
        return []
    first = min(gaps.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    return [f"ring {ring['name']} is not closed: {gaps.count()} gap(s), first at "
            f"{point(layout, first.bbox())}"]


def main(argv):
    args = list(argv)
    top_name = None
    if "--top" in args:
        position = args.index("--top")
        if position + 1 >= len(args):
            print("check_wells_rings: --top needs a cell name", file=sys.stderr)
            return 2
        top_name = args[position + 1]
        del args[position:position + 2]
    if len(args) != 2:
        print("usage: check_wells_rings.py LAYOUT.gds RINGS [--top CELL]", file=sys.stderr)
        return 2
    gds_path, rings_path = args
    try:
        rings = read_rings(rings_path)
        layout, top, regions = read_layout(gds_path, top_name)
    except CheckError as error:
        print(f"check_wells_rings: FAIL: {error}")
        return 1

    # Check the nfets and every listed ring
    count, faults = check_nfets(layout, regions)
    for ring in rings:
        faults += check_ring(layout, regions, ring)
    print(f"check_wells_rings: {top.name}: {count} nfet gate(s), {len(rings)} listed ring(s)")
    for fault in faults:
        print(f"check_wells_rings: FAIL: {fault}")
    if faults:
        return 1
    print(f"check_wells_rings: PASS {top.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
