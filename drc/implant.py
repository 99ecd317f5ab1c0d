#!/usr/bin/env python3
"""Implant enclosure of diffusion and tap, rules nsd.5a and psd.5a of the SKY130 periphery rules.

Every edge of diffusion or tap under nsdm must lie at least 0.125 um inside the nsdm, and likewise
under psdm, except where the diffusion runs on under the other implant (a butted junction, nsd.5b
and psd.5b, 0 um). The kit's KLayout deck has no implant enclosure rule and Magic's reading of the
GDS turns the implant into device types, so neither reports these two.

    python3 drc/implant.py build/layout/vcdl.gds vcdl

prints each violation with the middle of its edge in um and exits 1 when there is one, 2 when the
file or its top cell can't be read or holds no diffusion under either implant.
"""
import sys
from pathlib import Path

import klayout.db as db

# GDS layers of the kit (layer, datatype), written out here rather than taken from the drawing script
DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)

ENCLOSURE_UM = 0.125
RULES = [("nsd.5a", NSDM, PSDM), ("psd.5a", PSDM, NSDM)]


class ImplantError(RuntimeError):
    pass


def regions(gds_path, top):
    """Flattened, merged diffusion (diff and tap), nsdm and psdm of the top cell, and the dbu."""
    if not Path(gds_path).is_file():
        raise ImplantError(f"{gds_path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise ImplantError(f"{gds_path}: not a readable layout ({error})") from error
    cell = layout.cell(top)
    if cell is None:
        raise ImplantError(f"{gds_path}: no cell {top}")

    def shapes(*layers):
        region = db.Region()
        for number, datatype in layers:
            index = layout.find_layer(number, datatype)
            if index is not None:
                region.insert(db.Region(cell.begin_shapes_rec(index)))
        return region.merged()

    return shapes(DIFF, TAP), shapes(NSDM), shapes(PSDM), layout.dbu


def violations(gds_path, top):
    """(rule, x, y, enclosure um) for every edge piece of doped diffusion closer than 0.125 um to
    its implant's edge, butted junctions left out; ordered by rule, then x, then y."""
    diffusion, nsdm, psdm, dbu = regions(gds_path, top)
    implants = {NSDM: nsdm, PSDM: psdm}
    doped = {layer: diffusion & region for layer, region in implants.items()}
    if doped[NSDM].is_empty() and doped[PSDM].is_empty():
        raise ImplantError(f"{gds_path}: cell {top} holds no diffusion under nsdm or psdm")

    found = []
    limit = round(ENCLOSURE_UM / dbu)
    for rule, own, other in RULES:
        butted = doped[own].edges() & doped[other].edges()
        pairs = implants[own].enclosing_check(doped[own], limit)
        for pair in pairs.each():
            inner = db.Edges([pair.second]) - butted
            for piece in inner.each():
                middle = piece.bbox().center()
                found.append((rule, middle.x * dbu, middle.y * dbu, pair.distance() * dbu))
    return sorted(found)


def main(argv):
    if len(argv) != 3:
        print("usage: implant.py GDS TOP", file=sys.stderr)
        return 2
    try:
        found = violations(argv[1], argv[2])
    except ImplantError as error:
        print(f"implant: {error}", file=sys.stderr)
        return 2
    for rule, x, y, distance in found:
        print(f"{rule}: enclosure {distance:.3f} um, under {ENCLOSURE_UM} um, at ({x:.3f}, {y:.3f})")
    print(f"implant enclosure (nsd.5a, psd.5a) of {argv[2]}: {len(found)} violations")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
