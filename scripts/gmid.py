#!/usr/bin/env python3
"""gm/ID characterisation of the OTA's devices at tt, 27 C."""

import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PLOT = ROOT / "doc" / "plots" / "gmid.png"
LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

# Device, length and width in um. Every width sits in the widest bin (7 um or more),
# so the curves hold for the widths used in the OTA.
DEVICES = [
    ("pfet_01v8_lvt", 1.0, 20),
    ("pfet_01v8_lvt", 2.0, 20),
    ("pfet_01v8_lvt", 4.0, 20),
    ("pfet_01v8_lvt", 8.0, 20),
    ("nfet_01v8", 1.0, 10),
    ("nfet_01v8", 2.0, 10),
]

# OTA devices: role, device, length, width (um), drain current (uA)
DESIGN = [
    ("input pair M1 M2", "pfet_01v8_lvt", 1.0, 80, 12),
    ("mirror load M3 M4", "nfet_01v8", 2.0, 7, 12),
    ("second stage M6", "nfet_01v8", 1.0, 23.3, 80),
    ("VBP diode MPD", "pfet_01v8_lvt", 8.0, 224, 12),
    ("replica MR", "pfet_01v8_lvt", 1.0, 80, 12),
    ("tail MP5", "pfet_01v8_lvt", 8.0, 448, 24),
    ("load M7", "pfet_01v8_lvt", 4.0, 660, 80),
    ("reference MN1", "nfet_01v8", 2.0, 5, 10),
    ("cascode MNC1", "nfet_01v8", 1.0, 10, 10),
]

# Drain bias in magnitude, near each device's place in the OTA
VDS = 0.6
GM_ID_TABLE = [8, 10, 12, 15, 18, 20]


def instance_name(index, device):
    return f"m.x{index}.msky130_fd_pr__{device}"


def write_deck(folder):
    lines = [
        "* gm/ID sweep",
        f".lib {os.path.expandvars(LIBRARY)} tt",
        ".option scale=1u",
        ".temp 27",
        "vgate g 0 0",
        f"vdrainn dn 0 {VDS}",
        f"vdrainp dp 0 {-VDS}",
        "egatep gp 0 g 0 -1",
    ]
    for index, (device, length, width) in enumerate(DEVICES):
        diffusion = 0.29 * width
        perimeter = 2 * (width + 0.29)
        if device.startswith("nfet"):
            drain, gate = "dn", "g"
        else:
            drain, gate = "dp", "gp"
        lines.append(
            f"x{index} {drain} {gate} 0 0 sky130_fd_pr__{device} w={width} l={length} "
            f"ad={diffusion:.4f} as={diffusion:.4f} pd={perimeter:.4f} ps={perimeter:.4f}"
        )
    saves = []
    for index, (device, _, _) in enumerate(DEVICES):
        name = instance_name(index, device)
        saves += [f"@{name}[id]", f"@{name}[gm]", f"@{name}[gds]"]
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(saves),
        "dc vgate 0.05 1.2 0.005",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sweep.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    (folder / "gmid.sp").write_text("\n".join(lines) + "\n")


def run(folder):
    result = subprocess.run(
        ["ngspice", "-b", "gmid.sp"], cwd=folder, capture_output=True, text=True, timeout=300
    )
    if result.returncode != 0 or not (folder / "sweep.txt").exists():
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise SystemExit("gmid: ngspice failed")
    return np.loadtxt(folder / "sweep.txt", skiprows=1)


def curves(data):
    gate = data[:, 0]
    result = []
    for index, (device, length, width) in enumerate(DEVICES):
        current = np.abs(data[:, 1 + 3 * index])
        gm = np.abs(data[:, 2 + 3 * index])
        gds = np.abs(data[:, 3 + 3 * index])
        keep = current > 1e-12
        result.append(
            {
                "device": device,
                "length": length,
                "width": width,
                "vgs": gate[keep],
                "gm_id": gm[keep] / current[keep],
                # current per square, uA
                "density": current[keep] / (width / length) * 1e6,
                "gain": gm[keep] / gds[keep],
            }
        )
    return result


def print_table(result):
    print(f"|VDS| = {VDS} V, tt, 27 C; density is ID/(W/L)")
    print(f"{'device':16s} {'L um':>5s} {'gm/ID':>6s} {'uA/sq':>8s} {'VGS V':>6s} {'gm*ro':>6s}")
    for curve in result:
        # gm/ID falls with VGS, so reverse for interpolation
        order = np.argsort(curve["gm_id"])
        for target in GM_ID_TABLE:
            if target > curve["gm_id"].max():
                continue
            density = np.interp(target, curve["gm_id"][order], curve["density"][order])
            vgs = np.interp(target, curve["gm_id"][order], curve["vgs"][order])
            gain = np.interp(target, curve["gm_id"][order], curve["gain"][order])
            print(
                f"{curve['device']:16s} {curve['length']:5.2f} {target:6.1f} "
                f"{density:8.3f} {vgs:6.3f} {gain:6.1f}"
            )


def print_design(result):
    print("OTA devices read off the same curves")
    print(f"{'role':18s} {'W/L':>11s} {'ID uA':>6s} {'uA/sq':>7s} {'gm/ID':>6s} {'gm uS':>7s} {'gm*ro':>6s}")
    for role, device, length, width, current in DESIGN:
        curve = next(c for c in result if c["device"] == device and c["length"] == length)
        density = current / (width / length)
        # density rises with VGS, so it interpolates directly
        gm_id = np.interp(density, curve["density"], curve["gm_id"])
        gain = np.interp(density, curve["density"], curve["gain"])
        print(
            f"{role:18s} {width:5g}/{length:<5g} {current:6g} {density:7.3f} "
            f"{gm_id:6.1f} {gm_id * current:7.0f} {gain:6.1f}"
        )


def plot(result):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=80)
    for curve in result:
        label = f"{curve['device']} L={curve['length']:g}"
        left.semilogx(curve["density"], curve["gm_id"], label=label)
        right.semilogx(curve["density"], curve["gain"], label=label)
    left.set_xlabel("ID/(W/L) (uA)")
    left.set_ylabel("gm/ID (1/V)")
    right.set_xlabel("ID/(W/L) (uA)")
    right.set_ylabel("gm*ro")
    for axis in (left, right):
        axis.set_xlim(1e-3, 1e2)
        axis.grid(True, which="both", alpha=0.3)
    left.legend(fontsize=7)
    figure.suptitle(f"sky130 tt, 27 C, |VDS| = {VDS} V")
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)
    print(f"wrote {PLOT.relative_to(ROOT)}")


def main():
    folder = Path(tempfile.mkdtemp(prefix="gmid-"))
    try:
        print("writing sweep deck")
        write_deck(folder)
        print("running ngspice (the kit's models load in about 12 s)")
        result = curves(run(folder))
        print_table(result)
        print_design(result)
        plot(result)
    finally:
        shutil.rmtree(folder, ignore_errors=True)


if __name__ == "__main__":
    main()
