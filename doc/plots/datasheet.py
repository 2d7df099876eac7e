# Datasheet curves

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from sibtel import model, waveform
from sibtel.model_bench import BAND_HZ, BUDGET_TONE, DENSITY_BITS, RECORD, TONES, VIN_DENSITY
from sibtel.waveform import MeasurementError, crossings, read_table

DEFAULT_SPEC = ROOT / "build" / "signoff" / "sibtel" / "spec"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:orange", "ff_hot": "tab:red"}
MARKERS = {"tt": "o", "ss_cold": "s", "ss_hot": "^", "ff_hot": "v"}
SIZE = (6, 3.5)
DPI = 100

REJECTION_LIMITS = ((80e3, 45.0, "limit 45 dB at 80 kHz"), (5e6, 15.0, "stretch 15 dB at 5 MHz"))
SNDR_LIMIT = (-6.0, 44.0)
DROOP_SPAN_HZ = 240e3

MUX_CORNERS = ("ss_cold", "ff_hot")
MUX_COLUMNS = ["time", "sel1", "sel0", "en0", "en1", "en2", "en3", "enb0", "enb1", "enb2", "enb3", "muxo", "vdd"]
MUX_CHANGES = ((800e-9, "SEL1 leads SEL0 by 5 ns"), (1000e-9, "SEL1 trails SEL0 by 5 ns"))
MUX_VIEW = (-1e-9, 9e-9)
CHANNEL_COLOURS = ("tab:purple", "tab:green", "tab:brown", "tab:cyan")
ADC_CORNER = "ss_cold"
ADC_CHANNEL = 0
ADC_COLUMNS = ["time", "clk", "rsti", "phi1r", "phi1d", "phi2d", "bp", "tp", "vin", "vcm"]
ADC_PHASES = 4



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
    try:
        return waveform.read_figures(path, names)
    except MeasurementError as error:
        raise PlotError(str(error)) from None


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
    runs["mux"] = load_mux(spec)
    runs["adc"] = load_adc(spec)
    return runs


def load_mux(spec):
    """The decoder's record at the slowest corner, and at ff_hot where the run has it."""
    tables = {}
    for corner in MUX_CORNERS:
        if corner != MUX_CORNERS[0] and not (spec / "mux_select" / corner).is_dir():
            progress(f"mux_select has no run at {corner}, drawing {MUX_CORNERS[0]} alone")
            continue
        progress(f"reading mux_select at {corner}")
        tables[corner] = read_columns(corner_file(spec, "mux_select", corner, "mux_select.txt"), MUX_COLUMNS)
    return tables


def adc_folder(spec, corner, channel):
    """The adc run of one corner and channel, which signoff names after its at parameter."""
    prefix = f"{corner}_channel_"
    found = []
    for folder in sorted((spec / "adc").glob(prefix + "*")):
        try:
            if float(folder.name[len(prefix):]) == channel:
                found.append(folder)
        except ValueError:
            continue
    if len(found) != 1:
        raise PlotError(f"{spec / 'adc'}: {len(found)} run folders for {corner} at channel {channel}, one expected")
    return found[0]


def load_adc(spec):
    folder = adc_folder(spec, ADC_CORNER, ADC_CHANNEL)
    progress(f"reading adc in {folder.name}")
    table = read_columns(folder / "adc.txt", ADC_COLUMNS)

    # take the supply from CLK, which the bench drives from VDD through 50 Ohm into gates alone
    high = table["clk"] > np.max(table["clk"]) / 2
    if not high.any() or high.all():
        raise PlotError(f"{folder / 'adc.txt'}: CLK never changes")
    return {
        "table": table,
        "figures": read_figures(folder / "post.log", ["residue", "residue_up", "residue_down"]),
        "vdd": float(np.median(table["clk"][high])),
    }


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

def save(figure, name, source, folder=HERE):
    path = folder / name
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True},
                   metadata={"Software": "doc/plots/datasheet.py", "Source": source})
    plt.close(figure)
    shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    progress(f"wrote {shown} ({path.stat().st_size / 1024:.0f} kB)")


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

    # find the channels that switch at each skewed change
    runs["switching"] = {corner: [channel_events(table, corner, change) for change, _ in MUX_CHANGES]
                         for corner, table in runs["mux"].items()}

    # pick the phi1 phases to show
    runs["phases"] = shown_phases(phi1_phases(runs["adc"]["table"], runs["adc"]["vdd"]))


