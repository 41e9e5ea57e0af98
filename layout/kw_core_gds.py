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
          "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0)}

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
    """Largest distance from N+ active outside NWell to the nearest substrate tie."""
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = (activ - psd - nwell).merged()
    ties = ((activ & psd) - nwell).merged()
    worst = 0.0
    step = int(round(1.0 / dbu))
    for poly in nplus.each():
        box = poly.bbox()
        points = [(x, y) for x in range(box.left, box.right + 1, step) for y in range(box.bottom, box.top + 1, step)]
        points += [(box.left, box.bottom), (box.right, box.top), (box.left, box.top), (box.right, box.bottom)]
        for x, y in points:
            for reach in range(1, 41):
                probe = db.Region(db.Box(x - reach * step // 2, y - reach * step // 2, x + reach * step // 2, y + reach * step // 2))
                if not (ties & probe).is_empty():
                    worst = max(worst, reach * 0.5 * dbu * step * 2 ** 0.5)
                    break
            else:
                worst = max(worst, 20.0 * 2 ** 0.5 + 0.001)
    return worst


def wide_space(layout, top):
    """Smallest space from a wide line to any other metal on its layer, per layer."""
    dbu = layout.dbu
    result = {}
    for name, spec in METALS.items():
        metal = region(layout, top, spec).merged()
        if metal.is_empty():
            continue
        limit = 0.3 if name == "Metal1" else 0.39
        wide = metal - metal.sized(-int(round(limit / 2 / dbu))).sized(int(round(limit / 2 / dbu)))
        wide = metal.sized(-int(round(limit / 2 / dbu) + 1)).sized(int(round(limit / 2 / dbu) + 1)).merged()
        if wide.is_empty():
            continue
        pairs = wide.separation_check(metal - metal.interacting(wide), int(round(2.0 / dbu)))
        if pairs.count():
            result[name] = min(pair.distance() for pair in pairs.each()) * dbu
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
    for name, space in sorted(wide_space(layout, top).items()):
        print(f"smallest wide-line space {name} um = {space:.3f}")


if __name__ == "__main__":
    main()
