# Model bench

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from sibtel import model
from sibtel.density import ones_density
from sibtel.post import adc as adc_figures
from sibtel.rejection import magnitude_at, rejection_db
from sibtel.settling import settle_parameters, worst_settle
from sibtel.spectrum import inband_power_dbfs, power_spectrum, sndr, worst_sndr
from sibtel.supply import clocked_rejection
from sibtel.waveform import FIGURE, MeasurementError, check_record, crossings, read_table

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ("ota", "integrator", "switch_tg", "switch_n", "switch_vg", "switch_reset", "dac", "clockgen", "comparator", "mux")

# Longest first, so two workers finish together
DECKS = ("adc", "modulator", "comparator_threshold", "supply_step", "settle", "ota_ac", "psrr")
WORKERS = 2

# The --at settings that reach the adc deck, so that the source sweep takes its run at each source
ADC_SETTINGS = ("channel", "rsource", "vin")

TONES = (31, 97, 199, 307, 401)
RECORD = 65536
DISCARD = 1024
BAND_HZ = 80e3
WORD_RECORD = RECORD // model.RATIO
WORD_DISCARD = DISCARD // model.RATIO

# The budget's tone is the ideal loop's worst of the five
BUDGET_TONE = 199
BUDGET_SEEDS = (1, 2, 3, 4, 5)
SETTLE_BAND = 4e-3
RATIO_HZ = 1e6
VIN_DENSITY = 0.8
DENSITY_BITS = 128

ERROR = re.compile(r"^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted|doAnalyses:")


class SimulationError(RuntimeError):
    pass


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


# Simulate the block decks

def set_parameters(lines, settings):
    """The deck's lines with each setting in place of the value that its .param lines give the name,
    and the names of the settings that no .param line declares."""
    missing = {name.lower() for name in settings}
    changed = []
    for line in lines:
        if re.match(r"^\s*\.param\s", line, re.I):
            for name, value in settings.items():
                # name=value, not name==value inside another parameter's expression
                assignment = re.compile(rf"(?<![\w.]){re.escape(name)}\s*=(?!=)\s*(\{{[^}}]*\}}|'[^']*'|[^\s{{}}']+)", re.I)
                line, count = assignment.subn(lambda _, name=name, value=value: f"{name}={value:g}", line)
                if count:
                    missing.discard(name.lower())
        changed.append(line)
    return changed, sorted(missing)


