import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import line, netlist, spice  # noqa: E402

# Both ends of the control range and of the window, which tuning_figures needs
VCS = [0.4, 0.5, 0.9, 1.3, 1.4]


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    workdir = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "line" / corner)
    try:
        cells = spice.cells_netlist()
        if "tapmatch" not in netlist.subckts(cells):
            # The line's own configuration holds the line alone; its next stage is the schematic's.
            cells += "\n" + spice.schematic_cells(["tapmatch"])
        vdd = float(spice.run_corner()["vdd"])
        table = line.delay_table(spice.run_header(), cells, workdir, VCS, vdd=vdd)
        figures = line.tuning_figures(table["vcs"], table["bands"], table["out"])
    except (spice.SpiceError, ValueError, OSError) as error:
        print(f"line failed: {error}", file=sys.stderr)
        return 1

    cell = table["out"] / 8 * 1e12
    print(f"# corner {corner}, cell delay {cell.min():.1f} to {cell.max():.1f} ps over every band and vc")
    print(f"# band 0 from vc 0.4 to 1.4 V: {cell[0, 0]:.1f} to {cell[0, -1]:.1f} ps a cell")
    print(f"# f_low {figures['f_low_mhz']:.1f} MHz, overlap at least {figures['overlap_min_pct']:.1f}%, "
          f"band step at most {figures['band_step_max_v']:.3f} V")
    value = figures["f_high_mhz"]
    if not np.isfinite(value):
        print("line failed: f_high_mhz is not a number", file=sys.stderr)
        return 1
    print(f"f_high_mhz = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
