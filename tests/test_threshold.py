import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from kaipixelcounter.threshold import (
    NeverRises, StartsHigh, ThresholdError, check_monotonic, flip_point, nearest_code, next_probe, ramp_flip,
    search_code, threshold_e)


def downward_sweep(flip, start=0.75, stop=0.45, step=0.25e-3, high=1.2):
    vth = np.arange(start, stop, -step)
    hit = np.where(vth < flip, high, 0.0)
    return vth, hit


def ramp_record(flip, lead=0.2e-6, top=0.615, bottom=0.609, rate=1e3, high=1.2):
    """Fast lead from 20 mV above top, then VTH falls from top to bottom at rate."""
    stop = lead + (top - bottom) / rate
    time = np.concatenate([np.linspace(0, lead, 5), np.linspace(lead, stop, 601)[1:]])
    vth = np.where(time <= lead, top + 0.02 * (1 - time / lead), top - (time - lead) * rate)
    hit = np.where(vth < flip, high, 0.0)
    return time, vth, hit, lead


# flip point
def test_flip_point_of_a_step():
    vth, hit = downward_sweep(0.6123)
    assert flip_point(vth, hit, 0.6) == pytest.approx(0.6123, abs=0.25e-3)


def test_flip_point_interpolates_a_soft_edge():
    vth = np.array([0.603, 0.602, 0.601, 0.600])
    hit = np.array([0.0, 0.2, 1.0, 1.2])
    assert flip_point(vth, hit, 0.6) == pytest.approx(0.6015)


def test_flip_point_refuses_an_upward_sweep():
    vth, hit = downward_sweep(0.6123)
    with pytest.raises(ThresholdError):
        flip_point(vth[::-1], hit[::-1], 0.6)


def test_flip_point_refuses_a_sweep_that_starts_high():
    vth, hit = downward_sweep(0.80)
    with pytest.raises(StartsHigh):
        flip_point(vth, hit, 0.6)


def test_flip_point_refuses_a_sweep_without_a_flip():
    vth, hit = downward_sweep(0.30)
    with pytest.raises(NeverRises):
        flip_point(vth, hit, 0.6)


# ramp records
def test_ramp_flip_inside_the_window():
    time, vth, hit, lead = ramp_record(0.6123)
    assert ramp_flip(time, vth, hit, 0.6, lead) == pytest.approx(0.6123, abs=20e-6)


def test_ramp_flip_above_the_window_is_reported_as_such():
    # the flip lies in the fast lead, so HIT is high before the slow ramp starts
    time, vth, hit, lead = ramp_record(0.625)
    with pytest.raises(StartsHigh):
        ramp_flip(time, vth, hit, 0.6, lead)


def test_ramp_flip_below_the_window_is_reported_as_such():
    time, vth, hit, lead = ramp_record(0.600)
    with pytest.raises(NeverRises):
        ramp_flip(time, vth, hit, 0.6, lead)


def test_ramp_flip_refuses_a_glitch_in_the_lead():
    time, vth, hit, lead = ramp_record(0.6123)
    hit[2] = 1.2
    with pytest.raises(StartsHigh):
        ramp_flip(time, vth, hit, 0.6, lead)


def test_ramp_flip_refuses_records_of_unequal_length():
    time, vth, hit, lead = ramp_record(0.6123)
    with pytest.raises(ThresholdError):
        ramp_flip(time[:-1], vth, hit, 0.6, lead)


@pytest.mark.parametrize("vth, hit", [
    ([0.7], [0.0]),
    ([0.7, 0.6, 0.5], [0.0, 1.2]),
    ([0.7, math.nan, 0.5], [0.0, 0.0, 1.2]),
])
def test_flip_point_refuses_garbled_input(vth, hit):
    with pytest.raises(ThresholdError):
        flip_point(vth, hit, 0.6)


# threshold in electrons
def test_threshold_sign_and_scale():
    # 32.85 mV above the flip at 73 uV/e- is 450 e-, and a flip above VTH gives a negative threshold
    assert threshold_e(0.63285, 0.6, 73e-6) == pytest.approx(450.0)
    assert threshold_e(0.6, 0.63285, 73e-6) == pytest.approx(-450.0)


@pytest.mark.parametrize("gain", [0.0, -73e-6, math.nan])
def test_threshold_refuses_a_bad_gain(gain):
    with pytest.raises(ThresholdError):
        threshold_e(0.63, 0.6, gain)


# code choice
def test_nearest_code_in_both_orders():
    assert nearest_code({10: 462.0, 11: 437.0}, 450.0) == 10
    assert nearest_code({11: 437.0, 10: 462.0}, 450.0) == 10
    assert nearest_code({10: 470.0, 11: 445.0}, 450.0) == 11
    assert nearest_code({11: 445.0, 10: 470.0}, 450.0) == 11


