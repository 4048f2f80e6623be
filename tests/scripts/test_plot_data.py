import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import fft  # noqa: E402
import plot_data  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "plots")


def case(name):
    return os.path.join(CASES, name)


# ---- input levels ---------------------------------------------------------------------------------

def test_level_of_an_amplitude():
    # full scale is a differential peak of vref; the benches' -1 dBFS tone is 0.891 of it
    assert plot_data.level_dbfs(1.5) == pytest.approx(0.0)
    assert plot_data.level_dbfs(0.15) == pytest.approx(-20.0)
    assert plot_data.level_dbfs(0.891 * 1.5) == pytest.approx(-1.0025, abs=1e-4)
    assert plot_data.amplitude(-6.0) == pytest.approx(1.5 * 10 ** (-0.3))
    for level in (-60.0, -3.25, 0.0):
        assert plot_data.level_dbfs(plot_data.amplitude(level)) == pytest.approx(level)


def test_level_sign_below_full_scale_is_negative():
    assert plot_data.level_dbfs(0.75) < 0 < plot_data.level_dbfs(3.0)
    for bad in (0.0, -0.15):
        with pytest.raises(plot_data.PlotDataError):
            plot_data.level_dbfs(bad)


def test_sweep_levels_run_from_minus_60_to_full_scale_finer_near_the_top():
    levels = plot_data.sweep_levels()
    assert levels[0] == -60.0 and levels[-1] == 0.0
    assert all(later > earlier for earlier, later in zip(levels, levels[1:]))
    assert max(np.diff([level for level in levels if level >= -6.0])) <= 0.5
    assert max(np.diff([level for level in levels if level >= -1.0])) <= 0.05 + 1e-9
    assert {-9.0, -6.0, -5.5, -3.0, -2.75, -1.0, -0.95, -0.5, -0.05}.issubset(levels)
    assert plot_data.sweep_levels(-10.0, ((0.0, 5.0),)) == [-10.0, -5.0, 0.0]


@pytest.mark.parametrize("low,steps", [(-2.0, ((-6.0, 1.0),)), (-10.0, ((0.0, -1.0),)), (-10.0, ((0.0, 3.0),))])
def test_sweep_levels_that_do_not_rise_to_their_ends_fail(low, steps):
    with pytest.raises(plot_data.PlotDataError):
        plot_data.sweep_levels(low, steps)


# ---- trend, peak and break level -----------------------------------------------------------------

def synthetic(top):
    """SNDR = level + 80 up to -2 dBFS, then the given (level, SNDR) points."""
    levels = list(np.arange(-60.0, -1.9, 2.0))
    sndr = [level + 80.0 for level in levels]
    for level, value in top:
        levels.append(level)
        sndr.append(value)
    return levels, sndr


def test_break_level_on_a_synthetic_curve():
    levels, sndr = synthetic([(-1.5, 77.5), (-1.0, 74.0), (-0.5, 60.0), (0.0, 50.0)])
    assert plot_data.trend_offset(levels, sndr) == pytest.approx(80.0)
    # shortfall 1 dB at -1.5, 5 dB at -1.0: 3 dB halfway
    assert plot_data.break_level(levels, sndr) == pytest.approx(-1.25)
    assert plot_data.peak(levels, sndr) == (pytest.approx(-2.0), pytest.approx(78.0))


def test_break_level_ignores_sndr_above_the_trend():
    # the sign swapped: 5 dB above the trend near the top is no break
    levels, sndr = synthetic([(-1.5, 83.5), (-1.0, 84.0), (0.0, 85.0)])
    assert plot_data.break_level(levels, sndr) is None
    assert plot_data.peak(levels, sndr) == (pytest.approx(0.0), pytest.approx(85.0))


def test_break_level_exactly_on_a_point_and_at_the_first_point_above_the_fit():
    levels, sndr = synthetic([(-1.0, 76.0), (0.0, 60.0)])
    assert plot_data.break_level(levels, sndr) == pytest.approx(-1.0)
    levels = [-40.0, -30.0, -20.0, -10.0]
    assert plot_data.break_level(levels, [40.0, 50.0, 60.0, 50.0]) == pytest.approx(
        -20.0 + 3.0 / 20.0 * 10.0)


def test_break_level_needs_a_trend_and_a_rising_curve():
    with pytest.raises(plot_data.PlotDataError):
        plot_data.break_level([-10.0, -5.0, 0.0], [70.0, 75.0, 60.0])
    with pytest.raises(plot_data.PlotDataError):
        plot_data.break_level([-40.0, -30.0, -35.0, 0.0], [40.0, 50.0, 45.0, 60.0])
    with pytest.raises(plot_data.PlotDataError):
        plot_data.break_level([-40.0, -30.0, -20.0], [40.0, 50.0])
    with pytest.raises(plot_data.PlotDataError):
        plot_data.break_level([-40.0, -30.0, -20.0, 0.0], [40.0, float("nan"), 60.0, 80.0])


