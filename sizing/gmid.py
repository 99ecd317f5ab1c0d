#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sim import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "sizing" / "tables"
RUNDIR = ROOT / "build" / "sizing"

DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt")
LENGTHS = (0.15, 0.3, 0.5, 1.0)
WIDTH = 1.0
VDS = 0.9
VGS_STEP = 0.01
CORNER = "tt"


def instance_name(device, index):
    return f"x{device}_{index}"


def probe(device, index, quantity):
    return f"@m.{instance_name(device, index)}.msky130_fd_pr__{device}[{quantity}]"


def deck():
    lines = ["* gm/ID sweep, all devices and lengths", spice.corner_header(CORNER),
             ".options method=trap", "",
             "* SUPPLIES",
             "vgn gn 0 0",
             f"vdn dn 0 {VDS}",
             "egp gp 0 gn 0 -1",
             f"vdp dp 0 {-VDS}", ""]

    # PMOS gate and drain sit below its grounded source
    area = round(0.29 * WIDTH, 4)
    perimeter = round(2 * (WIDTH + 0.29), 4)
    saves = []
    lines.append("* DEVICES UNDER TEST")
    for device in DEVICES:
        gate, drain = ("gp", "dp") if device.startswith("pfet") else ("gn", "dn")
        for index, length in enumerate(LENGTHS):
            lines.append(f"{instance_name(device, index)} {drain} {gate} 0 0 sky130_fd_pr__{device} "
                         f"w={WIDTH} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}")
            saves += [probe(device, index, q) for q in ("id", "gm", "gds", "cgg")]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves),
              f"dc vgn 0 1.8 {VGS_STEP}",
              "wrdata gmid.txt " + " ".join(saves),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tables(data):
    vgs = data["v-sweep"]
    result = {}
    for device in DEVICES:
        rows = []
        for index, length in enumerate(LENGTHS):
            current = np.abs(data[probe(device, index, "id")])
            gm = np.abs(data[probe(device, index, "gm")])
            gds = np.abs(data[probe(device, index, "gds")])
            cgg = np.abs(data[probe(device, index, "cgg")])
            for k in range(len(vgs)):
                if current[k] < 1e-12:
                    continue
                rows.append((length, vgs[k], current[k] * 1e6, current[k] / WIDTH * 1e6,
                             gm[k] / current[k], gm[k] / gds[k] if gds[k] > 0 else float("nan"),
                             gm[k] / (2 * np.pi * cgg[k]) / 1e9 if cgg[k] > 0 else float("nan"),
                             cgg[k] * 1e15))
        result[device] = rows
    return result


def write(device, rows):
    path = TABLES / f"gmid_{device}.csv"
    with open(path, "w") as f:
        f.write(f"# written by sizing/gmid.py: sky130_fd_pr__{device}, {CORNER}, "
                f"W {WIDTH} um single finger, VDS {VDS} V, source and bulk at 0\n")
        f.write("l_um,vgs_v,id_ua,id_w_ua_per_um,gm_id_per_v,gm_gds,ft_ghz,cgg_ff\n")
        for r in rows:
            f.write(f"{r[0]:.2f},{r[1]:.3f},{r[2]:.5g},{r[3]:.5g},{r[4]:.4g},"
                    f"{r[5]:.4g},{r[6]:.4g},{r[7]:.4g}\n")
    return path


def main():
    spice.run(deck(), RUNDIR, "gmid")
    data = spice.read_wrdata(RUNDIR / "gmid.txt")
    TABLES.mkdir(parents=True, exist_ok=True)
    for device, rows in tables(data).items():
        print(write(device, rows).relative_to(ROOT), len(rows), "rows")


if __name__ == "__main__":
    main()
