# Source resistance curve

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from sibtel import source_sweep
from sibtel.waveform import MeasurementError

# The sweep's tables at tt and at ss_hot, the corner with the largest residue
DEFAULT_TABLES = tuple((corner, ROOT / "build" / "sweep_source" / corner / "source_sweep.csv")
                       for corner in ("tt", "ss_hot"))
PICTURE = HERE / "source_resistance.png"
SIZE = (6, 3.5)
DPI = 100
CURVES = (("sndr_db", "model SNDR", "tab:blue"), ("psrr_80k_db", "mux rejection at 80 kHz", "tab:orange"))
STYLES = (("o", "-"), ("s", "--"), ("^", "-."), ("v", ":"))


def progress(message):
    print(f"source_resistance: {message}", flush=True)


def draw(sweeps, path, source):
    """sweeps: (corner, table, bounds) for each corner, drawn in its own marker and line."""
    figure, axis = plt.subplots(figsize=SIZE)
    ticks = sorted({row["rsource"] / 1e3 for _, table, _ in sweeps for row in table})
    for number, (column, title, colour) in enumerate(CURVES):
        limit = None
        for (corner, table, found), (marker, line) in zip(sweeps, STYLES):
            resistance = [row["rsource"] / 1e3 for row in table]
            values = [row[column] for row in table]
            bound = {item.column: item for item in found}[column]
            limit = bound.limit.least
            axis.semilogx(resistance, values, marker=marker, linestyle=line, color=colour, markersize=4,
                          label=f"{title}, {corner}")

            # mark a bound that lies inside the sweep
            if 0 < bound.resistance < math.inf:
                axis.axvline(bound.resistance / 1e3, color=colour, linestyle=":", linewidth=0.8)
        axis.axhline(limit, color=colour, linestyle=(0, (1, 3)) if number else (0, (4, 2)), linewidth=0.8,
                     label=f"limit {limit:g} dB")

    smallest = ", ".join(f"{source_sweep.smallest(found).text()} at {corner}" for corner, _, found in sweeps)
    axis.set_xlabel("Source resistance (kOhm)")
    axis.set_ylabel("dB")
    axis.set_xticks(ticks, [f"{value:g}" for value in ticks])
    axis.set_title(f"SNDR and rejection against the source\nlargest source {smallest}", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True},
                   metadata={"Software": "doc/plots/source_resistance.py", "Source": source})
    plt.close(figure)


def parse(arguments):
    """CORNER=TABLE pairs, or the default tables at tt and ss_hot."""
    if not arguments:
        return list(DEFAULT_TABLES)
    pairs = []
    for argument in arguments:
        corner, sign, path = argument.partition("=")
        if not sign or not corner or not path:
            raise MeasurementError(f"argument {argument!r} is not CORNER=TABLE")
        pairs.append((corner, Path(path)))
    if len(pairs) > len(STYLES):
        raise MeasurementError(f"{len(pairs)} tables, where at most {len(STYLES)} can be drawn")
    return pairs


def shown(path):
    return str(path.resolve().relative_to(ROOT) if path.resolve().is_relative_to(ROOT) else path)


def main(arguments):
    try:
        pairs = parse(arguments)
        limits = source_sweep.read_limits()
        sweeps = []
        for corner, path in pairs:
            progress(f"reading {path} for {corner}")
            table = source_sweep.read_csv(path)
            sweeps.append((corner, table, source_sweep.bounds(table, limits)))
    except MeasurementError as error:
        print(f"source_resistance: error: {error}", file=sys.stderr)
        print("usage: python3 doc/plots/source_resistance.py [CORNER=TABLE ...]", file=sys.stderr)
        return 1
    for corner, _, found in sweeps:
        for item in found:
            progress(f"{corner}: {source_sweep.TITLES[item.column]}: {item.text()}")

    draw(sweeps, PICTURE, " ".join(f"{corner}={shown(path)}" for corner, path in pairs))
    progress(f"wrote {PICTURE.relative_to(ROOT)} ({PICTURE.stat().st_size / 1024:.0f} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