def prepare(name, header, netlist, settings=None):
    """The bench deck with the corner's header and netlist, for one ngspice thread, and the
    settings in place of the deck's own parameter values."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    lines, missing = set_parameters(lines, settings or {})
    if missing:
        raise SimulationError(f"{name}: benches/{name}.sp declares no .param {', '.join(missing)}")
    cells = {f"$ROOT/spice/{cell}.spice" for cell in LIBRARY}
    body = []
    for line in lines[1:]:
        included = re.match(r'^\s*\.include\s+"?([^"\s]+)"?', line, re.I)
        if included and included[1] in cells:
            continue
        body.append(line.replace("$ROOT", str(ROOT)))
        if re.match(r"^\s*\.control\b", line, re.I):
            body.append("set num_threads=1")
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body, ""])


def simulate(name, folder, header, netlist, settings=None):
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text(prepare(name, header, netlist, settings))
    progress(f"{name}: ngspice started")

    # Reap ngspice with wait4, which gives the CPU time of this run alone while the other worker runs.
    with open(work / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = (work / "run.log").read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if process.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {process.returncode}"
        raise SimulationError(f"{name}: {detail} (see {work / 'run.log'})")
    figures = {}
    for line in text.splitlines():
        if found := FIGURE.match(line):
            figures[found[1]] = float(found[2])
    progress(f"{name}: done in {usage.ru_utime + usage.ru_stime:.1f} s of CPU")
    return work, figures


def require(figures, name, deck):
    if name not in figures:
        raise MeasurementError(f"{deck} printed no {name}")
    return figures[name]


# Take each parameter from its block run

def ota_parameters(work, figures):
    gain_db = require(figures, "dc_gain_db", "ota_ac")
    cp = require(figures, "inn_cap_ff", "ota_ac") * 1e-15
    ugf = require(figures, "ugf_mhz", "ota_ac") * 1e6
    noise = read_table(work / "ota_noise.txt", ["frequency", "noise_density"])
    return {"gain": 10 ** (gain_db / 20), "cp": cp}, (noise["frequency"], noise["noise_density"] ** 2, ugf)


def noise_parameters(spectrum, tau):
    """White floor over the closed-loop bandwidth, and the excess above it up to that bandwidth.

    Past the OTA's unity-gain frequency its input-referred density only reflects the
    falling gain, so the floor is looked for below it.
    """
    frequency, density, ugf = spectrum
    closed_loop = 1 / (2 * math.pi * tau)
    below = frequency <= min(ugf, closed_loop)
    if np.count_nonzero(below) < 10:
        raise MeasurementError("the OTA noise spectrum has under 10 points below its closed-loop bandwidth")
    floor = float(density[below].min())
    white = math.sqrt(floor / (4 * tau))
    excess = np.clip(density[below] - floor, 0.0, None)
    return {"ota_noise": white, "ota_excess": tuple(zip(frequency[below].tolist(), excess.tolist()))}


def settling_parameters(work, vdd):
    record = read_table(work / "settle.txt", ["time", "vo", "phi2", "phi2d"])
    found, _ = settle_parameters(record["time"], record["vo"], record["phi2"], record["phi2d"], vdd)
    _, steps = worst_settle(record["time"], record["vo"], record["phi2"], record["phi2d"], vdd)
    tau, slew = found["tau"], found["slew"]

    # time lost at the phi2d edge, so the model gives the bench's settling time
    dead = max(0.0, max(step["time"] - model.step_time(abs(step["step"]), abs(step["step"]) - SETTLE_BAND, tau, slew)
                        for step in steps))
    return {"tau": tau, "slew": slew, "phase": found["phase"], "dead": dead}, max(s["time"] for s in steps)


def rejection_parameters(work):
    sweep = read_table(work / "psrr.txt", ["frequency", "h_vdd", "h_in"])
    point = read_table(work / "psrr_op.txt", ["vo", "vcm"], min_rows=1)
    vo, vcm = point["vo"][0], point["vcm"][0]
    rejection = rejection_db(sweep["frequency"], sweep["h_vdd"], sweep["h_in"], model.SUPPLY_TONE_HZ, vo, vcm)

    # The signal gain at 1 MHz is Cs/CI to within 1e-3: the DC path's pole at 8 kHz is
    # far below it and the closed loop's bandwidth far above it.
    ratio = magnitude_at(sweep["frequency"], sweep["h_in"], RATIO_HZ)
    if abs(ratio - model.CS / model.CI) > 0.05 * model.CS / model.CI:
        raise MeasurementError(f"signal gain at {RATIO_HZ:g} Hz is {ratio:.4f}, more than 5% from Cs/CI")
    return {"rejection": 10 ** (rejection / 20), "ratio": ratio}, rejection


def checked_residue(value, where):
    """A residue that the model's loop can take, so inside -1 to 1."""
    if not -1 < value < 1:
        raise MeasurementError(f"{where} {value} lies outside -1 to 1")
    return value


def adc_run(work, vdd):
    """The phi1 residue e and the density of the adc run, measured as the adc bench's post step does."""
    figures = adc_figures(work, vdd)
    for name in ("residue", "density"):
        if name not in figures:
            raise MeasurementError(f"the adc run gave no {name}")
    return checked_residue(figures["residue"], "the adc run's residue"), figures["density"]


def offset_parameters(work):
    from sibtel.post import PERIOD, STEP_TIME
    record = read_table(work / "supply_step.txt", ["time", "vo", "vdd"])
    _, details = clocked_rejection(record["time"], record["vo"], record["vdd"], PERIOD, STEP_TIME)
    return {"offset": details["offset"]}


# Read the transistors' own run

