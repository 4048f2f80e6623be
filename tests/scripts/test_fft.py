import math
import re
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import fft  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "..", "cases", "fft")
HEADER = "# written by write_cases() in tests/scripts/test_fft.py, run that file with python3 to rewrite\n"
MIDDLE = 127.5
AMPLITUDE = 100.0
TONE_POWER = AMPLITUDE ** 2 / 2
WINDOWED_CYCLES = 61.3
ROUNDED_SIGMA = 0.5


def tone(count, cycles, amplitude=AMPLITUDE, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + phase)


def band_noise(rng, count, low, high, rms):
    """White noise kept to bins low..high, periodic in the record."""
    bins = np.fft.rfft(rng.standard_normal(count))
    bins[:low] = 0
    bins[high + 1:] = 0
    noise = np.fft.irfft(bins, count)
    return noise * rms / np.sqrt(np.mean(noise ** 2))


def shaped(count, cycles, period, phase):
    """Codes of an ideal second-order noise shaper, NTF (1 - 1/z)^2, on a tone."""
    values = MIDDLE + tone(count, cycles * count / period, 90.0, phase)
    codes, last, before = [], 0.0, 0.0
    for value in values:
        wanted = value + 2 * last - before
        code = int(np.clip(np.round(wanted), 0, 255))
        before, last = last, code - wanted
        codes.append(code)
    return codes


def expected_sndr(noise_variance, count, noise_bins):
    # white noise puts 2 variance / count into each one-sided bin, whatever the window
    return 10 * math.log10(TONE_POWER / (noise_variance * noise_bins * 2 / count))


def power_average(values_db):
    return -10 * math.log10(np.mean([10 ** (-value / 10) for value in values_db]))


def case(name):
    return os.path.join(CASES, name)


def figures(capsys, argv):
    status = fft.main(argv)
    output = capsys.readouterr()
    values = {}
    for line in output.out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return status, values, output.err


def write_cases():
    os.makedirs(CASES, exist_ok=True)

    def write(name, lines):
        with open(case(name), "w") as handle:
            handle.write(HEADER + "".join(line + "\n" for line in lines))

    # rounded tone in a run log
    rng = np.random.default_rng(8)
    codes = np.round(MIDDLE + tone(4096, WINDOWED_CYCLES) + ROUNDED_SIGMA * rng.standard_normal(4096)).astype(int)
    write("tone_rounded.txt", ["codes: " + " ".join(str(code) for code in codes),
                               f"code_low = {codes.min()}", f"code_high = {codes.max()}"])

    # two tones, the larger one first low then high
    for name, large, small in [("two_tones_low.txt", 20, 44), ("two_tones_high.txt", 44, 20)]:
        values = MIDDLE + tone(1024, large) + tone(1024, small, AMPLITUDE / 4, 1.1)
        write(name, [str(code) for code in np.round(values).astype(int)])

    # the first 100 codes of a 256-code record with 5 periods: 1.95 periods
    write("partial_periods.txt", ["codes: " + " ".join(str(code) for code in shaped(100, 5, 256, 0.3))])

    # damaged records
    short = np.round(MIDDLE + tone(300, 7)).astype(int)
    write("truncated.txt", ["codes: " + " ".join(str(code) for code in short)])
    write("garbled_word.txt", ["codes: 130 131 13l 129"])
    write("garbled_high.txt", ["12", "", "255", "256", "7"])
    write("garbled_negative.txt", ["0", "-3", "4"])
    write("two_logs.txt", ["codes: 1 2 3", "code_low = 1", "codes: 4 5 6"])
    write("no_codes.txt", ["# nothing recorded"])


