#!/usr/bin/env python3
# Source resistance sweep at tt

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sibtel import source_sweep  # noqa: E402
from sibtel.waveform import MeasurementError  # noqa: E402

CONFIG = "signoff/sibtel.toml"
CORNER = "tt"
CHANNEL = 0
OUT = ROOT / "build" / "sweep_source"
TABLE = OUT / "source_sweep.csv"
REPORT = OUT / "source_sweep.md"


def progress(message):
    print(f"sweep_source: {message}", flush=True)


def simulate(bench, name, **settings):
    """One bench at tt with its --at settings, and the spec folder of its run."""
    out = OUT / name
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--out", str(out.relative_to(ROOT)), "-j", "1"]
    for key, value in settings.items():
        command += ["--at", f"{key}={value}"]
    progress(" ".join(command))
    log = OUT / f"{name}.log"
    with open(log, "w") as file:
        result = subprocess.run(command, cwd=ROOT, stdout=file, stderr=subprocess.STDOUT)

    # A missed row also exits non-zero, so the run's own values decide what was measured.
    if result.returncode:
        progress(f"{name}: signoff exited with {result.returncode} (see {log.relative_to(ROOT)})")
    return out / "spec"


def measure(rsource):
    name = f"{rsource / 1e3:g}k"
    ohms = f"{rsource:g}"

    # take density and residue from the adc bench
    spec = simulate("adc", f"adc-{name}", channel=CHANNEL, rsource=ohms)
    density = source_sweep.read_row(spec / "values.csv", "density_mux")
    residue = source_sweep.read_figure(spec / "adc", "residue")
    progress(f"{name}: density {density:.4f}, residue {residue:.4f}")

    # take the mux's rejection at 80 kHz
    spec = simulate("mux_psrr", f"mux_psrr-{name}", rsource=ohms)
    rejection = source_sweep.read_row(spec / "values.csv", "mux_supply_rejection")
    progress(f"{name}: rejection {rejection:.2f} dB at 80 kHz")

    # run the model with that residue
    spec = simulate("model", f"model-{name}", source_residue=f"{residue:.6g}")
    sndr = source_sweep.read_row(spec / "values.csv", "sndr")
    progress(f"{name}: model SNDR {sndr:.2f} dB")
    return {"rsource": rsource, "density": density, "residue": residue, "psrr_80k_db": rejection, "sndr_db": sndr}


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        limits = source_sweep.read_limits()
        table = []
        for rsource in source_sweep.RESISTANCES:
            table.append(measure(rsource))

            # keep every point measured so far
            source_sweep.write_csv(TABLE, table)

        found = source_sweep.bounds(table, limits)
        REPORT.write_text(source_sweep.markdown(table, found))
    except (MeasurementError, OSError) as error:
        print(f"sweep_source: error: {error}", file=sys.stderr)
        return 1

    for item in found:
        progress(f"bound from {source_sweep.TITLES[item.column]} ({item.limit.text()}): {item.text()}")
    progress(f"smallest bound: {source_sweep.smallest(found).text()}")
    progress(f"wrote {TABLE.relative_to(ROOT)} and {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