def channel_events(table, corner, change):
    """Channels that turn on or off around a select change, each as (time, channel, on), in time order.

    A channel is on while its nfet gate is above VDD/2 or its pfet gate below it, as the bench counts."""
    start, stop = change + MUX_VIEW[0], change + MUX_VIEW[1]
    time = table["time"]
    shown = (time >= start) & (time <= stop)
    inside = time[shown]
    if not len(inside) or inside[0] - start > 1e-9 or stop - inside[-1] > 1e-9 or np.any(np.diff(inside) > 1e-9):
        raise PlotError(f"mux_select.txt at {corner} does not cover {start * 1e9:g} to {stop * 1e9:g} ns "
                        "in steps of 1 ns or less")
    half = np.mean(table["vdd"]) / 2
    events = []
    for channel in range(4):
        margin = np.maximum(table[f"en{channel}"][shown] - half, half - table[f"enb{channel}"][shown])
        events += [(at, channel, True) for at in crossings(inside, margin, 0.0, rising=True)]
        events += [(at, channel, False) for at in crossings(inside, margin, 0.0, rising=False)]
    events.sort()
    if len({channel for _, channel, _ in events}) < 2:
        raise PlotError(f"mux_select.txt at {corner}: fewer than two channels switch around {change * 1e9:g} ns")
    progress(f"mux_select {corner} at {change * 1e9:g} ns: " + ", ".join(
        f"channel {channel} {'on' if on else 'off'} at {at * 1e9:.2f} ns" for at, channel, on in events))
    return events


def phi1_phases(table, vdd):
    """Every phi1 after the release that follows a phi2, from S1 closing to S1 opening.

    The sample is where PHI1R falls through 90% of VDD, and the step starts from the bottom plate
    where PHI2D falls through 90% of VDD at the end of the phi2 before it."""
    time = table["time"]
    releases = crossings(time, table["rsti"], vdd / 2, rising=False)
    if not len(releases):
        raise PlotError("adc.txt: RSTI never falls")
    dac_ends = crossings(time, table["phi2d"], 0.9 * vdd, rising=False)
    dac_ends = dac_ends[dac_ends > releases[0]]
    samples = crossings(time, table["phi1r"], 0.9 * vdd, rising=False)
    closes = crossings(time, table["phi1d"], vdd / 2, rising=True)
    opens = crossings(time, table["phi1d"], vdd / 2, rising=False)
    error = table["bp"] - table["tp"] - (table["vin"] - table["vcm"])

    phases = []
    following = np.concatenate([dac_ends[1:], [np.inf]])
    for dac_end, next_dac_end in zip(dac_ends, following):
        sample = samples[(samples > dac_end) & (samples < next_dac_end)]
        closed = closes[(closes > dac_end) & (closes < next_dac_end)]
        opened = opens[(opens > dac_end) & (opens < next_dac_end)]
        if not len(opened) and np.isinf(next_dac_end):
            break
        if len(sample) != 1 or len(closed) != 1 or len(opened) != 1 or not closed[0] < sample[0] < opened[0]:
            raise PlotError(f"adc.txt: the phi1 after the phi2 that ends at {dac_end * 1e9:.1f} ns does not close S1, "
                            "open S2 and open S1 once each, in that order")
        step = np.interp(dac_end, time, table["bp"]) - np.interp(dac_end, time, table["vin"])
        phases.append({"closed": closed[0], "sample": sample[0], "opened": opened[0], "up": step < 0,
                       "step": step, "error": float(np.interp(sample[0], time, error))})
    if not phases:
        raise PlotError("adc.txt holds no whole phi1 after a phi2")
    return {"phases": phases, "time": time, "error": error}