def transistor_run(work, vdd):
    record = read_table(work / "modulator.txt", ["time", "clk", "rsti", "bit", "vo"])
    time, (clk, rsti, bit, vo) = check_record(record["time"], record["clk"], record["rsti"], record["bit"], record["vo"])
    density, details = ones_density(time, clk, rsti, bit, vdd, bits=DENSITY_BITS)

    # VO just before each counted phi2 ends, the phi2 that follows each CLK rise
    rises = details["edges"]
    falls = crossings(time, clk, vdd / 2, rising=False)
    later = [falls[falls > rise] for rise in rises]
    if any(len(after) == 0 for after in later):
        raise MeasurementError("the modulator record ends before the last phi2 of the count")
    ends = np.array([after[0] for after in later]) - 2e-9
    bits = [details["first_bit"], *details["bits"]]
    return {
        "density": density,
        "bits": np.array(bits),
        # start after the reset switch has opened, so its release step is the model's start
        "vo_start": float(np.interp(rises[0], time, vo)) - model.VCM,
        "vo_ends": np.interp(ends, time, vo) - model.VCM,
    }


# Measure the model

def bitstream_sndr(bits, tone_bin):
    return sndr(np.asarray(bits) * 2.0 - 1.0, tone_bin, RECORD, DISCARD, model.FS, BAND_HZ)[0]


def word_sndr(bits, tone_bin):
    words = np.asarray(model.decimate(bits), dtype=float)
    return sndr(words, tone_bin, WORD_RECORD, WORD_DISCARD, model.FS / model.RATIO, BAND_HZ)[0]


def tone_input(tone_bin):
    return model.tone(DISCARD + RECORD, tone_bin, RECORD)


def budget(parameters, ideal):
    """Each term's share of the SNDR at the budget tone."""
    count = DISCARD + RECORD
    vin = tone_input(BUDGET_TONE)
    every = model.Terms()
    lines = {}

    # input-referred terms as the in-band power of their own sequence
    sequences = model.injected(count, parameters, every, BUDGET_SEEDS[0])
    for name in ("ktc", "ota_noise", "supply"):
        lines[f"{name}_dbfs"] = inband_power_dbfs(sequences[name], RECORD, DISCARD, model.FS, BAND_HZ,
                                                  model.FULL_SCALE_AMPLITUDE)[0]
    lines["offset_dc_dbfs"] = 20 * math.log10(max(abs(parameters.offset), 1e-12)
                                              / (model.FULL_SCALE_AMPLITUDE / math.sqrt(2)))

    # loop terms as the SNDR change when each is taken out, over several seeds
    for name in ("leak", "settling"):
        changes = []
        for seed in BUDGET_SEEDS:
            with_term = bitstream_sndr(model.run(vin, parameters, every, seed)[0], BUDGET_TONE)
            without = bitstream_sndr(model.run(vin, parameters, replace(every, **{name: False}), seed)[0],
                                     BUDGET_TONE)
            changes.append(with_term - without)
        lines[f"{name}_delta_db"] = float(np.mean(changes))
        lines[f"{name}_spread_db"] = float(np.max(changes) - np.min(changes))

    # power sum of the terms on the ideal loop's noise
    signal_dbfs = 20 * math.log10(model.TONE_AMPLITUDE / model.FULL_SCALE_AMPLITUDE)
    noise = 10 ** ((signal_dbfs - ideal[BUDGET_TONE]) / 10)
    floor = noise
    for name in ("ktc", "ota_noise", "supply"):
        noise += 10 ** (lines[f"{name}_dbfs"] / 10)
    for name in ("leak", "settling"):
        noise += floor * (10 ** (-lines[f"{name}_delta_db"] / 10) - 1)
    lines["sndr_budget_db"] = signal_dbfs - 10 * math.log10(noise)
    return lines


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    np.savetxt(path, data, fmt="%.8e", header=" ".join(names), comments="")


