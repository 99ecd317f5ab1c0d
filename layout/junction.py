#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import gdstk

from vcdl import DIFF, NWELL, POLY, VARACTOR_L

VARACTOR = "sky130_fd_pr__pfet_01v8"

# The kit's ps2nw sidewall term at ss_hot with the well at half of vddl (582.2 aF/um at 0 V, mjsw
# 0.2433, pb 0.5348 V, with the corner's multiplier and temperature terms). It serves every corner,
# so it overstates the junction in the cold (by about 15% at ff_cold).
SIDEWALL_F_PER_UM = 0.4875e-15


class JunctionError(RuntimeError):
    pass


# VARACTOR WELLS IN THE DRAWING

def varactor_wells(gds_path, top="vcdl"):
    """Perimeters (um) of the n-wells that hold one long gate each, the varactors' wells."""
    library = gdstk.read_gds(str(gds_path))
    cells = {cell.name: cell for cell in library.cells}
    if top not in cells:
        raise JunctionError(f"{gds_path}: no cell {top}")

    def shapes(layer):
        found = cells[top].get_polygons(depth=None, layer=layer[0], datatype=layer[1])
        return gdstk.boolean(found, [], "or")

    wells = shapes(NWELL)
    gates = gdstk.boolean(shapes(POLY), shapes(DIFF), "and")
    perimeters = []
    for well in wells:
        inside = [gate for gate in gates if well.contain(*gate.points).count(True) == len(gate.points)]
        if len(inside) == 1:
            (x0, y0), (x1, y1) = inside[0].bounding_box()
            if abs(max(x1 - x0, y1 - y0) - VARACTOR_L) < 0.01:
                perimeters.append(well.perimeter())
    return perimeters


# NETLIST

def varactor_lines(text):
    """Lines of the varactors, each with its bulk node (the well)."""
    found = []
    for number, line in enumerate(text.splitlines()):
        words = line.split()
        if len(words) < 6 or words[5] != VARACTOR:
            continue
        length = re.search(r"\bl=([0-9.eE+-]+)", line)
        if length and abs(float(length.group(1)) - VARACTOR_L) < 0.01:
            found.append((number, words[4]))
    return found


def with_junctions(text, perimeters):
    """Magic's netlist with each varactor's source area set to its drain's and each well's sidewall
    junction added from the well to vss."""
    varactors = varactor_lines(text)
    if not varactors:
        raise JunctionError("no varactor in the netlist")
    if len(perimeters) != len(varactors):
        raise JunctionError(f"{len(perimeters)} varactor wells drawn for {len(varactors)} varactors")
    if max(perimeters) - min(perimeters) > 0.01 * max(perimeters):
        raise JunctionError(f"varactor wells differ: {min(perimeters):.2f} to {max(perimeters):.2f} um")
    lines = text.splitlines()
    ends = [n for n, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise JunctionError(f"{len(ends)} .ends lines")

    # Magic puts all of vss's p+ diffusion on one varactor's source and none on the others.
    for number, _ in varactors:
        line = lines[number]
        area = re.search(r"\bad=(\S+)", line)
        perimeter = re.search(r"\bpd=(\S+)", line)
        if not area or not perimeter:
            raise JunctionError(f"varactor without ad and pd: {line}")
        line = re.sub(r"\bas=\S+", f"as={area.group(1)}", line)
        lines[number] = re.sub(r"\bps=\S+", f"ps={perimeter.group(1)}", line)

    farads = SIDEWALL_F_PER_UM * perimeters[0]
    added = [f"Cwell{k} {well} vss {farads:.4g}" for k, (_, well) in enumerate(varactors)]
    return "\n".join(lines[:ends[0]] + added + lines[ends[0]:]) + "\n"


def main(argv):
    if len(argv) != 4:
        print("usage: junction.py LAYOUT.gds MAGIC.spice OUT.spice", file=sys.stderr)
        return 2
    gds_path, magic_path, out_path = map(Path, argv[1:])
    try:
        text = magic_path.read_text()
        if not text.startswith("* vcdl, extracted by Magic"):
            raise JunctionError(f"{magic_path} is not Magic's extraction of vcdl")
        netlist = with_junctions(text, varactor_wells(gds_path))
    except (JunctionError, OSError) as error:
        print(f"junction.py: {error}", file=sys.stderr)
        return 1
    out_path.write_text("* vcdl, extracted by Magic with the varactor wells' sidewall junctions "
                        "(written by layout/junction.py)\n" + netlist.split("\n", 1)[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
