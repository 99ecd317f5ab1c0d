import re
from pathlib import Path

from sim import spice

CELLS = ("clkrx", "dcell", "tapmatch", "pfd", "cpump", "cfilt", "bias", "div8", "wincmp", "lksamp",
         "clkmon", "outbuf")
SUBCKT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", re.I | re.M | re.S)


def subckts(text):
    """Subcircuit bodies of a netlist by name."""
    return {m.group(1).lower(): m.group(0) for m in SUBCKT.finditer(text)}


def kit_cell(name):
    """One standard cell's subcircuit from the kit's sky130_fd_sc_hd netlist."""
    body = subckts(spice.STDCELLS.read_text()).get(name.lower())
    if body is None:
        raise spice.SpiceError(f"{name}: not in {spice.STDCELLS}")
    return body


def swap(cells_text, stand_ins):
    """Replace the named cells with their behavioural stand-ins of bench/behavioural/."""
    bodies = subckts(cells_text)
    if "dcell" in stand_ins:
        # The drawn line is flat, so the line around a stand-in cell is the schematic's.
        bodies["vcdl"] = spice.schematic_cells(["vcdl"])
    for name in stand_ins:
        if name not in CELLS:
            raise spice.SpiceError(f"{name}: no such cell to swap")
        path = spice.ROOT / "bench" / "behavioural" / f"{name}.spice"
        bodies[name] = Path(path).read_text()
    return "\n".join(bodies.values())


def top_level():
    """The analog top, which holds instances and filter units only."""
    return (spice.ROOT / "top" / "sirdll.spice").read_text()
