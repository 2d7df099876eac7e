# Datasheet curves

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from sibtel import model
from sibtel.model_bench import BAND_HZ, BUDGET_TONE, DENSITY_BITS, FIGURE, RECORD, TONES, VIN_DENSITY
from sibtel.waveform import MeasurementError, read_table

DEFAULT_SPEC = ROOT / "build" / "signoff" / "sibtel" / "spec"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:orange", "ff_hot": "tab:red"}
MARKERS = {"tt": "o", "ss_cold": "s", "ss_hot": "^", "ff_hot": "v"}
SIZE = (6, 3.5)
DPI = 100

REJECTION_LIMITS = ((80e3, 45.0, "limit 45 dB at 80 kHz"), (5e6, 15.0, "stretch 15 dB at 5 MHz"))
SNDR_LIMIT = (-6.0, 44.0)
DROOP_SPAN_HZ = 240e3

NAMED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=")


class PlotError(RuntimeError):
    pass


def progress(message):
    print(f"datasheet: {message}", flush=True)


# Read the run's files

def read_columns(path, columns, nan_allowed=()):
    """Named columns of a run's table. The first column named must increase."""
    try:
        table = read_table(path, columns, nan_allowed=nan_allowed)
    except MeasurementError as error:
        raise PlotError(str(error)) from None
    if not np.all(np.diff(table[columns[0]]) > 0):
        raise PlotError(f"{path}: column {columns[0]} is not strictly increasing")
    return table


def read_figures(path, names):
    """Figures printed as name = number in a command log, each exactly once or always alike."""
    if not path.is_file():
        raise PlotError(f"{path}: file is missing")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        named = NAMED.match(line)
        if not named or named[1] not in names:
            continue
        figure = FIGURE.match(line)
        if not figure:
            raise PlotError(f"{path}:{number}: {named[1]} has no number: {line.strip()}")
        value = float(figure[2])
        if found.setdefault(figure[1], value) != value:
            raise PlotError(f"{path}:{number}: {figure[1]} is printed twice with different values")
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path}: no line for {', '.join(missing)}")
    return found


def corner_file(spec, bench, corner, name):
    return spec / bench / corner / name


def load(spec):
    runs = {"ota_ac": {}, "psrr": {}, "spectrum": {}, "level": {}, "density": {}, "figures": {}, "ota_figures": {}}
    for corner in CORNERS:
        progress(f"reading {corner}")
        runs["ota_ac"][corner] = read_columns(corner_file(spec, "ota_ac", corner, "ota_ac.txt"),
                                              ["frequency", "gain_db", "phase_deg"])
        runs["psrr"][corner] = read_columns(corner_file(spec, "psrr", corner, "psrr.txt"),
                                            ["frequency", "h_vdd", "h_in"])
        runs["spectrum"][corner] = read_columns(corner_file(spec, "model", corner, "model_spectrum.txt"),
                                                ["frequency", "bitstream_dbfs"])
        runs["level"][corner] = read_columns(corner_file(spec, "model", corner, "model_sndr_level.txt"),
                                             ["level_dbfs", "sndr_db"], nan_allowed=("sndr_db",))
        runs["density"][corner] = read_columns(corner_file(spec, "model", corner, "model_density.txt"),
                                               ["vin", "density", "density_ideal"])
        runs["figures"][corner] = read_figures(corner_file(spec, "model", corner, "command.log"),
                                               ["sndr_db", "worst_tone_bin", "density_transistors"])
        runs["ota_figures"][corner] = read_figures(corner_file(spec, "ota_ac", corner, "run.log"),
                                                   ["ugf_mhz", "phase_margin_deg"])
    return runs


# Figures from the tables

def rejection_db(table, corner):
    if np.any(table["h_vdd"] <= 0) or np.any(table["h_in"] <= 0):
        raise PlotError(f"psrr.txt at {corner} holds a zero or negative magnitude")
    return 20 * np.log10(table["h_in"] / table["h_vdd"])