def curves(folder, parameters, worst_tone):
    """Tables for the datasheet's plots, all on the model with every term on."""
    vin = tone_input(worst_tone)
    bits, _ = model.run(vin, parameters, model.Terms(), seed=1)
    power, _, _ = power_spectrum(np.asarray(bits) * 2.0 - 1.0, RECORD, DISCARD, model.FS, BAND_HZ)

    # A full-scale sine is 1 in bitstream units, so 0 dBFS is a power of 1/2.
    write_table(folder / "model_spectrum.txt", {
        "frequency": np.fft.rfftfreq(RECORD, model.PERIOD),
        "bitstream_dbfs": 10 * np.log10(np.maximum(power, 1e-30) / 0.5)})

    # SNDR against input level at the budget tone. Under about -50 dBFS the loop's idle
    # tones near mid-scale outgrow the input tone, which the measurement refuses, so those
    # levels are left as nan.
    levels = np.sort(np.append(np.arange(-80.0, 0.1, 5.0), -6.0))
    results = []
    for level in levels:
        amplitude = model.FULL_SCALE_AMPLITUDE * 10 ** (level / 20)
        stream, _ = model.run(model.tone(DISCARD + RECORD, BUDGET_TONE, RECORD, amplitude), parameters,
                              model.Terms(), seed=1)
        try:
            results.append(bitstream_sndr(stream, BUDGET_TONE))
        except MeasurementError:
            results.append(np.nan)
    write_table(folder / "model_sndr_level.txt", {"level_dbfs": levels, "sndr_db": results})

    # density from reset against VIN, random terms off
    inputs = np.round(np.arange(0.30, 1.1001, 0.05), 3)
    densities = [model.density(model.run(np.full(DENSITY_BITS + 1, value), parameters,
                                         model.Terms.deterministic())[0], DENSITY_BITS) for value in inputs]
    ideal = [model.density(model.run(np.full(DENSITY_BITS + 1, value), terms=model.Terms.none())[0],
                           DENSITY_BITS) for value in inputs]
    write_table(folder / "model_density.txt", {"vin": inputs, "density": densities, "density_ideal": ideal})


def tracking_error(parameters, run):
    """Worst |VO| error of the model's integrator driven by the transistors' own bits, in mV."""
    vin = np.full(len(run["bits"]), VIN_DENSITY)
    terms = model.Terms.deterministic()
    _, vo = model.run(vin, parameters, terms, bits=run["bits"], vo_start=run["vo_start"])
    return float(np.max(np.abs(vo - run["vo_ends"]))) * 1e3


def adc_settings(environment):
    """The adc deck's settings that --at gives, as SIGNOFF_CHANNEL, SIGNOFF_RSOURCE and SIGNOFF_VIN."""
    settings = {}
    for name in ADC_SETTINGS:
        text = environment.get(f"SIGNOFF_{name.upper()}", "").strip()
        if not text:
            continue
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"SIGNOFF_{name.upper()} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"SIGNOFF_{name.upper()} is not a finite number: {text!r}")
        settings[name] = value
    return settings