def test_windowed_white_noise():
    # 16 records power-averaged, as one record of 4096 scatters by about 0.5 dB
    rng = np.random.default_rng(1)
    sigma = 1.0
    results = [fft.spectrum(MIDDLE + tone(4096, WINDOWED_CYCLES) + sigma * rng.standard_normal(4096))
               for _ in range(16)]
    # bins 1..256 less the DC lobe 1..3 and the tone lobe 57..65
    wanted = expected_sndr(sigma ** 2, 4096, 256 - 3 - 9)
    assert wanted == pytest.approx(46.23, abs=0.01)
    assert power_average([result.sndr_db for result in results]) == pytest.approx(wanted, abs=0.5)
    assert all(result.tone_bin == 61 and result.points == 4096 for result in results)
    assert results[0].signal_dbfs == pytest.approx(20 * math.log10(AMPLITUDE / 128), abs=0.05)


def test_coherent_white_noise():
    rng = np.random.default_rng(2)
    sigma = 1.0
    results = [fft.spectrum(MIDDLE + tone(256, 5) + sigma * rng.standard_normal(256), coherent=True)
               for _ in range(128)]
    # bins 1..16 less the tone bin
    wanted = expected_sndr(sigma ** 2, 256, 15)
    assert wanted == pytest.approx(46.30, abs=0.01)
    assert power_average([result.sndr_db for result in results]) == pytest.approx(wanted, abs=0.5)
    assert all(result.tone_bin == 5 and result.points == 256 for result in results)
    assert results[0].signal_dbfs == pytest.approx(20 * math.log10(AMPLITUDE / 128), abs=0.05)


def test_rounded_file(capsys):
    # OSR 2 widens the band to 1012 noise bins, so one record is steady to about 0.2 dB
    status, values, _ = figures(capsys, [case("tone_rounded.txt"), "--osr", "2"])
    assert status == 0
    wanted = expected_sndr(ROUNDED_SIGMA ** 2 + 1 / 12, 4096, 1024 - 3 - 9)
    assert values["sndr_db"] == pytest.approx(wanted, abs=0.5)
    assert values["tone_bin"] == 61 and values["points"] == 4096
    assert values["signal_dbfs"] == pytest.approx(20 * math.log10(AMPLITUDE / 128), abs=0.05)


def test_sign_swap():
    codes = fft.read_codes(case("tone_rounded.txt"))
    original = fft.spectrum(codes)
    swapped = fft.spectrum([255 - code for code in codes])
    assert swapped.sndr_db == pytest.approx(original.sndr_db, abs=0.01)
    assert swapped.tone_bin == original.tone_bin


def test_truncated_file(capsys):
    status, values, error = figures(capsys, [case("truncated.txt")])
    assert status == 1 and not values
    assert "truncated.txt: 300 codes, but 4096 are needed" in error

    status, values, _ = figures(capsys, [case("truncated.txt"), "--points", "256", "--osr", "4"])
    assert status == 0 and values["points"] == 256


@pytest.mark.parametrize("name, message", [
    ("garbled_word.txt", "line 2: '13l' is not an integer code"),
    ("garbled_high.txt", "line 5: code 256 is outside 0..255"),
    ("garbled_negative.txt", "line 3: code -3 is outside 0..255"),
    ("two_logs.txt", "line 4: a second codes: line (the first is line 2)"),
    ("no_codes.txt", "no_codes.txt holds no codes"),
    ("missing.txt", "cannot read"),
])
def test_damaged_file(capsys, name, message):
    status, values, error = figures(capsys, [case(name), "--coherent"])
    assert status == 1 and not values
    assert name in error and message in error
    assert error.count("\n") == 1


@pytest.mark.parametrize("name, large", [("two_tones_low.txt", 20), ("two_tones_high.txt", 44)])
@pytest.mark.parametrize("form", [["--coherent"], ["--points", "1024"]])
def test_two_tones(capsys, name, large, form):
    status, values, _ = figures(capsys, [case(name), *form])
    assert status == 0
    assert values["tone_bin"] == large
    # the smaller tone is a quarter of the larger
    assert values["sfdr_db"] == pytest.approx(20 * math.log10(4), abs=0.1)
    assert values["sndr_db"] == pytest.approx(20 * math.log10(4), abs=0.1)