def at_frequency(frequency, values, at_hz):
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise PlotError(f"{at_hz:g} Hz lies outside the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(np.log10(at_hz), np.log10(frequency), values))


def ideal_density(vin):
    return (vin - model.VREFN) / (model.VREFP - model.VREFN)


def tone_hz(tone_bin):
    return tone_bin * model.FS / RECORD


def decimator_taps():
    """Weights that model.decimate gives each bit of a word, from a lone 1 at each of its 64 phases."""
    ratio = model.RATIO
    lead = 4 * ratio
    taps = np.zeros(3 * ratio)
    # place a lone 1 at each phase and read its words back as weights
    for phase in range(ratio):
        bits = np.zeros(lead + 4 * ratio, dtype=int)
        position = lead + phase
        bits[position] = 1
        for index, word in enumerate(model.decimate(bits)):
            delay = (index + 1) * ratio - (position + 1)
            if word and not 0 <= delay < len(taps):
                raise PlotError(f"decimate answers a lone 1 at delay {delay}, outside {len(taps)} bits")
            if 0 <= delay < len(taps):
                taps[delay] = word
    if np.any(taps[2 * ratio - 1:]):
        raise PlotError("decimate answers a lone 1 for more than 127 bits")
    return taps[:2 * ratio - 1]


def droop_db(frequency, taps=None):
    """Magnitude of the decimator filter at the bit rate in dB, against its DC gain of 4096."""
    taps = decimator_taps() if taps is None else taps
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    delays = np.arange(len(taps))
    response = np.exp(-2j * np.pi * np.outer(frequency, delays) / model.FS) @ taps
    return 20 * np.log10(np.maximum(np.abs(response), 1e-9) / model.RATIO ** 2)


# Draw the figures

def save(figure, name, source):
    path = HERE / name
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True},
                   metadata={"Software": "doc/plots/datasheet.py", "Source": source})
    plt.close(figure)
    progress(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size / 1024:.0f} kB)")


def derive(runs):
    """Every figure the pictures need, so a refusal comes before the first picture is drawn."""

    # take the phase margin of every corner as ota_ac printed it
    runs["margins"] = {corner: (runs["ota_figures"][corner]["ugf_mhz"] * 1e6, runs["ota_figures"][corner]["phase_margin_deg"])
                       for corner in CORNERS}
    for corner, (ugf, margin) in runs["margins"].items():
        progress(f"ota_ac {corner}: unity gain at {ugf / 1e6:.1f} MHz, phase margin {margin:.1f} deg")
    runs["lowest"] = min(CORNERS, key=lambda corner: runs["margins"][corner][1])
    progress(f"ota_ac: lowest phase margin at {runs['lowest']}")

    # take the rejection at the limits
    runs["rejection"] = {}
    for corner in CORNERS:
        table = runs["psrr"][corner]
        runs["rejection"][corner] = rejection = rejection_db(table, corner)
        points = ", ".join(f"{at_frequency(table['frequency'], rejection, at):.1f} dB at {at:g} Hz"
                           for at, _, _ in REJECTION_LIMITS)
        progress(f"psrr {corner}: {points}")

    # pick the model's worst corner
    figures = runs["figures"]
    runs["worst"] = worst = min(CORNERS, key=lambda corner: figures[corner]["sndr_db"])
    tone_bin = figures[worst]["worst_tone_bin"]
    if tone_bin not in TONES:
        raise PlotError(f"worst_tone_bin = {tone_bin:g} at {worst} is none of the tones {TONES}")
    progress(f"spectrum: worst corner {worst}, SNDR {figures[worst]['sndr_db']:.2f} dB at bin {int(tone_bin)}")
    if not np.any(runs["spectrum"][worst]["frequency"] > 0):
        raise PlotError(f"model_spectrum.txt at {worst} has no frequency above 0 Hz")

    # check that every level sweep measured something
    for corner in CORNERS:
        table = runs["level"][corner]
        measured = np.isfinite(table["sndr_db"])
        if not measured.any():
            raise PlotError(f"model_sndr_level.txt at {corner} holds no measured SNDR")
        peak = np.nanargmax(table["sndr_db"])
        progress(f"sndr_level {corner}: {np.count_nonzero(measured)} of {len(measured)} levels measured, "
                 f"peak {table['sndr_db'][peak]:.1f} dB at {table['level_dbfs'][peak]:g} dBFS")

    # check that every corner ran the same ideal loop
    reference = runs["density"]["tt"]
    for corner in CORNERS:
        table = runs["density"][corner]
        if not (np.array_equal(table["vin"], reference["vin"])
                and np.array_equal(table["density_ideal"], reference["density_ideal"])):
            raise PlotError(f"model_density.txt at {corner} differs from tt in vin or density_ideal")
        transistors = figures[corner]["density_transistors"]
        progress(f"density {corner}: transistors {transistors:.4f} at {VIN_DENSITY} V, "
                 f"model {np.interp(VIN_DENSITY, table['vin'], table['density']):.4f}")

    runs["taps"] = decimator_taps()


