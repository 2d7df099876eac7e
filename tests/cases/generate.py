# Generator of the post-processing cases
#
# Every table in tests/cases/ was written by this script, in the layout of ngspice wrdata.
# Run it from the project root with `python3 tests/cases/generate.py`.

import sys
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent
sys.path.insert(0, str(CASES.parent))

from conftest import adc_record, ideal_bits, modulator_record, mux_select_record, settle_record, write_table  # noqa: E402


def folder(name):
    path = CASES / name
    path.mkdir(exist_ok=True)
    return path


def garble(source, target, row, column, value, keep=60):
    # Keep the header and the first rows, then spoil one field, or drop it when value is None.
    lines = source.read_text().splitlines()[:keep]
    fields = lines[row].split()
    if value is None:
        del fields[column]
    else:
        fields[column] = value
    lines[row] = " " + "  ".join(fields)
    target.write_text("\n".join(lines) + "\n")


def main():
    # settle: up step with tau 8 ns, down step with tau 10.2 ns, charge injection at each phi2 fall
    record = settle_record([(250e-9, 0.9, 8e-9), (250e-9, 0.5, 10.2e-9)], v0=0.5,
                           fine=0.2e-9, coarse=5e-9, span=80e-9)
    write_table(folder("settle_good") / "settle.txt", record)
    garble(folder("settle_good") / "settle.txt", folder("settle_garbled") / "settle.txt", 30, 1, "nan")
    print(f"settle: {len(record['time'])} rows")

    # modulator: ideal loop for 0.8 V
    record = modulator_record(ideal_bits(800, 128))
    record = {name: record[name] for name in ("time", "clk", "rsti", "bit", "selp", "seln")}
    write_table(folder("modulator_good") / "modulator.txt", record)
    garble(folder("modulator_good") / "modulator.txt", folder("modulator_garbled") / "modulator.txt", 41, 5, None)
    print(f"modulator: {len(record['time'])} rows")

    # psrr: flat H_in of 0.5, H_vdd rising from 0.5e-3 above 1 MHz
    frequency = np.logspace(0, 8, 81)
    h_vdd = 0.5e-3 * np.sqrt(1 + (frequency / 1e6) ** 2)
    sweeps = {
        "psrr_good": (0.5, 0.703),
        "psrr_off_op": (0.5, 0.75),
        "psrr_off_h_in": (0.4, 0.703),
    }
    for name, (h_in, vo) in sweeps.items():
        write_table(folder(name) / "psrr.txt",
                    {"frequency": frequency, "h_vdd": h_vdd, "h_in": np.full_like(frequency, h_in)})
        write_table(folder(name) / "psrr_op.txt", {"vo": np.array([vo]), "vcm": np.array([0.7])})
    garbled = folder("psrr_garbled")
    garble(CASES / "psrr_good" / "psrr.txt", garbled / "psrr.txt", 50, 0, "1.00000000e+04", keep=82)
    (garbled / "psrr_op.txt").write_text((CASES / "psrr_good" / "psrr_op.txt").read_text())
    print("psrr: 4 cases")

    # adc: ideal loop for 0.8 V with 3% residue on up steps and 2% on down steps
    record = adc_record(ideal_bits(800, 128), 0.03, 0.02)
    write_table(folder("adc_good") / "adc.txt", record)
    garble(folder("adc_good") / "adc.txt", folder("adc_garbled") / "adc.txt", 40, 9, "0.7.1")
    print(f"adc: {len(record['time'])} rows")

    # mux_psrr: flat H_in of 1, H_vdd rising from 1e-3 above 1 MHz
    h_vdd = 1e-3 * np.sqrt(1 + (frequency / 1e6) ** 2)
    points = {"mux_psrr_good": 0.1012, "mux_psrr_off_op": 0.13}
    for name, sampled in points.items():
        write_table(folder(name) / "mux_psrr.txt",
                    {"frequency": frequency, "h_vdd": h_vdd, "h_in": np.ones_like(frequency)})
        write_table(folder(name) / "mux_psrr_op.txt", {"sampled": np.array([sampled]), "expected": np.array([0.1])})
    garbled = folder("mux_psrr_garbled")
    garble(CASES / "mux_psrr_good" / "mux_psrr.txt", garbled / "mux_psrr.txt", 50, 2, None, keep=82)
    (garbled / "mux_psrr_op.txt").write_text((CASES / "mux_psrr_good" / "mux_psrr_op.txt").read_text())
    print("mux_psrr: 3 cases")

    # mux_select: decoder windows around the two skewed changes at 1.62 V, break before make
    record = mux_select_record(vdd=1.62)
    write_table(folder("mux_select_good") / "mux_select.txt", record)
    garble(folder("mux_select_good") / "mux_select.txt", folder("mux_select_garbled") / "mux_select.txt",
           40, 4, "1.6.2")
    print(f"mux_select: {len(record['time'])} rows")


if __name__ == "__main__":
    main()
