"""Completes kw_core's GDS with the rppd EXTBlock and measures its ties and wide-line spaces."""
import os
import sys

import klayout.db as db

# GDS layers of the kit (layer/datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
POLYRES = (128, 0)
NWELL = (31, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

# Rppd.b: pSD beyond the resistor poly; EXTBlock follows it over body and heads
HEAD_MARGIN = 0.18


def region(layout, top, spec):
    return db.Region(top.begin_shapes_rec(layout.layer(*spec)))


def add_extblock(layout, top):
    dbu = layout.dbu
    poly = region(layout, top, GATPOLY) + region(layout, top, POLYRES)
    salblock = region(layout, top, SALBLOCK)
    resistors = poly.merged().interacting(salblock).sized(int(round(HEAD_MARGIN / dbu)))
    top.shapes(layout.layer(*EXTBLOCK)).insert(resistors.merged())
    return resistors.count()


def tie_distance(layout, top):
    """Largest distance from N+ active outside NWell to the nearest substrate tie, to 0.01 um."""
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = (activ - psd - nwell).merged()
    ties = ((activ & psd) - nwell).merged()
    low, high = 0, int(round(40.0 / dbu))
    while high - low > int(round(0.01 / dbu)):
        reach = (low + high) // 2
        if (nplus - ties.sized(reach)).is_empty():
            high = reach
        else:
            low = reach
    return high * dbu


# width above which a line is wide, and the parallel run above which its wider space holds
WIDE = {"Metal1": [(0.3, 1.0), (10.0, 10.0)], "Metal2": [(0.39, 1.0), (10.0, 10.0)],
        "Metal3": [(0.39, 1.0), (10.0, 10.0)], "Metal4": [(0.39, 1.0), (10.0, 10.0)],
        "Metal5": [(0.39, 1.0), (10.0, 10.0)], "TopMetal2": [(5.0, 50.0)]}


def parallel_run(a, b):
    """Length over which two Manhattan edges face each other (0 if they are not parallel)."""
    if a.dy() == 0 and b.dy() == 0:
        low, high = max(min(a.x1, a.x2), min(b.x1, b.x2)), min(max(a.x1, a.x2), max(b.x1, b.x2))
    elif a.dx() == 0 and b.dx() == 0:
        low, high = max(min(a.y1, a.y2), min(b.y1, b.y2)), min(max(a.y1, a.y2), max(b.y1, b.y2))
    else:
        return 0
    return max(high - low, 0)


def wide_space(layout, top):
    """Smallest space from a wide line to other metal of its layer, over the rule's run."""
    dbu = layout.dbu
    result = {}
    for name, classes in WIDE.items():
        metal = region(layout, top, METALS[name]).merged()
        for threshold, run in classes:
            half = int(round(threshold / 2 / dbu)) + 1
            wide = metal.sized(-half).sized(half) & metal
            if wide.is_empty():
                continue
            zone = wide.sized(int(round(0.01 / dbu)))
            pairs = metal.space_check(int(round(2.0 / dbu)))
            spaces = []
            for pair in pairs.each():
                for near, far in ((pair.first, pair.second), (pair.second, pair.first)):
                    for part in db.Edges([near]).inside_part(zone).each():
                        if parallel_run(part, far) * dbu > run:
                            spaces.append(pair.distance() * dbu)
            result[(name, threshold, run)] = min(spaces) if spaces else None
    return result


def main():
    path = sys.argv[1]
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    resistors = add_extblock(layout, top)
    layout.write(path)
    print(f"rppd given EXTBlock = {resistors}")
    print(f"largest tie distance um = {tie_distance(layout, top):.2f}")
    for (name, threshold, run), space in wide_space(layout, top).items():
        kind = f"{name} wider than {threshold:g} um, run above {run:g} um"
        if space is None:
            print(f"note: no {kind} has a neighbour within 2 um")
        else:
            print(f"smallest wide-line space ({kind}) um = {space:.3f}")


if __name__ == "__main__":
    main()