def draw_bode(runs):
    margins, lowest = runs["margins"], runs["lowest"]
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for corner in dict.fromkeys(("tt", lowest)):
        table = runs["ota_ac"][corner]
        ugf, margin = margins[corner]
        label = f"{corner}, PM {margin:.1f} deg at {ugf / 1e6:.1f} MHz"
        if corner == lowest:
            label += " (lowest PM)"
        colour = COLOURS[corner]
        gain_axis.semilogx(table["frequency"], table["gain_db"], color=colour, label=label)
        phase_axis.semilogx(table["frequency"], table["phase_deg"], color=colour)
        for axis in (gain_axis, phase_axis):
            axis.axvline(ugf, color=colour, linestyle=":", linewidth=1)
        gain_axis.plot(ugf, 0, "o", color=colour, markersize=4)
        phase_axis.plot(ugf, margin - 180, "o", color=colour, markersize=4)

    gain_axis.axhline(0, color="grey", linewidth=0.5)
    phase_axis.axhline(-180, color="grey", linewidth=0.5)
    gain_axis.set_ylabel("Gain (dB)")
    phase_axis.set_ylabel("Phase (deg)")
    phase_axis.set_xlabel("Frequency (Hz)")
    gain_axis.set_title("OTA open-loop gain in the phi2 network, extracted layout", fontsize=10)
    gain_axis.legend(fontsize=7, loc="lower left")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
    save(figure, "ota_bode.png", runs["source"])


