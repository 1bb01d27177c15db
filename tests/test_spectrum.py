# ----------------------------------------------------------------------------
# test_spectrum.py  Periodogram and SNDR on signals of known answer
# ----------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from bitstream import BadRecord, read_samples, to_bits  # noqa: E402
from spectrum import sndr  # noqa: E402

CLOCK = 64e6
COUNT = 1 << 16


def tone(bin_number, amplitude=0.5, count=COUNT):
    return amplitude * numpy.sin(2 * math.pi * bin_number * numpy.arange(count) / count)


def in_band_noise(sigma, count=COUNT, band=500e3):
    return sigma ** 2 * 2 * band / CLOCK


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_coherent_tone_alone():
    ratio, level, bin_number = sndr(tone(100) + 1e-9 * numpy.random.default_rng(1).standard_normal(COUNT))
    assert bin_number == 100
    assert level == pytest.approx(-6.02, abs=0.01)
    assert ratio > 150


def test_named_tone_below_the_noise():
    noise = 1e-3 * numpy.random.default_rng(3).standard_normal(COUNT)
    ratio, level, bin_number = sndr(tone(100, amplitude=1e-4) + noise, tone=100)
    expected = 10 * math.log10((1e-4) ** 2 / 2 / in_band_noise(1e-3))
    assert bin_number == 100
    assert ratio == pytest.approx(expected, abs=1.0)


def test_named_tone_outside_the_band_fails():
    with pytest.raises(BadRecord):
        sndr(tone(100), tone=COUNT // 2)


def test_tone_with_known_noise():
    sigma = 0.01
    expected = 10 * math.log10(0.125 / in_band_noise(sigma))
    noise = sigma * numpy.random.default_rng(7).standard_normal(COUNT)
    ratio, _, _ = sndr(tone(100) + noise)
    assert ratio == pytest.approx(expected, abs=0.5)


def test_tone_off_its_bin():
    sigma = 0.03
    expected = 10 * math.log10(0.125 / in_band_noise(sigma))
    noise = sigma * numpy.random.default_rng(3).standard_normal(COUNT)
    ratio, level, bin_number = sndr(tone(100.37) + noise, span=6)
    assert bin_number == 100
    assert level == pytest.approx(-6.02, abs=0.2)
    assert ratio == pytest.approx(expected, abs=0.5)


def test_half_amplitude_and_double_noise():
    noise = 0.01 * numpy.random.default_rng(7).standard_normal(COUNT)
    full, full_level, _ = sndr(tone(100) + noise)
    half, half_level, _ = sndr(tone(100, 0.25) + noise)
    louder, _, _ = sndr(tone(100) + 2 * noise)
    assert full_level - half_level == pytest.approx(6.02, abs=0.05)
    assert full - half == pytest.approx(6.02, abs=0.1)
    assert full - louder == pytest.approx(6.02, abs=0.1)


def test_inverted_stream_has_the_same_sndr():
    noise = 0.01 * numpy.random.default_rng(5).standard_normal(COUNT)
    assert sndr(-(tone(100) + noise))[0] == pytest.approx(sndr(tone(100) + noise)[0], abs=1e-9)


def test_out_of_band_noise_is_not_counted():
    shaped = numpy.zeros(COUNT)
    shaped[1::2] = 0.5
    shaped[::2] = -0.5
    quiet, _, _ = sndr(tone(100) + 1e-4 * numpy.random.default_rng(2).standard_normal(COUNT))
    loud, _, _ = sndr(tone(100) + shaped + 1e-4 * numpy.random.default_rng(2).standard_normal(COUNT))
    assert loud == pytest.approx(quiet, abs=0.5)


@pytest.mark.parametrize("big, small", [(100, 300), (300, 100)])
def test_larger_of_two_tones_is_the_signal(big, small):
    signal = tone(big, 0.4) + tone(small, 0.1) + 1e-6 * numpy.random.default_rng(4).standard_normal(COUNT)
    ratio, level, bin_number = sndr(signal)
    assert bin_number == big
    assert ratio == pytest.approx(12.04, abs=0.1)


def test_second_order_loop_on_a_short_record():
    count = 2048
    signal = tone(3, 0.5, count)
    integrator1 = integrator2 = 0.0
    bits = numpy.empty(count)
    for index, value in enumerate(signal):
        bit = 1.0 if integrator2 >= 0 else -1.0
        bits[index] = bit
        integrator1 += value - bit
        integrator2 += integrator1 - 2 * bit
    ratio, level, bin_number = sndr(bits)
    assert bin_number == 3
    assert level == pytest.approx(-6.02, abs=0.5)
    assert 55 < ratio < 85


# ----------------------------------------------------------------------------
# Records that must fail
# ----------------------------------------------------------------------------

def run(*arguments, environment=None):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "spectrum.py"), *arguments],
                          capture_output=True, text=True, env=environment)


def write_record(path, values):
    path.write_text("".join(f"{index * 15.625e-9:.6e} {value:.6e}\n" for index, value in enumerate(values)))


def test_command_prints_figures(tmp_path):
    bits = numpy.where(tone(3, 0.5, 2048) > 0, 1.2, 0.0)
    write_record(tmp_path / "dout.txt", bits)
    done = run("--bench", environment={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "PATH": ""})
    assert done.returncode == 0, done.stderr
    assert "sndr_db = " in done.stdout and "tone_bin = 3" in done.stdout


def test_missing_record_fails(tmp_path):
    done = run("--bench", environment={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "PATH": ""})
    assert done.returncode != 0
    assert "no such file" in done.stderr


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "dout.txt"
    path.write_text("0 1.2\n1.5e-8 1.2\n3.1e-8 garbled\n")
    assert run(str(path)).returncode != 0
    path.write_text("0 1.2 7\n")
    assert run(str(path)).returncode != 0
    path.write_text("")
    assert run(str(path)).returncode != 0


def test_unsettled_sample_fails():
    with pytest.raises(BadRecord):
        to_bits([0.0, 1.2, 0.6, 1.2], 1.2)


def test_short_record_fails(tmp_path):
    write_record(tmp_path / "short.txt", [1.2, 0.0] * 100)
    done = run(str(tmp_path / "short.txt"))
    assert done.returncode != 0 and "fewer than" in done.stderr


def test_levels_map_to_signs(tmp_path):
    write_record(tmp_path / "levels.txt", [1.2, 0.0, 1.1])
    assert list(to_bits(read_samples(tmp_path / "levels.txt"), 1.2)) == [1, -1, 1]


def test_samples_before_the_record_are_not_read(tmp_path):
    ramp = numpy.linspace(0.0, 1.2, 64)
    bits = numpy.where(tone(3, 0.5, 2048) > 0, 1.2, 0.0)
    write_record(tmp_path / "ramped.txt", numpy.concatenate([ramp, bits]))
    done = run(str(tmp_path / "ramped.txt"))
    assert done.returncode == 0, done.stderr
    write_record(tmp_path / "late.txt", numpy.concatenate([bits, [0.6]]))
    assert run(str(tmp_path / "late.txt")).returncode != 0
