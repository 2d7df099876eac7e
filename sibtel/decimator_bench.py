# Decimator bench

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from sibtel.model import FIRST_WHOLE_WORD, RATIO, WORD_BITS, Terms, decimate, run, tone

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches" / "decimator_tb.sv", ROOT / "rtl" / "decimator.sv"]
TOP = "decimator_tb"

TONE_BIN = 97
TONE_RECORD = 65536
RANDOM_SEED = 64

SAMPLE = re.compile(rf"(\d+) ([01xz]) ([01xz]{{{WORD_BITS}}})")


class BenchError(RuntimeError):
    pass


def progress(message):
    print(f"decimator bench: {message}", file=sys.stderr)


def modulator_bits(vin):
    bits, _ = run(vin, terms=Terms.none())
    return [int(bit) for bit in bits]


def streams():
    """Return (name, bits, x_reset) for every run of the bench."""
    generator = np.random.default_rng(RANDOM_SEED)
    return [
        ("tone", modulator_bits(tone(4096, TONE_BIN, TONE_RECORD)), False),
        ("dc_0v8", modulator_bits(np.full(1024, 0.8)), False),
        ("low_end", modulator_bits(np.full(1024, 0.3)), False),
        ("high_end", modulator_bits(np.full(1024, 1.1)), False),
        ("random", generator.integers(0, 2, 4096).tolist(), False),
        ("reset_x", generator.integers(0, 2, 512).tolist(), True),
    ]


def read_samples(path, count):
    """Return (valid, data) as printed after each of the count clocks."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: simulator output is missing")
    lines = path.read_text().splitlines()
    if len(lines) != count + 1 or lines[-1] != f"end {count}":
        raise BenchError(f"{path}: {len(lines)} lines without the closing 'end {count}', {count + 1} expected")

    samples = []
    for number, line in enumerate(lines[:-1], 1):
        match = SAMPLE.fullmatch(line)
        if not match or int(match[1]) != number:
            raise BenchError(f"{path}: line {number} is not a sample of clock {number}: {line!r}")
        samples.append((match[2], match[3]))
    return samples


def compare(words, samples):
    """Return (mismatches, words compared, unknown output bits).

    Word k of the model ends at clock RATIO (k + 1) after the release. VALID
    must strobe there for every whole-window word with its value on DATA, and
    stay low on every other clock.
    """
    expected = {RATIO * (index + 1): word for index, word in enumerate(words)
                if index >= FIRST_WHOLE_WORD and RATIO * (index + 1) <= len(samples)}
    mismatches = unknown = 0
    for clock, (valid, data) in enumerate(samples, 1):
        unknown += sum(level in "xz" for level in valid + data)
        if clock in expected:
            wanted = format(expected[clock], f"0{WORD_BITS}b")
            if valid != "1" or data != wanted:
                mismatches += 1
                if mismatches <= 5:
                    progress(f"clock {clock}: valid {valid} data {data}, model {wanted} ({expected[clock]})")
        elif valid != "0":
            mismatches += 1
            if mismatches <= 5:
                progress(f"clock {clock}: valid {valid} where the model has no whole word")
    return mismatches, len(expected), unknown


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"missing tool: {name}")
    return path


def compile_bench(folder):
    program = folder / "decimator.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-s", TOP, "-o", str(program)] + [str(s) for s in SOURCES]
    progress("compiling " + " ".join(s.name for s in SOURCES))
    result = subprocess.run(command, capture_output=True, text=True)
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0 or not program.is_file():
        raise BenchError(f"iverilog failed with exit code {result.returncode}")
    return program


def simulate(program, folder, name, bits, x_reset):
    bits_path = folder / f"{name}.bits"
    out_path = folder / f"{name}.out"
    bits_path.write_text("".join(f"{bit}\n" for bit in bits))
    out_path.unlink(missing_ok=True)

    command = [tool("vvp"), "-n", str(program), f"+bits={bits_path}", f"+out={out_path}", f"+count={len(bits)}"]
    if x_reset:
        command.append("+x_reset")
    result = subprocess.run(command, capture_output=True, text=True)
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on {name} with exit code {result.returncode}")
    return read_samples(out_path, len(bits))


def bench(folder):
    program = compile_bench(folder)
    totals = {"mismatches": 0, "words": 0, "unknown_outputs": 0}
    for name, bits, x_reset in streams():
        words = decimate(bits)
        (folder / f"{name}.words").write_text("".join(f"{word}\n" for word in words))

        samples = simulate(program, folder, name, bits, x_reset)
        mismatches, compared, unknown = compare(words, samples)
        progress(f"{name}: {len(bits)} bits, ones-density {np.mean(bits):.4f}, {compared} words compared, "
                 f"{mismatches} mismatches, {unknown} unknown output bits"
                 + (", X on bit_in before and through reset" if x_reset else ""))
        totals["mismatches"] += mismatches
        totals["words"] += compared
        totals["unknown_outputs"] += unknown

    if totals["words"] == 0:
        raise BenchError("no words were compared")
    return totals


def main(arguments):
    def fail(message):
        print(f"decimator bench: error: {message}", file=sys.stderr)
        return 1

    # run in sign-off's folder, or in one given for a hand run
    folder = os.environ.get("SIGNOFF_DIR") or (arguments[0] if len(arguments) == 1 else None)
    if not folder:
        print("usage: python3 -m sibtel.decimator_bench [FOLDER], or with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()

    try:
        folder.mkdir(parents=True, exist_ok=True)
        figures = bench(folder)
    except (BenchError, OSError) as error:
        return fail(error)
    except Exception as error:
        return fail(f"{type(error).__name__}: {error}")

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
