# Bench post-processing

import os
import sys
from pathlib import Path

from sibtel.density import ones_density, overlap_count
from sibtel.rejection import magnitude_at, rejection_db
from sibtel.residue import phi1_residue
from sibtel.settling import worst_settle
from sibtel.supply import clocked_rejection
from sibtel.waveform import MeasurementError, read_table


class PartialFigures(MeasurementError):
    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


def progress(bench, message):
    print(f"post {bench}: {message}", file=sys.stderr)


def settle(folder, vdd):
    record = read_table(folder / "settle.txt", ["time", "vo", "phi2", "phi2d"])
    progress("settle", f"read {len(record['time'])} samples")
    worst, steps = worst_settle(record["time"], record["vo"], record["phi2"], record["phi2d"], vdd)
    for step in steps:
        progress("settle", f"{step['direction']} step of {step['step']:+.3f} V at "
                 f"{step['start'] * 1e9:.1f} ns settles in {step['time'] * 1e9:.2f} ns")

    # report the slowest step each way
    up = max((s for s in steps if s["direction"] == "up"), key=lambda s: s["time"])
    down = max((s for s in steps if s["direction"] == "down"), key=lambda s: s["time"])
    return {
        "settle_ns": worst * 1e9,
        "settle_up_ns": up["time"] * 1e9,
        "settle_down_ns": down["time"] * 1e9,
        "step_up_v": abs(up["step"]),
        "step_down_v": abs(down["step"]),
    }


def modulator(folder, vdd):
    record = read_table(folder / "modulator.txt", ["time", "clk", "rsti", "bit", "selp", "seln"])
    progress("modulator", f"read {len(record['time'])} samples")
    figures, _ = density_figures("modulator", record, vdd)
    return figures


def density_figures(bench, record, vdd):
    density, details = ones_density(record["time"], record["clk"], record["rsti"], record["bit"], vdd)
    progress(bench, "bits " + "".join(str(b) for b in details["bits"]))
    overlap = overlap_count(record["time"], record["selp"], record["seln"], vdd)
    figures = {
        "density": density,
        "first_bit": details["first_bit"],
        "ones": details["ones"],
        "dac_overlap": overlap,
    }
    return figures, details


def adc(folder, vdd):
    record = read_table(folder / "adc.txt", ["time", "clk", "rsti", "bit", "selp", "seln", "phi1r", "phi1d",
                                             "phi2d", "bp", "tp", "vin", "vcm"])
    progress("adc", f"read {len(record['time'])} samples")
    figures, details = density_figures("adc", record, vdd)

    # residue over the phi1 samples of the counted clocks, from the forced first phi2 on
    residue = phi1_residue(record["time"], record["phi1r"], record["phi1d"], record["phi2d"], record["bp"],
                           record["tp"], record["vin"], record["vcm"], vdd, details["edges"][0], len(details["bits"]))
    progress("adc", f"{residue['steps_up']} up and {residue['steps_down']} down steps, "
             f"S1 closed {residue['window'] * 1e9:.2f} ns before S2 opens")
    figures |= {
        "residue": residue["residue"],
        "residue_offset_mv": residue["offset"] * 1e3,
        "residue_up": residue["residue_up"],
        "residue_down": residue["residue_down"],
        "phi1_window_ns": residue["window"] * 1e9,
    }
    if residue["time_constant"] is None:
        progress("adc", f"no phi1 time constant for a residue of {residue['residue']:.4g}")
    else:
        figures["phi1_tau_ns"] = residue["time_constant"] * 1e9
    return figures


def rejection_figures(folder, bench, point_columns, error_name, expected_h_in):
    sweep = read_table(folder / f"{bench}.txt", ["frequency", "h_vdd", "h_in"])
    point = read_table(folder / f"{bench}_op.txt", list(point_columns), min_rows=1)
    level_name, expected_name = point_columns
    if len(point[level_name]) != 1:
        raise MeasurementError(f"{bench}_op.txt has {len(point[level_name])} rows, one expected")
    level, expected = point[level_name][0], point[expected_name][0]
    progress(bench, f"read {len(sweep['frequency'])} frequencies, {level_name} {level:.4f} V "
             f"where {expected:.4f} V is expected")

    # print the operating point even when the rejection is refused
    checked = {
        error_name: (level - expected) * 1e3,
        "h_in_80k": magnitude_at(sweep["frequency"], sweep["h_in"], 80e3),
    }
    try:
        rejection = {
            "psrr_80k_db": rejection_db(sweep["frequency"], sweep["h_vdd"], sweep["h_in"], 80e3,
                                        level, expected, expected_h_in=expected_h_in),
            "psrr_5m_db": rejection_db(sweep["frequency"], sweep["h_vdd"], sweep["h_in"], 5e6,
                                       level, expected, expected_h_in=expected_h_in, tolerance=None),
        }
    except MeasurementError as error:
        raise PartialFigures(str(error), checked) from None
    return checked | rejection


def psrr(folder, vdd):
    # the integrator holds |H_in| at Cs/CI, with VO at VCM
    return rejection_figures(folder, "psrr", ("vo", "vcm"), "vo_error_mv", 0.5)


def mux_psrr(folder, vdd):
    # the sampled voltage follows the source in full in phi1
    return rejection_figures(folder, "mux_psrr", ("sampled", "expected"), "sampled_error_mv", 1.0)


def supply_step(folder, vdd):
    record = read_table(folder / "supply_step.txt", ["time", "vo", "vdd"])
    progress("supply_step", f"read {len(record['time'])} samples")
    rejection, details = clocked_rejection(record["time"], record["vo"], record["vdd"], PERIOD, STEP_TIME)
    progress("supply_step", f"supply step {details['step'] * 1e3:+.1f} mV, "
             f"{details['sensitivity'] * 1e3:+.3f} mV of input per volt")
    return {"clocked_rejection_db": rejection, "idle_offset_mv": details["offset"] * 1e3}


PERIOD = 97.65625e-9
STEP_TIME = 5e-6

BENCHES = {"settle": settle, "modulator": modulator, "adc": adc, "psrr": psrr, "mux_psrr": mux_psrr,
           "supply_step": supply_step}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m sibtel.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = arguments[0]

    def fail(message):
        print(f"post {bench}: error: {message}", file=sys.stderr)
        return 1

    # read the run folder and supply from sign-off
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        return fail("SIGNOFF_DIR and SIGNOFF_VDD must both be set")
    try:
        vdd = float(vdd)
    except ValueError:
        return fail(f"SIGNOFF_VDD is not a number: {vdd}")

    # print figures only once the whole bench has been measured
    try:
        figures = BENCHES[bench](Path(folder), vdd)
    except PartialFigures as error:
        show(error.figures)
        return fail(error)
    except (MeasurementError, OSError) as error:
        return fail(error)
    except Exception as error:
        return fail(f"{type(error).__name__}: {error}")
    show(figures)
    return 0


def show(figures):
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