def test_worst_corner_is_the_lowest_in_either_order():
    figures = {"tt": 78.85, "ss_cold": 78.51, "ff_hot": 78.49}
    assert plot_data.worst_corner(figures) == "ff_hot"
    assert plot_data.worst_corner(dict(reversed(list(figures.items())))) == "ff_hot"
    figures = {"tt": 78.85, "ss_cold": 77.0, "ff_hot": 78.49}
    assert plot_data.worst_corner(figures) == "ss_cold"
    assert plot_data.worst_corner(dict(reversed(list(figures.items())))) == "ss_cold"
    assert plot_data.worst_corner({"ff_hot": 60.0, "tt": 70.0}) == "ff_hot"
    assert plot_data.worst_corner({"tt": 60.0, "ff_hot": 70.0}) == "tt"


def test_worst_corner_of_nothing_or_a_non_number_fails():
    with pytest.raises(plot_data.PlotDataError):
        plot_data.worst_corner({})
    with pytest.raises(plot_data.PlotDataError, match="ss_cold"):
        plot_data.worst_corner({"tt": 78.0, "ss_cold": float("nan")})


# ---- the level sweep's table ----------------------------------------------------------------------

def test_table_summary_per_corner():
    rows = plot_data.read_table(case("sndr_level.txt"))
    assert len(rows) == 13
    summary = plot_data.summarise(rows)
    assert list(summary) == ["tt", "ff_hot"]
    assert summary["tt"]["peak_db"] == pytest.approx(78.0) and summary["tt"]["peak_dbfs"] == pytest.approx(-2.0)
    assert summary["tt"]["trend_offset_db"] == pytest.approx(80.0)
    # shortfall 1 dB at -1.5 dBFS and 4 dB at -1.0 dBFS: 3 dB two thirds of the way
    assert summary["tt"]["break_dbfs"] == pytest.approx(-1.5 + 0.5 * 2.0 / 3.0)
    # ff_hot's rows are out of order in the file; shortfall 0 at -1 dBFS and 21 dB at 0 dBFS
    assert summary["ff_hot"]["peak_dbfs"] == pytest.approx(-1.0)
    assert summary["ff_hot"]["break_dbfs"] == pytest.approx(-1.0 + 3.0 / 21.0)


def test_table_round_trip(tmp_path):
    rows = plot_data.read_table(case("sndr_level.txt"))
    path = tmp_path / "table.txt"
    plot_data.write_table(rows, path, "test")
    again = plot_data.read_table(path)
    assert again == rows
    text = path.read_text()
    assert "# tt: peak 78.00 dB at -2.00 dBFS" in text and "at -1.17 dBFS" in text


@pytest.mark.parametrize("name,words", [("sndr_level_short_row.txt", "fields"),
                                        ("sndr_level_garbled.txt", "numbers"),
                                        ("sndr_level_empty.txt", "no rows"),
                                        ("absent.txt", "cannot read")])
def test_bad_table_fails(name, words):
    with pytest.raises(plot_data.PlotDataError, match=words):
        plot_data.read_table(case(name))


def test_table_with_a_level_twice_fails():
    with pytest.raises(plot_data.PlotDataError, match="twice"):
        plot_data.curves(plot_data.read_table(case("sndr_level_twice.txt")))


# ---- spectra --------------------------------------------------------------------------------------

def tone(points, tone_bin, peak_codes):
    phase = 2 * np.pi * tone_bin * np.arange(points) / points
    return np.round(128 + peak_codes * np.sin(phase)).astype(int)


def test_coherent_spectrum_puts_the_tone_at_its_level_and_bin():
    codes = tone(256, 5, 100.0)
    level = plot_data.power_spectrum(codes, coherent=True)
    assert len(level) == 129
    assert int(np.argmax(level)) == 5
    assert level[5] == pytest.approx(20 * math.log10(100 / 128), abs=0.01)
    assert level[5] == pytest.approx(fft.spectrum(codes, coherent=True).signal_dbfs, abs=1e-9)


def test_windowed_spectrum_lobe_holds_the_tone_power():
    codes = tone(4096, 31, 114.0)
    level = plot_data.power_spectrum(codes)
    assert len(level) == 2049 and int(np.argmax(level)) == 31
    lobe = 10 * math.log10(np.sum(10 ** (level[27:36] / 10)))
    assert lobe == pytest.approx(fft.spectrum(codes).signal_dbfs, abs=1e-6)
    assert lobe == pytest.approx(20 * math.log10(114 / 128), abs=0.01)
    assert plot_data.bin_hz(4096) == pytest.approx(2e6 / 4096)


def test_spectrum_of_too_short_a_record_fails():
    with pytest.raises(plot_data.PlotDataError):
        plot_data.power_spectrum(tone(256, 5, 100.0))
    with pytest.raises(plot_data.PlotDataError):
        plot_data.power_spectrum([128])


def write_spectrum_build(root, corners=("tt", "ss_cold"), model=True):
    for corner in corners:
        folder = root / "spectrum" / corner / "spec" / "spectrum" / f"{corner}_bin_5.0_codes_256.0"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text("codes: " + " ".join(map(str, tone(256, 5, 114.0))) + "\nx = 1\n")
        if model:
            (root / "spectrum" / f"model_{corner}.codes").write_text(
                "codes: " + " ".join(map(str, tone(256, 5, 114.0))) + "\n")


