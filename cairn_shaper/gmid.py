"""gm/ID tables of the kit's core devices, simulated in ngspice.

Writes build/gmid/DEVICE_CORNER.csv with one row per gate bias and length:
length, VGS, ID/W, gm/ID, intrinsic gain gm/gds and fT. The sizing notes in
cells/ quote these tables. Run as `python3 -m cairn_shaper.gmid [OUTPUT]`.
"""

import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

CORNERS = {
    "tt": {"temp": 27, "res": "nom", "cap": "nom", "rescap": "res_typical__cap_typical"},
    "ss": {"temp": 0, "res": "high", "cap": "high", "rescap": "res_high__cap_high"},
    "ff": {"temp": 70, "res": "low", "cap": "low", "rescap": "res_low__cap_low"},
}
DEVICES = {
    "nfet_01v8": "n",
    "pfet_01v8": "p",
    "pfet_01v8_lvt": "p",
}
# the kit's lvt PMOS has no model below L = 0.35 um
LENGTHS = {
    "nfet_01v8": [0.15, 0.5, 1.0, 2.0, 4.0],
    "pfet_01v8": [0.15, 0.5, 1.0, 2.0, 4.0],
    "pfet_01v8_lvt": [0.35, 0.5, 1.0, 2.0, 4.0],
}
WIDTH = 10.0
DRAIN = 0.6


def kit_header(corner):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    if not root.is_dir():
        raise SystemExit(f"no sky130A combined models under {root}")
    setting = CORNERS[corner]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    names = [f"parameters_fet_{corner}", f"parameters_res_{setting['res']}", f"parameters_cap_{setting['cap']}",
             "models_global", "models_fet"]
    lines += [f".include {root}/continuous/{name}.spice" for name in names]
    lines += [f".include {root}/corners/{corner}.spice"]
    lines += [f".temp {setting['temp']}"]
    return "\n".join(lines)


def deck(device, corner, length, table):
    kind = DEVICES[device]
    sign = 1 if kind == "n" else -1
    source = "0" if kind == "n" else "vdd"
    area = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)
    instance = f"m.xm1.msky130_fd_pr__{device}"
    drain = DRAIN if kind == "n" else 1.8 - DRAIN
    return f"""gm/ID sweep of {device} at {corner}, L = {length}
{kit_header(corner)}
vdd vdd 0 1.8
vg g 0 0
vd d 0 {drain}
XM1 d g {source} {source} sky130_fd_pr__{device} w={WIDTH} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(g) @{instance}[id] @{instance}[gm] @{instance}[gds] @{instance}[cgg]
dc vg 0 1.8 0.01
let vgs = {'v(g)' if kind == 'n' else '1.8 - v(g)'}
let id = abs(@{instance}[id])
let gm = abs(@{instance}[gm])
let gds = abs(@{instance}[gds])
let cgg = abs(@{instance}[cgg])
wrdata {table} vgs id gm gds cgg
.endc
.end
"""


def sweep(device, corner, folder):
    rows = []
    for length in LENGTHS[device]:
        table = Path(folder) / f"{device}_{corner}_{length}.txt"
        path = Path(folder) / f"{device}_{corner}_{length}.sp"
        path.write_text(deck(device, corner, length, table))
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
        if result.returncode != 0 or not table.is_file():
            raise SystemExit(f"ngspice failed on {path}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        data = np.loadtxt(table, skiprows=1)
        vgs, drain_current, gm, gds, cgg = data[:, 1], data[:, 2], data[:, 3], data[:, 4], data[:, 5]
        useful = drain_current > 1e-12
        for values in zip(vgs[useful], drain_current[useful], gm[useful], gds[useful], cgg[useful]):
            v, i, g, o, c = values
            rows.append({
                "l_um": length,
                "vgs_v": round(v, 4),
                "id_per_w_ua_um": i / WIDTH * 1e6,
                "gm_id": g / i,
                "gm_gds": g / o if o > 0 else float("inf"),
                "ft_mhz": g / (2 * np.pi * c) / 1e6 if c > 0 else 0.0,
            })
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    output = Path(argv[0] if argv else "build/gmid")
    output.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        for device in DEVICES:
            for corner in CORNERS:
                rows = sweep(device, corner, folder)
                path = output / f"{device}_{corner}.csv"
                with path.open("w", newline="") as handle:
                    writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
                    writer.writeheader()
                    for row in rows:
                        writer.writerow({key: f"{value:.5g}" for key, value in row.items()})
                print(f"{path}: {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