def test_nearest_code_refuses_no_data():
    with pytest.raises(ThresholdError):
        nearest_code({}, 450.0)


def test_monotonic_check_catches_a_step_backwards():
    with pytest.raises(ThresholdError):
        check_monotonic({14: 500.0, 15: 470.0, 16: 480.0})


def linear_pixel(untrimmed, lsb):
    return lambda code: untrimmed - lsb * (code - 16)


@pytest.mark.parametrize("untrimmed, expected", [
    (560.0, 20),   # 560 - 4*25 = 460, against 435 at 21
    (450.0, 16),
    (344.0, 12),   # 344 + 4*25 = 444, against 469 at 11
    (300.0, 10),
])
def test_search_finds_the_nearest_code(untrimmed, expected):
    code, thresholds = search_code(linear_pixel(untrimmed, 25.0), 450.0)
    assert code == expected
    assert len(thresholds) <= 8


@pytest.mark.parametrize("untrimmed", [300.0, 344.0, 450.0, 505.0, 560.0, 620.0])
def test_search_of_an_even_dac_takes_few_probes(untrimmed):
    code, thresholds = search_code(linear_pixel(untrimmed, 22.0), 450.0, lsb=25.0)
    assert code == min(range(32), key=lambda c: (abs(untrimmed - 22.0 * (c - 16) - 450.0), c))
    assert len(thresholds) <= 4


def test_search_survives_a_wrong_step_estimate():
    # the DAC's true step is a third of the estimate, so the first probe overshoots
    code, thresholds = search_code(linear_pixel(560.0, 8.0), 450.0, lsb=25.0)
    assert code == 30
    assert len(thresholds) <= 8


def test_search_survives_an_uneven_dac():
    # code 16 switches the largest bit, and its step is three LSBs
    def pixel(code):
        return 540.0 - 20.0 * (code - 16) - (40.0 if code >= 16 else 0.0)

    code, thresholds = search_code(pixel, 450.0)
    assert code == 18
    assert abs(thresholds[code] - 450.0) <= 10.0


def test_next_probe_stays_inside_the_bracket():
    assert next_probe({16: 900.0}, 450.0, 16, 32, 25.0) == 31
    assert next_probe({16: 100.0}, 450.0, -1, 16, 25.0) == 2
    assert next_probe({16: -300.0}, 450.0, -1, 16, 25.0) == 0
    assert next_probe({16: 500.0, 20: 400.0}, 450.0, 16, 20, 25.0) == 18


def test_search_saturates_at_both_ends():
    assert search_code(linear_pixel(1500.0, 25.0), 450.0)[0] == 31
    assert search_code(linear_pixel(-600.0, 25.0), 450.0)[0] == 0


def test_search_fails_on_a_missing_threshold():
    with pytest.raises(ThresholdError):
        search_code(lambda code: math.nan, 450.0)


def test_search_fails_on_a_reversed_dac():
    # a DAC wired the wrong way round raises the threshold with the code
    with pytest.raises(ThresholdError):
        search_code(lambda code: 400.0 + 25.0 * (code - 16), 450.0)


def test_flip_point_refuses_a_second_transition():
    with pytest.raises(ThresholdError):
        flip_point([0.70, 0.69, 0.68, 0.67, 0.66], [0.0, 1.2, 0.0, 1.2, 1.2], 0.6)


# header of the same corner without mismatch
def trim_bench():
    path = Path(__file__).resolve().parent.parent / "benches" / "trim.py"
    spec = importlib.util.spec_from_file_location("trim_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


SAMPLE_HEADER = """* ss sample 7
.lib /kit/models/cornerMOSlv.lib mos_ss_mismatch
.lib /kit/models/cornerMOShv.lib mos_ss_mismatch
.lib /kit/models/cornerRES.lib res_wcs_mismatch
.lib /kit/models/cornerDIO.lib dio_ss
.option seed=7
.temp 0
"""


def test_nominal_header_drops_only_the_mismatch_sections(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    header = tmp_path / "header.spice"
    header.write_text(SAMPLE_HEADER)
    plain = trim_bench().nominal_header(header, tmp_path).read_text()
    assert "mismatch" not in plain
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss\n" in plain
    assert ".lib /kit/models/cornerRES.lib res_wcs\n" in plain
    assert ".lib /kit/models/cornerDIO.lib dio_ss\n" in plain
    assert ".temp 0\n" in plain


def test_nominal_header_refuses_a_sample_without_mismatch_sections(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    header = tmp_path / "header.spice"
    header.write_text(SAMPLE_HEADER.replace("_mismatch", ""))
    with pytest.raises(RuntimeError):
        trim_bench().nominal_header(header, tmp_path)
