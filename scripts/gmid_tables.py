#!/usr/bin/env python3
"""Build gm/ID and delay tables for sg13_lv_nmos and sg13_lv_pmos in ngspice.

Writes build/tables/gmid_<device>_<corner>.csv and build/tables/delay_<corner>.csv.
The tables are generated and not committed.
"""
import argparse
import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

CORNERS = {
    "tt": ("tt", "typ", 27, 1.2),
    "ss_cold": ("ss", "wcs", 0, 1.08),
    "ff_hot": ("ff", "bcs", 85, 1.32),
}
LENGTHS_UM = [0.13, 0.26, 0.5, 1.0, 2.0, 4.0]
WIDTH_UM = 1.0
INVERTER_WIDTHS_UM = [0.3, 0.6, 1.2, 2.4]


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("PDK_ROOT is not set")
    kit = Path(root, "ihp-sg13g2")
    if not kit.is_dir():
        sys.exit(f"no ihp-sg13g2 kit under {root}")
    return kit


def header(kit, corner):
    process, passive, temp, vdd = CORNERS[corner]
    models = kit / "libs.tech/ngspice/models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passive}",
        f".lib {models}/cornerCAP.lib cap_{passive}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ])


def write_spiceinit(kit, folder):
    osdi = sorted((kit / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        sys.exit("the kit has no compiled OSDI models")
    lines = ["set num_threads=1"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "rror" in log:
        sys.exit(f"ngspice failed on {name}:\n{log[-2000:]}")
    return log


def read_table(path):
    rows = np.loadtxt(path, skiprows=1)
    if rows.ndim != 2 or rows.shape[0] < 2:
        sys.exit(f"garbled table {path}")
    return rows


def gmid_sweep(kit, folder, device, corner):
    vdd = CORNERS[corner][3]
    pmos = device.endswith("pmos")
    rows = []
    for length in LENGTHS_UM:
        name = f"gmid_{device}_{corner}_{length}"
        # drain held at vdd/2 from the source, gate swept over the whole supply
        if pmos:
            bias = f"vs s 0 {vdd}\nvg g s 0\nvd d s {-vdd / 2}\nx1 d g s s {device} w={WIDTH_UM}u l={length}u"
            sweep = f"dc vg 0 {-vdd} -0.01"
        else:
            bias = f"vs s 0 0\nvg g s 0\nvd d s {vdd / 2}\nx1 d g s s {device} w={WIDTH_UM}u l={length}u"
            sweep = f"dc vg 0 {vdd} 0.01"
        deck = f"""{name}
{header(kit, corner)}
{bias}
.control
{sweep}
let id = abs(i(vd))
let vgs = abs(v(g) - v(s))
set wr_singlescale
set wr_vecnames
wrdata {name}.txt vgs id
.endc
.end
"""
        run(folder, name, deck)
        table = read_table(folder / f"{name}.txt")
        vgs, current = table[:, -2], table[:, -1]
        gm = np.gradient(current, vgs)
        for v, i, g in zip(vgs, current, gm):
            if i > 1e-12:
                rows.append((length, v, i / WIDTH_UM, g / i))
    out = folder / f"gmid_{device}_{corner}.csv"
    with open(out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["l_um", "vgs_v", "id_per_um_a", "gm_over_id_per_v"])
        writer.writerows(rows)
    return out


def delay_sweep(kit, folder, corner):
    vdd = CORNERS[corner][3]
    rows = []
    for width in INVERTER_WIDTHS_UM:
        name = f"delay_{corner}_{width}"
        # fan-out-of-four chain, pmos twice the nmos width
        stages = []
        for k in range(4):
            node_in, node_out = f"n{k}", f"n{k + 1}"
            scale = 4 ** (1 if k == 2 else 0)
            stages.append(f"xn{k} {node_out} {node_in} 0 0 sg13_lv_nmos w={width * scale}u l=0.13u")
            stages.append(f"xp{k} {node_out} {node_in} vdd vdd sg13_lv_pmos w={2 * width * scale}u l=0.13u")
            if k == 1:
                for j in range(3):
                    stages.append(f"xln{j} nl{j} {node_out} 0 0 sg13_lv_nmos w={width}u l=0.13u")
                    stages.append(f"xlp{j} nl{j} {node_out} vdd vdd sg13_lv_pmos w={2 * width}u l=0.13u")
        deck = f"""{name}
{header(kit, corner)}
vdd vdd 0 {vdd}
vin n0 0 pulse(0 {vdd} 1n 50p 50p 2n 4n)
{chr(10).join(stages)}
.control
tran 2p 6n
meas tran rise trig v(n1) val={vdd / 2} fall=1 targ v(n2) val={vdd / 2} rise=1
meas tran fall trig v(n1) val={vdd / 2} rise=1 targ v(n2) val={vdd / 2} fall=1
echo "tplh = $&rise"
echo "tphl = $&fall"
.endc
.end
"""
        log = run(folder, name, deck)
        values = {}
        for line in log.splitlines():
            parts = line.split("=")
            if len(parts) == 2 and parts[0].strip() in ("tplh", "tphl"):
                values[parts[0].strip()] = float(parts[1])
        if len(values) != 2:
            sys.exit(f"delay run {name} printed no delays")
        rows.append((width, values["tplh"], values["tphl"]))
    out = folder / f"delay_{corner}.csv"
    with open(out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["wn_um", "fo4_tplh_s", "fo4_tphl_s"])
        writer.writerows(rows)
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args()
    kit = kit_root()
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(kit, folder)
    for corner in args.corners.split(","):
        if corner not in CORNERS:
            sys.exit(f"unknown corner {corner}")
        for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
            print(gmid_sweep(kit, folder, device, corner))
        print(delay_sweep(kit, folder, corner))


if __name__ == "__main__":
    main()