def test_transistor_records_are_found(tmp_path):
    write_spectrum_build(tmp_path)
    found = plot_data.transistor_records(str(tmp_path))
    assert list(found) == ["tt", "ss_cold"]
    record, model = found["ss_cold"]
    assert record.endswith("post.log") and model.endswith("model_ss_cold.codes")
    assert len(plot_data.read_record(record)) == 256


@pytest.mark.parametrize("corners,model", [((), True), (("tt",), True), (("tt", "ss_cold"), False)])
def test_missing_transistor_records_name_the_target(tmp_path, corners, model):
    write_spectrum_build(tmp_path, corners, model)
    with pytest.raises(plot_data.PlotDataError, match="make spectrum-runs"):
        plot_data.transistor_records(str(tmp_path))


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("codes: 12 300 7\n")
    with pytest.raises(plot_data.PlotDataError, match="outside"):
        plot_data.read_record(str(path))


def test_model_bench_record_is_beside_its_parameters(tmp_path):
    folder = tmp_path / "model_tt" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model_params.txt").write_text("t1 1.0\n")
    params = plot_data.find_params(str(tmp_path), "tt")
    with pytest.raises(plot_data.PlotDataError, match="noise_all.codes"):
        plot_data.bench_record(params)
    (folder / "noise_all.codes").write_text("codes: 1 2\n")
    assert plot_data.bench_record(params) == str(folder / "noise_all.codes")
    with pytest.raises(plot_data.PlotDataError, match="ff_hot"):
        plot_data.find_params(str(tmp_path), "ff_hot")


# ---- card spread ----------------------------------------------------------------------------------

def test_card_spread_figures_and_histogram():
    results = plot_data.read_card_spread(case("card_spread.txt"))
    assert results[1] == (2, 65.5)
    for ordered in (results, results[::-1]):
        figures = plot_data.spread_figures(ordered)
        assert figures["worst_db"] == 65.5 and figures["worst_seed"] == 2
        assert figures["median_db"] == pytest.approx(73.53)
        assert figures["under_limit"] == 1 and figures["draws"] == 5
    counts, edges = plot_data.histogram([value for _, value in results])
    assert counts.sum() == 5
    assert edges[0] == pytest.approx(65.5) and edges[-1] == pytest.approx(77.5)
    assert np.allclose(np.diff(edges), 0.5)
    # a value on the top edge of its bin stays in the grid
    counts, edges = plot_data.histogram([70.0, 71.0])
    assert counts.sum() == 2 and edges[-1] > 71.0


@pytest.mark.parametrize("name,words", [("card_spread_garbled.txt", "line 3"),
                                        ("card_spread_three_fields.txt", "line 1"),
                                        ("sndr_level_empty.txt", "no draws"),
                                        ("absent.txt", "make card-spread")])
def test_bad_card_spread_fails(name, words):
    with pytest.raises(plot_data.PlotDataError, match=words):
        plot_data.read_card_spread(case(name))


# ---- wake-up waveform -----------------------------------------------------------------------------

def test_wake_first_valid_on_a_small_record():
    wave = plot_data.wake_waveform(case("wake_small.txt"))
    assert wave["pd_fall"] == pytest.approx(101e-9)
    assert wave["valid_rise"] == pytest.approx(1001e-9)
    assert wave["wakeup"] == pytest.approx(900e-9)
    # read 250 ns after valid rises, as scripts/codes.py reads the codes
    assert wave["first_code_at"] == pytest.approx(1251e-9)
    assert wave["first_code"] == 147
    assert list(wave["code"][:6]) == [0] * 6 and wave["code"][-1] == 158
    assert wave["threshold"] == pytest.approx(0.9)


def test_wake_valid_high_before_pd_falls_is_not_the_first_valid():
    wave = plot_data.wake_waveform(case("wake_valid_early.txt"))
    assert wave["valid_rise"] == pytest.approx(1001e-9)
    assert wave["first_code"] == 147


@pytest.mark.parametrize("name,words", [("wake_pd_rises.txt", "no falling edge"),
                                        ("wake_no_valid.txt", "v\\(valid\\)"),
                                        ("wake_garbled.txt", "not numeric"),
                                        ("absent.txt", "cannot read")])
def test_bad_wake_record_fails(name, words):
    with pytest.raises(plot_data.PlotDataError, match=words):
        plot_data.wake_waveform(case(name))


def test_wake_record_is_found_in_the_run_folder(tmp_path):
    with pytest.raises(plot_data.PlotDataError, match="no wake run"):
        plot_data.find_wake_record(str(tmp_path))
    folder = tmp_path / "wake" / "spec" / "wake" / "tt_vdiff_0.3"
    folder.mkdir(parents=True)
    (folder / "codes.txt").write_text("time\n")
    assert plot_data.find_wake_record(str(tmp_path)) == str(folder / "codes.txt")
