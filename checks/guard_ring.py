#!/usr/bin/env python3
"""Fails a layout in which the innermost guard ring of the right tap around any transistor is missing, open, or short of contacts or Metal1.

usage: guard_ring.py GDS [GDS ...]
"""
import sys

import klayout.db as db

LAYERS = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0), "nwell": (31, 0)}
# LU.d and LU.d1: no part of a tie may lie further than this from a contact
CONTACT_REACH_UM = 6.0


class CheckError(Exception):
    pass


def read(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]
    shapes = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
        shapes[name] = region.merged()
    return top.name, layout.dbu, shapes


def rings_around(gate, taps):
    """The merged tap polygons whose bounding box takes in the gate, innermost first, each with whether it closes round the gate."""
    found = []
    for ring in taps.each_merged():
        if not gate.bbox().inside(ring.bbox()):
            continue
        closed = False
        if ring.holes() > 0:
            hull = db.Region(db.SimplePolygon([point for point in ring.each_point_hull()]))
            inside = hull - db.Region(ring)
            closed = not db.Region(gate).inside(inside).is_empty()
        found.append((ring.bbox().area(), closed, ring))
    found.sort(key=lambda entry: entry[0])
    return [(closed, ring) for _, closed, ring in found]


def problems(path):
    name, dbu, shapes = read(path)
    gates = shapes["activ"] & shapes["gatpoly"]
    if gates.is_empty():
        raise CheckError(f"{name} holds no transistor gate, so there is nothing to judge")
    ptaps = (shapes["activ"] & shapes["psd"]) - shapes["nwell"]
    ntaps = (shapes["activ"] & shapes["nwell"]) - shapes["psd"]
    reach = round(CONTACT_REACH_UM / dbu)
    found = []
    kinds = (("NMOS", gates - shapes["nwell"], ptaps, "p+"), ("PMOS", gates & shapes["nwell"], ntaps, "n+"))
    for kind, kind_gates, taps, tap in kinds:
        for gate in kind_gates.each_merged():
            place = gate.bbox().center().to_dtype(dbu)
            rings = rings_around(gate, taps)
            if not any(closed for closed, _ in rings):
                found.append(f"{name}: the {kind} gate at ({place.x:.3f}, {place.y:.3f}) has no closed {tap} ring around it")
                continue
            # only the innermost ring is judged, because it is the device's own and an outer ring cannot make up for a gap in it
            closed, ring = rings[0]
            if not closed:
                found.append(f"{name}: the innermost {tap} ring round the {kind} gate at ({place.x:.3f}, {place.y:.3f}) is open")
                continue
            ring = db.Region(ring)
            reached = (shapes["cont"] & ring).sized(reach)
            if not (ring - reached).is_empty():
                found.append(f"{name}: the {tap} ring round ({place.x:.3f}, {place.y:.3f}) has tap further than {CONTACT_REACH_UM} um from a contact")
            if not (ring - shapes["metal1"]).is_empty():
                found.append(f"{name}: the {tap} ring round ({place.x:.3f}, {place.y:.3f}) is not covered by Metal1 all round")
    return name, found


def main(paths):
    if not paths:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        try:
            name, found = problems(path)
        except CheckError as error:
            print(f"FAIL {error}")
            failed = True
            continue
        for line in found:
            print(f"FAIL {line}")
        if found:
            failed = True
        else:
            print(f"pass {name}: every gate lies in a closed, contacted ring")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
