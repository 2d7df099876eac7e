# Source resistance curve

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from sibtel import source_sweep
from sibtel.waveform import MeasurementError

DEFAULT_TABLE = ROOT / "build" / "sweep_source" / "tt" / "source_sweep.csv"
PICTURE = HERE / "source_resistance.png"
SIZE = (6, 3.5)
DPI = 100
CURVES = (("sndr_db", "model SNDR", "tab:blue"), ("psrr_80k_db", "mux rejection at 80 kHz", "tab:orange"))


def progress(message):
    print(f"source_resistance: {message}", flush=True)


def draw(table, found, path, source):
    resistance = np.array([row["rsource"] for row in table]) / 1e3
    bounds = {item.column: item for item in found}
    figure, axis = plt.subplots(figsize=SIZE)
    for column, title, colour in CURVES:
        values = [row[column] for row in table]
        limit = bounds[column].limit.least
        axis.semilogx(resistance, values, "o-", color=colour, markersize=4, label=title)
        axis.axhline(limit, color=colour, linestyle="--", linewidth=0.8, label=f"limit {limit:g} dB")

        # mark a bound that lies inside the sweep
        at = bounds[column].resistance
        if 0 < at < math.inf:
            axis.axvline(at / 1e3, color=colour, linestyle=":", linewidth=0.8)

    axis.set_xlabel("Source resistance (kOhm)")
    axis.set_ylabel("dB")
    axis.set_xticks(resistance, [f"{value:g}" for value in resistance])
    axis.set_title(f"SNDR and rejection against the source at tt, "
                   f"smallest bound {source_sweep.smallest(found).text()}", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True},
                   metadata={"Software": "doc/plots/source_resistance.py", "Source": source})
    plt.close(figure)


def main(arguments):
    if len(arguments) > 1:
        print("usage: python3 doc/plots/source_resistance.py [TABLE]", file=sys.stderr)
        return 2
    path = Path(arguments[0]) if arguments else DEFAULT_TABLE
    progress(f"reading {path}")
    try:
        table = source_sweep.read_csv(path)
        found = source_sweep.bounds(table, source_sweep.read_limits())
    except MeasurementError as error:
        print(f"source_resistance: error: {error}", file=sys.stderr)
        return 1
    for item in found:
        progress(f"{source_sweep.TITLES[item.column]}: {item.text()}")

    source = str(path.resolve().relative_to(ROOT) if path.resolve().is_relative_to(ROOT) else path)
    draw(table, found, PICTURE, source)
    progress(f"wrote {PICTURE.relative_to(ROOT)} ({PICTURE.stat().st_size / 1024:.0f} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