@pytest.mark.parametrize("count, cycles, coherent, edge", [(4096, WINDOWED_CYCLES, False, 256), (256, 5, True, 16)])
def test_out_of_band_noise(count, cycles, coherent, edge):
    # 40 dB above the in-band noise, from just past the band up to Nyquist
    rng = np.random.default_rng(3)
    clean = MIDDLE + tone(count, cycles) + 0.2 * rng.standard_normal(count)
    start = edge + (1 if coherent else 10)
    shaped = clean + band_noise(rng, count, start, count // 2, 20.0)
    base = fft.spectrum(clean, coherent=coherent)
    loud = fft.spectrum(shaped, coherent=coherent)
    assert loud.sndr_db == pytest.approx(base.sndr_db, abs=0.1)
    assert loud.tone_bin == base.tone_bin


def test_partial_periods_refused(capsys):
    status, values, error = figures(capsys, [case("partial_periods.txt"), "--coherent"])
    assert status == 1 and not values
    assert "partial_periods.txt" in error and "-0.047 bins off bin 2" in error and "whole periods" in error

    # the same record windowed is not coherent and is read
    status, values, _ = figures(capsys, [case("partial_periods.txt"), "--points", "100", "--osr", "4"])
    assert status == 0


@pytest.mark.parametrize("cycles, offset", [(5.02, "+0.020"), (4.98, "-0.020"), (5.2, "+0.200"), (4.8, "-0.200")])
def test_off_bin_tone_refused(cycles, offset):
    rng = np.random.default_rng(5)
    with pytest.raises(fft.SpectrumError, match=re.escape(f"{offset} bins off bin 5")):
        fft.spectrum(MIDDLE + tone(256, cycles) + 0.3 * rng.standard_normal(256), coherent=True)


@pytest.mark.parametrize("count, cycles", [(256, 5), (128, 3)])
def test_whole_periods_read(count, cycles):
    # shaped records of whole periods at 24 phases, and white noise, are never refused
    for index in range(24):
        fft.spectrum(shaped(count, cycles, count, 0.26 * index), coherent=True)
    rng = np.random.default_rng(6)
    for _ in range(64):
        fft.spectrum(MIDDLE + tone(count, cycles) + rng.standard_normal(count), coherent=True)


def test_band_edge_bin_counts():
    inside = fft.spectrum(MIDDLE + tone(256, 5) + tone(256, 16, 1.0), coherent=True)
    outside = fft.spectrum(MIDDLE + tone(256, 5) + tone(256, 17, 1.0), coherent=True)
    assert inside.sndr_db == pytest.approx(40.0, abs=0.01)
    assert inside.sfdr_db == pytest.approx(40.0, abs=0.01)
    assert outside.sndr_db > 200


@pytest.mark.parametrize("count, cycles, coherent", [(4096, WINDOWED_CYCLES, False), (256, 5, True)])
def test_doubled_noise(count, cycles, coherent):
    noise = np.random.default_rng(4).standard_normal(count)
    single = fft.spectrum(MIDDLE + tone(count, cycles) + noise, coherent=coherent)
    double = fft.spectrum(MIDDLE + tone(count, cycles) + math.sqrt(2) * noise, coherent=coherent)
    assert single.sndr_db - double.sndr_db == pytest.approx(10 * math.log10(2), abs=0.1)


if __name__ == "__main__":
    write_cases()


def test_band_bins_against_the_tone(capsys):
    # a 100 LSB tone in bin 5 and a 3 LSB spur in bin 11: 20 log(3 / 100) = -30.46 dBc
    codes = [127.5 + 100 * math.sin(2 * math.pi * 5 * n / 256) + 3 * math.sin(2 * math.pi * 11 * n / 256)
             for n in range(256)]
    result = fft.spectrum(codes, coherent=True)
    assert sorted(result.band_dbc) == [index for index in range(1, 17) if index != 5]
    assert result.band_dbc[11] == pytest.approx(-30.46, abs=0.01)
    assert max(level for index, level in result.band_dbc.items() if index != 11) < -200