def draw_rejection(runs):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        axis.semilogx(runs["psrr"][corner]["frequency"], runs["rejection"][corner], color=COLOURS[corner],
                      label=corner)
    for (at, limit, label), marker in zip(REJECTION_LIMITS, ("^", "v")):
        axis.plot(at, limit, marker, color="tab:green", markersize=7, linestyle="none", label=label)
    axis.axvline(BAND_HZ, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input-referred rejection (dB)")
    axis.set_title("Supply rejection of the integrator, extracted layout of the OTA", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, "rejection.png", runs["source"])


def draw_spectrum(runs):
    worst = runs["worst"]
    sndr = runs["figures"][worst]["sndr_db"]
    tone_bin = int(runs["figures"][worst]["worst_tone_bin"])
    table = runs["spectrum"][worst]
    shown = table["frequency"] > 0

    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(table["frequency"][shown], table["bitstream_dbfs"][shown], color=COLOURS[worst], linewidth=0.4)
    axis.axvline(BAND_HZ, color="grey", linestyle="--", linewidth=0.8)
    axis.text(BAND_HZ * 1.1, 0.95, "80 kHz", transform=axis.get_xaxis_transform(), fontsize=7, va="top")
    axis.set_xlim(100, model.FS / 2)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Bitstream (dBFS per bin)")
    axis.set_title(f"Bitstream spectrum at {worst}, model: SNDR {sndr:.1f} dB, "
                   f"tone {tone_hz(tone_bin) / 1e3:.1f} kHz (bin {tone_bin})", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    save(figure, "spectrum.png", runs["source"])


def draw_sndr_level(runs):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = runs["level"][corner]
        axis.plot(table["level_dbfs"], table["sndr_db"], ".-", color=COLOURS[corner], label=corner)
    axis.plot(*SNDR_LIMIT, "^", color="tab:green", markersize=8, linestyle="none", label="limit 44 dB at -6 dBFS")
    axis.set_xlabel("Input level (dBFS)")
    axis.set_ylabel("SNDR in 80 kHz (dB)")
    axis.set_title(f"SNDR against input level, model, tone {tone_hz(BUDGET_TONE) / 1e3:.1f} kHz "
                   f"(bin {BUDGET_TONE})", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, "sndr_level.png", runs["source"])


def draw_density(runs):
    reference = runs["density"]["tt"]
    vin = reference["vin"]
    line = np.linspace(model.VREFN, model.VREFP, 2)
    figure, (axis, error_axis) = plt.subplots(2, 1, sharex=True, figsize=SIZE, gridspec_kw={"height_ratios": [3, 2]})

    # show the error in bits of the 128 counted, because every density is a whole count of them
    def off_line(value, at):
        return (value - ideal_density(at)) * DENSITY_BITS

    axis.plot(line, ideal_density(line), color="grey", linewidth=0.8, label="(VIN - 0.3) / 0.8")
    axis.plot(vin, reference["density_ideal"], "x", color="grey", markersize=5, label="difference equation")
    error_axis.plot(vin, off_line(reference["density_ideal"], vin), "x", color="grey", markersize=5)
    for corner in CORNERS:
        table = runs["density"][corner]
        style = dict(color=COLOURS[corner], marker=MARKERS[corner], markerfacecolor="none", markersize=4,
                     linewidth=0.6)
        axis.plot(vin, table["density"], label=f"model {corner}", **style)
        error_axis.plot(vin, off_line(table["density"], vin), **style)
        transistors = runs["figures"][corner]["density_transistors"]
        point = dict(color=COLOURS[corner], marker="D", markerfacecolor="none", markersize=9, linestyle="none")
        axis.plot(VIN_DENSITY, transistors, **point)
        error_axis.plot(VIN_DENSITY, off_line(transistors, VIN_DENSITY), **point)
    axis.plot([], [], "D", markerfacecolor="none", color="grey", markersize=7, label="transistors, each corner")

    axis.set_ylabel("Ones-density")
    error_axis.set_ylabel("Off the line\n(bits of 128)")
    error_axis.set_xlabel("VIN (V)")
    axis.set_title("Ones-density of 128 bits from reset, model, transistors at 0.8 V", fontsize=10)
    for target in (axis, error_axis):
        target.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, ncol=2, loc="upper left")
    save(figure, "density.png", runs["source"])


def draw_droop(runs):
    frequency = np.linspace(0, DROOP_SPAN_HZ, 961)
    response = droop_db(frequency, runs["taps"])
    tones = np.array([tone_hz(tone_bin) for tone_bin in TONES])
    at_tones = droop_db(tones, runs["taps"])
    at_edge = droop_db(BAND_HZ, runs["taps"])[0]
    progress("droop: " + ", ".join(f"{value:.2f} dB at {at / 1e3:.1f} kHz" for at, value in zip(tones, at_tones))
             + f", {at_edge:.2f} dB at 80 kHz")

    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency / 1e3, response, color="black", label="sinc squared, divided by 64")
    axis.plot(tones / 1e3, at_tones, "o", color="tab:blue", markersize=5,
              label=f"tones, {tones[-1] / 1e3:.1f} kHz at {at_tones[-1]:.1f} dB")
    axis.axvline(BAND_HZ / 1e3, color="grey", linestyle="--", linewidth=0.8)
    axis.plot(BAND_HZ / 1e3, at_edge, "s", color="tab:red", markersize=5, label=f"band edge, {at_edge:.1f} dB")
    axis.set_xlim(0, DROOP_SPAN_HZ / 1e3)
    axis.set_ylim(-60, 3)
    axis.set_xlabel("Frequency (kHz)")
    axis.set_ylabel("Magnitude (dB)")
    axis.set_title("Decimator response from the bitstream, model (sibtel.model.decimate)", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    save(figure, "droop.png", "sibtel.model.decimate")


def main(arguments):
    if len(arguments) > 1:
        print("usage: python3 doc/plots/datasheet.py [SPEC_FOLDER]", file=sys.stderr)
        return 2
    spec = Path(arguments[0]) if arguments else DEFAULT_SPEC
    progress(f"reading the run in {spec}")
    try:
        if not spec.is_dir():
            raise PlotError(f"{spec}: no such folder, run signoff run signoff/sibtel.toml first")

        # read every file before drawing, so a refused run leaves the old pictures whole
        runs = load(spec)
        runs["source"] = str(spec.resolve().relative_to(ROOT) if spec.resolve().is_relative_to(ROOT) else spec)
        derive(runs)
        draw_bode(runs)
        draw_rejection(runs)
        draw_spectrum(runs)
        draw_sndr_level(runs)
        draw_density(runs)
        draw_droop(runs)
    except PlotError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    progress("done")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
