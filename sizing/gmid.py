"""gm/ID tables of the kit's 1.8 V devices, from ngspice DC sweeps.

Writes build/gmid/CORNER/DEVICE.csv with one row per (L, VGS):
L_um, vgs, id_per_w (A/um), gm_id (1/V), gm_gds, ft_hz, cgg_per_w (F/um), vth.
"""

import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

DEVICES = {
    "nfet_01v8": {"pmos": False, "lengths": [0.15, 0.25, 0.5, 1.0, 2.0]},
    "nfet_01v8_lvt": {"pmos": False, "lengths": [0.35, 0.5, 1.0, 2.0]},
    "pfet_01v8": {"pmos": True, "lengths": [0.15, 0.25, 0.35, 0.5, 1.0, 2.0]},
    "pfet_01v8_lvt": {"pmos": True, "lengths": [0.35, 0.5, 1.0, 2.0]},
}
CORNERS = {
    "tt": ("tt", 27),
    "ss_cold": ("ss", -40),
    "ss_hot": ("ss", 105),
    "ff_hot": ("ff", 105),
}
WIDTH_UM = 10.0
VDS = 0.9
PARAMS = ("id", "gm", "gds", "cgg", "vth")


def deck_text(device, corner, raw_path):
    spec = DEVICES[device]
    process, temp = CORNERS[corner]
    sign = -1 if spec["pmos"] else 1
    diffusion = 0.29 * WIDTH_UM
    perimeter = 2 * WIDTH_UM + 0.58
    lines = [f"gm/ID sweep {device} {corner}",
             f".lib {KIT_LIB} {process}",
             f".temp {temp}",
             f"Vg g 0 {sign * 0.9}",
             f"Vd d 0 {sign * VDS}"]
    saves = []
    for index, length in enumerate(spec["lengths"]):
        lines.append(f"XM{index} d g 0 0 sky130_fd_pr__{device} W={WIDTH_UM} L={length} "
                     f"ad={diffusion:.3f} as={diffusion:.3f} pd={perimeter:.2f} ps={perimeter:.2f}")
        for param in PARAMS:
            saves.append(f"@m.xm{index}.msky130_fd_pr__{device}[{param}]")
    sweep = "-1.8 0 0.01" if spec["pmos"] else "0 1.8 0.01"
    lines += [".control", "set num_threads=1", "save " + " ".join(saves),
              f"dc Vg {sweep}",
              f"wrdata {raw_path} " + " ".join(saves),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_sweep(device, corner):
    with tempfile.TemporaryDirectory() as work:
        data = Path(work) / "sweep.txt"
        deck = Path(work) / "sweep.sp"
        deck.write_text(deck_text(device, corner, data))
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
        if result.returncode != 0 or not data.exists():
            sys.exit(f"ngspice failed on {device} {corner}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        rows = [line.split() for line in data.read_text().splitlines() if line.strip()]
    return rows


def tabulate(device, corner):
    spec = DEVICES[device]
    rows = run_sweep(device, corner)
    columns = len(spec["lengths"]) * len(PARAMS)
    table = []
    for row in rows:
        # wrdata repeats the sweep value before every vector
        values = [float(x) for x in row]
        if len(values) != 2 * columns:
            sys.exit(f"unexpected wrdata row of {len(values)} fields for {device} {corner}")
        vgs = abs(values[0])
        vectors = values[1::2]
        for index, length in enumerate(spec["lengths"]):
            drain, gm, gds, cgg, vth = (abs(v) for v in vectors[index * 5:index * 5 + 5])
            if drain < 1e-12 or gds <= 0:
                continue
            table.append({
                "L_um": length, "vgs": round(vgs, 4),
                "id_per_w": drain / WIDTH_UM, "gm_id": gm / drain, "gm_gds": gm / gds,
                "ft_hz": gm / (2 * math.pi * cgg) if cgg > 0 else 0.0,
                "cgg_per_w": cgg / WIDTH_UM, "vth": vth})
    return table


def write_table(device, corner, out_dir):
    table = tabulate(device, corner)
    target = out_dir / corner / f"{device}.csv"
    target.parent.mkdir(parents=True, exist_ok=True)
    with target.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(table[0]))
        writer.writeheader()
        writer.writerows(table)
    return target


def load(device, corner="tt", out_dir=ROOT / "build/gmid"):
    """Rows of one table as dicts of floats."""
    path = Path(out_dir) / corner / f"{device}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run 'make gmid'")
    with path.open() as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


def at_gm_id(device, length, gm_id, corner="tt"):
    """Interpolated row of one length at a target gm/ID (strong to weak inversion)."""
    rows = sorted((r for r in load(device, corner) if abs(r["L_um"] - length) < 1e-9),
                  key=lambda r: r["gm_id"])
    if not rows:
        raise ValueError(f"no {device} rows at L = {length} um")
    for low, high in zip(rows, rows[1:]):
        if low["gm_id"] <= gm_id <= high["gm_id"]:
            share = (gm_id - low["gm_id"]) / (high["gm_id"] - low["gm_id"])
            return {key: low[key] + share * (high[key] - low[key]) for key in low}
    raise ValueError(f"gm/ID {gm_id} outside the {device} table at L = {length} um")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", default="tt", help="comma list, or 'all'")
    parser.add_argument("--out", default=str(ROOT / "build/gmid"))
    args = parser.parse_args()
    corners = list(CORNERS) if args.corners == "all" else args.corners.split(",")
    for corner in corners:
        if corner not in CORNERS:
            sys.exit(f"unknown corner {corner}")
        for device in DEVICES:
            print(write_table(device, corner, Path(args.out)))


if __name__ == "__main__":
    main()