def adc_sndr(parameters, residue):
    """Worst SNDR of the five tones, every term on, with the source term at the residue."""
    loaded = replace(parameters, source_residue=residue)
    results = {}
    for tone_bin in TONES:
        bits, _ = model.run(tone_input(tone_bin), loaded, model.Terms(), seed=1)
        results[tone_bin] = bitstream_sndr(bits, tone_bin)
        progress(f"tone at bin {tone_bin} through the multiplexer: {results[tone_bin]:.2f} dB")
    return worst_sndr(results)


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            print(f"model: error: {name} is not set", file=sys.stderr)
            return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        settings = adc_settings(os.environ)
    except MeasurementError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    # run the block decks and the transistor modulator
    progress(f"corner {corner}: {len(DECKS)} decks on {WORKERS} workers")
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {name: pool.submit(simulate, name, folder, header, netlist, settings if name == "adc" else None)
                for name in DECKS}
        try:
            runs = {name: job.result() for name, job in jobs.items()}
        except SimulationError as error:
            print(f"model: error: {error}", file=sys.stderr)
            return 1

    # take the parameters
    try:
        residue_adc, density_adc = adc_run(runs["adc"][0], vdd)
        found, spectrum = ota_parameters(*runs["ota_ac"])
        settle_found, settle_time = settling_parameters(runs["settle"][0], vdd)
        found |= settle_found
        found |= noise_parameters(spectrum, found["tau"])
        rejection_found, rejection = rejection_parameters(runs["psrr"][0])
        found |= rejection_found
        found |= offset_parameters(runs["supply_step"][0])
        # The threshold is a midpoint of 0.5 mV steps, so rounding drops only float residue,
        # and adding zero turns a rounded -0 into 0.
        found["comparator_offset"] = (round(require(runs["comparator_threshold"][1], "threshold_mv",
                                                    "comparator_threshold"), 6) + 0.0) * 1e-3
        parameters = model.Parameters(temperature=temperature, **found)
        transistors = transistor_run(runs["modulator"][0], vdd)
    except (MeasurementError, OSError, ValueError, IndexError) as error:
        print(f"model: error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    # report the parameters with their source
    figures = {
        "param_ratio": parameters.ratio,
        "param_gain_db": 20 * math.log10(parameters.gain),
        "param_cp_ff": parameters.cp * 1e15,
        "param_tau_ns": parameters.tau * 1e9,
        "param_slew_v_per_us": parameters.slew * 1e-6,
        "param_dead_ns": parameters.dead * 1e9,
        "param_phase_ns": parameters.phase * 1e9,
        "param_settle_ns": settle_time * 1e9,
        "param_ota_noise_uv": parameters.ota_noise * 1e6,
        "param_offset_mv": parameters.offset * 1e3,
        "param_rejection_50k_db": rejection,
        "param_comparator_offset_mv": parameters.comparator_offset * 1e3,
        "adc_residue": residue_adc,
        "adc_density": density_adc,
    }

    progress("parameters: gain and Cp from ota_ac, tau, SR, dead time and phase from settle, "
             "OTA noise (an estimate) from the .noise run of ota_ac, offset from supply_step, "
             "rejection at 50 kHz from psrr, comparator offset from comparator_threshold")

    # SNDR of every tone, every term on, on the bitstream and on the words
    try:
        ideal = {}
        for tone_bin in TONES:
            vin = tone_input(tone_bin)
            bits, _ = model.run(vin, parameters, model.Terms(), seed=1)
            figures[f"sndr_bin{tone_bin}_db"] = bitstream_sndr(bits, tone_bin)
            figures[f"sndr_words_bin{tone_bin}_db"] = word_sndr(bits, tone_bin)
            ideal_bits, _ = model.run(vin, model.Parameters(), model.Terms.none())
            ideal[tone_bin] = bitstream_sndr(ideal_bits, tone_bin)
            figures[f"sndr_ideal_bin{tone_bin}_db"] = ideal[tone_bin]
            progress(f"tone at bin {tone_bin}: {figures[f'sndr_bin{tone_bin}_db']:.2f} dB, "
                     f"ideal {ideal[tone_bin]:.2f} dB, words {figures[f'sndr_words_bin{tone_bin}_db']:.2f} dB")
        figures["sndr_db"], worst_tone = worst_sndr({k: figures[f"sndr_bin{k}_db"] for k in TONES})
        figures["sndr_ideal_db"], _ = worst_sndr(ideal)
        figures["sndr_words_db"], _ = worst_sndr({k: figures[f"sndr_words_bin{k}_db"] for k in TONES})
        figures["sndr_budget_tone_db"] = figures[f"sndr_bin{BUDGET_TONE}_db"]
        figures |= budget(parameters, ideal)

        # the four-channel ADC, with the residue of the adc run, at the source and input that --at gives it
        channel = runs["adc"][1].get("channel", math.nan)
        progress(f"adc residue {residue_adc:.6g} from the adc run on channel {channel:g}, in sndr_adc_db")
        figures["sndr_adc_db"], _ = adc_sndr(parameters, residue_adc)

        # density from reset with the random terms off, against the transistors
        bits, _ = model.run(np.full(DENSITY_BITS + 1, VIN_DENSITY), parameters, model.Terms.deterministic())
        figures["density_model"] = model.density(bits, DENSITY_BITS)
        figures["density_transistors"] = transistors["density"]
        figures["density_error"] = abs(figures["density_model"] - transistors["density"])

        # integrator driven by the transistors' bits, with the offset term right, missing and reversed
        figures["vo_track_error_mv"] = tracking_error(parameters, transistors)
        figures["vo_track_error_no_offset_mv"] = tracking_error(replace(parameters, offset=0.0), transistors)
        figures["vo_track_error_reversed_offset_mv"] = tracking_error(
            replace(parameters, offset=-parameters.offset), transistors)

        curves(folder, parameters, worst_tone)
        figures["worst_tone_bin"] = worst_tone
    except (MeasurementError, ValueError) as error:
        print(f"model: error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