def shown_phases(found):
    """The first run of consecutive phases from the middle of the record that has steps both ways."""
    phases = found["phases"]
    for first in range(len(phases) // 2, len(phases) - ADC_PHASES + 1):
        chosen = phases[first:first + ADC_PHASES]
        if len({phase["up"] for phase in chosen}) == 2:
            for phase in chosen:
                progress(f"adc phi1 at {phase['sample'] * 1e9:.1f} ns: {'up' if phase['up'] else 'down'} step of "
                         f"{abs(phase['step']) * 1e3:.0f} mV leaves {phase['error'] * 1e3:+.2f} mV")
            return found | {"shown": chosen}
    raise PlotError(f"adc.txt has no {ADC_PHASES} consecutive phi1 phases with steps both ways "
                    "in the second half of the record")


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
    axis.set_title("Supply rejection of the extracted integrator", fontsize=10)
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


def draw_mux_select(runs, folder=HERE):
    corners = list(runs["mux"])
    figure, axes = plt.subplots(1 + len(corners), len(MUX_CHANGES), sharex="col", figsize=SIZE,
                                gridspec_kw={"height_ratios": [1] + [2] * len(corners)})
    slowest = runs["mux"][corners[0]]
    for column, (change, title) in enumerate(MUX_CHANGES):
        start, stop = change + MUX_VIEW[0], change + MUX_VIEW[1]

        # selects of the slowest corner on top
        select_axis = axes[0][column]
        shown = (slowest["time"] >= start) & (slowest["time"] <= stop)
        time_ns = slowest["time"][shown] * 1e9
        select_axis.plot(time_ns, slowest["sel1"][shown], color="black", linewidth=0.9, label="SEL1")
        select_axis.plot(time_ns, slowest["sel0"][shown], color="black", linewidth=0.9, linestyle="--", label="SEL0")
        select_axis.axhline(np.mean(slowest["vdd"]) / 2, color="tab:red", linestyle=":", linewidth=0.8)
        select_axis.set_title(f"{title} ({change * 1e9:g} ns)", fontsize=8)

        # enables of the channels that switch, one row a corner
        for row, corner in enumerate(corners, 1):
            table = runs["mux"][corner]
            shown = (table["time"] >= start) & (table["time"] <= stop)
            time_ns = table["time"][shown] * 1e9
            axis = axes[row][column]
            channels = dict.fromkeys(channel for _, channel, _ in runs["switching"][corner][column])
            for channel in channels:
                colour = CHANNEL_COLOURS[channel]
                axis.plot(time_ns, table[f"en{channel}"][shown], color=colour, linewidth=0.9, label=f"VIN{channel}")
                axis.plot(time_ns, table[f"enb{channel}"][shown], color=colour, linewidth=0.9, linestyle="--")
            axis.axhline(np.mean(table["vdd"]) / 2, color="tab:red", linestyle=":", linewidth=0.8)
            axis.legend(fontsize=5, ncol=len(channels), loc="center", handlelength=1.2, columnspacing=0.8)
            if column == 0:
                axis.set_ylabel(f"{corner} (V)", fontsize=7)
        axes[-1][column].set_xlabel("Time (ns)", fontsize=7)
        axes[-1][column].set_xlim(start * 1e9, stop * 1e9)

    # key to the line styles
    axes[0][0].set_ylabel(f"{corners[0]} (V)", fontsize=7)
    axes[0][0].legend(fontsize=5, ncol=2, loc="center", handlelength=2)
    key = [plt.Line2D([], [], color="grey", linewidth=0.9, label="EN, nfet gate"),
           plt.Line2D([], [], color="grey", linewidth=0.9, linestyle="--", label="ENB, pfet gate"),
           plt.Line2D([], [], color="tab:red", linewidth=0.8, linestyle=":", label="VDD/2")]
    axes[0][-1].legend(handles=key, fontsize=5, ncol=3, loc="center", handlelength=2, columnspacing=0.8)
    for axis in np.ravel(axes):
        axis.tick_params(labelsize=6)
        axis.grid(True, linewidth=0.3)
    figure.suptitle("Extracted multiplexer decoder across the skewed 01 to 10 change", fontsize=9)
    save(figure, "mux_select.png", runs["source"], folder)


def draw_adc_phi1(runs, folder=HERE):
    phases = runs["phases"]
    figures = runs["adc"]["figures"]
    time, error = phases["time"], phases["error"] * 1e3
    colours = {True: "tab:blue", False: "tab:orange"}
    labels = {True: f"up step, residue_up {figures['residue_up'] * 100:.2f}%",
              False: f"down step, residue_down {figures['residue_down'] * 100:.2f}%"}
    figure, (axis, zoom_axis) = plt.subplots(2, 1, sharex=True, figsize=SIZE)

    # error through each phi1, from S1 closing to S1 opening
    for phase in phases["shown"]:
        inside = (time >= phase["closed"]) & (time <= phase["opened"])
        label = labels.pop(phase["up"], None)
        for target in (axis, zoom_axis):
            target.plot(time[inside] * 1e9, error[inside], color=colours[phase["up"]], linewidth=0.9,
                        label=label if target is axis else None)
            target.axvline(phase["sample"] * 1e9, color="grey", linestyle=":", linewidth=0.8)
        zoom_axis.plot(phase["sample"] * 1e9, phase["error"] * 1e3, "o", color=colours[phase["up"]], markersize=4)
    axis.plot([], [], "o:", color="grey", markersize=4, linewidth=0.8, label="PHI1R falls (sample)")

    # zoom on what is left at the samples
    reach = max(abs(phase["error"]) for phase in phases["shown"]) * 1e3
    zoom_axis.set_ylim(-2.5 * reach, 2.5 * reach)
    axis.set_ylabel("Error (mV)")
    zoom_axis.set_ylabel("Error, zoom (mV)")
    zoom_axis.set_xlabel("Time (ns)")
    axis.set_title(f"Sampled voltage less (VIN - VCM) in phi1 at {ADC_CORNER}, channel {ADC_CHANNEL}: "
                   f"residue {figures['residue'] * 100:.2f}%", fontsize=9)
    axis.legend(fontsize=6, loc="lower right")
    for target in (axis, zoom_axis):
        target.axhline(0, color="grey", linewidth=0.5)
        target.grid(True, linewidth=0.3)
    save(figure, "adc_phi1.png", runs["source"], folder)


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
        draw_mux_select(runs)
        draw_adc_phi1(runs)
    except PlotError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    progress("done")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
