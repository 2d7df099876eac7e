# Decimator filter and bench tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sibtel import decimator_bench
from sibtel.decimator_bench import BenchError, compare, read_samples
from sibtel.model import FIRST_WHOLE_WORD, RATIO, Terms, decimate, run

ROOT = Path(__file__).resolve().parent.parent
TRIANGLE = list(range(1, RATIO + 1)) + list(range(RATIO - 1, 0, -1))


def ideal_bits(vin, count):
    bits, _ = run(np.full(count, vin), terms=Terms.none())
    return [int(bit) for bit in bits]


def ideal_samples(words, count):
    # VALID and DATA as a correct decimator prints them after each clock
    samples = [("0", "0" * 13)] * count
    for index, word in enumerate(words):
        if index >= FIRST_WHOLE_WORD:
            samples[RATIO * (index + 1) - 1] = ("1", format(word, "013b"))
    return samples


def write_samples(path, samples, end=True):
    lines = [f"{clock} {valid} {data}" for clock, (valid, data) in enumerate(samples, 1)]
    if end:
        lines.append(f"end {len(samples)}")
    path.write_text("\n".join(lines) + "\n")


def test_full_scale_ends():
    print("decimating the ideal loop at 1.1 V and 0.3 V")
    high = ideal_bits(1.1, 640)
    low = ideal_bits(0.3, 640)
    assert high == [0] + [1] * 639
    assert low == [0] * 640
    assert decimate(high)[FIRST_WHOLE_WORD:] == [4096] * 9
    assert decimate(low) == [0] * 10


def test_all_ones_from_the_first_bit():
    words = decimate([1] * 640)
    assert words[0] == RATIO * (RATIO + 1) // 2
    assert words[FIRST_WHOLE_WORD:] == [4096] * 9


def test_mid_input():
    bits = ideal_bits(0.8, 1024)
    assert np.mean(bits[1:129]) == 0.625
    assert decimate(bits)[FIRST_WHOLE_WORD:] == [2560] * 15


def test_impulse_gives_the_triangle():
    print("moving one impulse across the window of word 2")
    weights = []
    for position in range(len(TRIANGLE)):
        bits = [0] * (5 * RATIO)
        bits[RATIO + 1 + position] = 1
        words = decimate(bits)
        weights.append(words[2])

        # every impulse lands in two neighbouring words, or in one with weight 64
        touched = [index for index, word in enumerate(words) if word]
        assert touched in ([touched[0]], [touched[0], touched[0] + 1])
        assert sum(words) == RATIO
    assert weights == TRIANGLE


def test_wrap_around_at_13_bits():
    print("checking the wrapped filter against an exact convolution")
    bits = np.random.default_rng(13).integers(0, 2, 200 * RATIO)
    exact = np.convolve(bits, TRIANGLE)[RATIO - 1::RATIO][:len(bits) // RATIO]
    assert decimate(bits)[FIRST_WHOLE_WORD:] == exact[FIRST_WHOLE_WORD:].tolist()

    # a 12-bit filter loses full scale
    assert decimate([1] * 640)[FIRST_WHOLE_WORD:] == [4096] * 9
    assert decimate([1] * 640, width=12)[FIRST_WHOLE_WORD:] == [0] * 9


def test_compare_counts_wrong_words():
    words = decimate(ideal_bits(0.8, 1024))
    samples = ideal_samples(words, 1024)
    assert compare(words, samples) == (0, 15, 0)

    wrong = list(words)
    wrong[5] += 1
    assert compare(wrong, samples) == (1, 15, 0)


def test_compare_counts_strobes_and_unknowns():
    words = decimate(ideal_bits(0.8, 1024))
    samples = ideal_samples(words, 1024)

    # a strobe on the partial first word, one a clock late, and an X on DATA
    early = list(samples)
    early[RATIO - 1] = ("1", format(words[0], "013b"))
    assert compare(words, early)[0] == 1
    late = list(samples)
    late[3 * RATIO - 1], late[3 * RATIO] = late[3 * RATIO], late[3 * RATIO - 1]
    assert compare(words, late)[0] == 2
    unknown = list(samples)
    unknown[10] = ("0", "x" * 13)
    assert compare(words, unknown) == (0, 15, 13)


def test_read_samples(tmp_path):
    samples = ideal_samples(decimate(ideal_bits(0.8, 256)), 256)
    path = tmp_path / "good.out"
    write_samples(path, samples)
    assert read_samples(path, 256) == samples


def test_garbled_or_missing_output_fails(tmp_path):
    samples = ideal_samples(decimate(ideal_bits(0.8, 256)), 256)
    path = tmp_path / "bad.out"

    print("reading a missing, a truncated and a garbled simulator output")
    with pytest.raises(BenchError, match="missing"):
        read_samples(path, 256)
    write_samples(path, samples, end=False)
    with pytest.raises(BenchError, match="end 256"):
        read_samples(path, 256)
    write_samples(path, samples)
    lines = path.read_text().splitlines()
    lines[99] = "100 1 01010"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="line 100"):
        read_samples(path, 256)
    with pytest.raises(BenchError):
        read_samples(path, 255)


def test_bench_without_simulator_prints_no_figures(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    env["PATH"] = str(empty)
    result = subprocess.run([sys.executable, "-m", "sibtel.decimator_bench", str(tmp_path / "run")],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing tool: iverilog" in result.stderr


def test_bench_that_does_not_compile_prints_no_figures(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "decimator.sv"
    broken.write_text("module decimator (input logic clk;\nendmodule\n")
    monkeypatch.setattr(decimator_bench, "SOURCES", [decimator_bench.SOURCES[0], broken])
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert decimator_bench.main([str(tmp_path / "run")]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "iverilog failed" in output.err
