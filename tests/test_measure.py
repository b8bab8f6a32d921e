import math

import pytest

from abeam import design, measure

LSB = design.LSB


def vin_of(code):
    return design.VREFN + code * LSB


# SAMPLING

def test_sample_interpolates_between_points():
    assert measure.sample([0.0, 1.0, 2.0], [0.0, 2.0, 6.0], [0.5, 1.5, 2.0]) == pytest.approx([1.0, 4.0, 6.0])


def test_sample_refuses_an_instant_outside_the_run():
    with pytest.raises(measure.MeasureError):
        measure.sample([0.0, 1.0], [0.0, 1.0], [1.5])


def test_sample_refuses_garbled_waveforms():
    with pytest.raises(measure.MeasureError):
        measure.sample([0.0, 1.0, 0.5], [0.0, 1.0, 2.0], [0.2])
    with pytest.raises(measure.MeasureError):
        measure.sample([0.0, 1.0], [0.0, math.nan], [0.2])
    with pytest.raises(measure.MeasureError):
        measure.sample([0.0, 1.0], [0.0], [0.2])


# DECODING

def test_decode_reads_msb_first():
    assert measure.decode([1.2, 0.0, 0.0, 0.0, 0.0, 0.0, 1.2], 1.2) == 65
    assert measure.decode([0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.2], 1.2) == 1


def test_decode_refuses_a_level_between_rails():
    with pytest.raises(measure.MeasureError):
        measure.decode([0.6, 0.0], 1.2)


# CODE ERROR

def test_code_error_of_an_ideal_code_is_zero_and_keeps_its_sign():
    errors = measure.code_errors([40, 41], [vin_of(40), vin_of(40.5)])
    assert errors == pytest.approx([0.0, 0.5])
    assert measure.code_errors([41], [vin_of(42)]) == pytest.approx([-1.0])


def test_code_error_refuses_unequal_lengths():
    with pytest.raises(measure.MeasureError):
        measure.code_errors([1, 2], [0.1])


# LOCK

def test_lock_is_the_first_clock_after_which_the_code_stays():
    codes = [64, 96, 80, 88, 84, 86, 85, 85, 86, 85]
    assert measure.lock_clock(codes, 85.2) == 6


def test_lock_restarts_after_an_excursion():
    codes = [85, 85, 90, 85, 85]
    assert measure.lock_clock(codes, 85) == 4


def test_lock_is_none_when_the_last_code_is_off():
    assert measure.lock_clock([85, 85, 85, 90], 85) is None


def test_segment_lock_refuses_a_code_settled_on_the_wrong_level():
    # A code stuck at its reset value of 64 must not pass at 1.05 V, where the ideal code is 121.6.
    stuck = [64] * 20
    assert measure.segment_lock(stuck, 1.05, 0.0) is None
    wrong = [64, 96, 112, 110] + [110] * 16
    assert measure.segment_lock(wrong, 1.05, 0.0) is None


def test_segment_lock_accepts_the_right_level_with_the_offset():
    codes = [64, 96, 112, 120, 124, 122, 123, 123] + [123] * 12
    assert measure.segment_lock(codes, 1.05, 1.2) == 6


def test_shared_offset_is_the_mean_of_the_settled_errors():
    segments = [([int(round(design.ideal_code(vin))) + 2] * 10, vin) for vin in (vin_of(40), vin_of(100))]
    assert measure.shared_offset(segments) == pytest.approx(2.0)


def test_settled_code_takes_the_last_clocks_asked_for():
    codes = [64, 96, 80, 72, 68, 66, 65, 64, 64, 64, 64, 65, 65]
    assert measure.settled_code(codes, 4) == pytest.approx(64.5)
    assert measure.settled_code(codes) == pytest.approx(64.625)
    segments = [(codes, vin_of(64))]
    assert measure.shared_offset(segments, 4) == pytest.approx(0.5)
    assert measure.segment_lock(codes, vin_of(64), 0.5, clocks=4) == 7
    with pytest.raises(measure.MeasureError):
        measure.settled_code([1, 2, 3], 4)


def test_settled_code_needs_eight_clocks():
    with pytest.raises(measure.MeasureError):
        measure.settled_code([1, 2, 3])


# RAMP ERROR

def test_ramp_error_removes_the_mean_and_picks_the_worst_in_either_order():
    worst, offset = measure.ramp_error([1.0, 1.5, 0.2, 1.3])
    assert offset == pytest.approx(1.0)
    assert worst == pytest.approx(0.8)
    worst_reversed, _ = measure.ramp_error([1.3, 0.2, 1.5, 1.0])
    assert worst_reversed == pytest.approx(0.8)


def test_ramp_error_catches_a_doubled_error():
    worst, _ = measure.ramp_error([0.0, 1.0, -1.0])
    doubled, _ = measure.ramp_error([0.0, 2.0, -2.0])
    assert doubled == pytest.approx(2 * worst)


def test_ramp_error_needs_clocks():
    with pytest.raises(measure.MeasureError):
        measure.ramp_error([])


# TRIM

def test_trim_takes_the_code_nearest_unity_inside_the_gain_range():
    gains = {0: (0.25, 3.7), 1: (0.25, 3.95), 2: (0.25, 4.2), 3: (0.25, 4.45)}
    assert measure.choose_trim(gains)[0] == 1
    reversed_gains = dict(reversed(list(gains.items())))
    assert measure.choose_trim(reversed_gains)[0] == 1


def test_trim_skips_a_code_whose_gain_is_outside_the_range():
    # Code 3 gives G_total nearest 1 but a G_A of 4.5, outside 3.6 to 4.4.
    gains = {0: (0.222, 3.9), 1: (0.222, 4.1), 2: (0.222, 4.3), 3: (0.222, 4.5)}
    assert measure.choose_trim(gains)[0] == 2


def test_trim_divides_by_alpha():
    gains = {0: (0.25, 3.8), 1: (0.25, 4.0)}
    assert measure.choose_trim(gains, alpha=1.0)[0] == 1
    assert measure.choose_trim(gains, alpha=0.95)[0] == 0


def test_trim_fails_without_a_usable_code():
    with pytest.raises(measure.MeasureError):
        measure.choose_trim({0: (0.25, 3.0), 1: (0.25, 5.0)})
    with pytest.raises(measure.MeasureError):
        measure.choose_trim({0: (math.nan, 4.0)})
    with pytest.raises(measure.MeasureError):
        measure.choose_trim({})


# RIPPLE

def test_ripple_peak_to_peak_removes_the_trend():
    times = [index * 1e-8 for index in range(400)]
    drift = [2e-3 * t / 4e-6 for t in times]
    ripple = [d + (1e-3 * math.sin(2 * math.pi * 1e6 * t) if t >= 1e-6 else 0.0) for d, t in zip(drift, times)]
    assert measure.detrended_peak_to_peak(times, ripple, (0.0, 0.99e-6), (1e-6, 3.99e-6)) == pytest.approx(2e-3, rel=0.02)


def test_ripple_needs_points_in_both_windows():
    with pytest.raises(measure.MeasureError):
        measure.detrended_peak_to_peak([0.0, 1.0, 2.0], [0.0, 0.0, 0.0], (5.0, 6.0), (0.0, 2.0))


# STEP ABOUT A DRIFT

def test_step_about_a_drift_removes_the_drift_and_keeps_the_sign():
    times = [index * 1e-9 for index in range(1000)]
    drift = [0.24e-3 * t / 1e-6 for t in times]
    up = [d + (0.5e-3 if t > 500e-9 else 0.0) for d, t in zip(drift, times)]
    assert measure.detrended_step(times, up, (200e-9, 500e-9), (700e-9, 800e-9)) == pytest.approx(0.5e-3, rel=1e-6)
    down = [d - (0.5e-3 if t > 500e-9 else 0.0) for d, t in zip(drift, times)]
    assert measure.detrended_step(times, down, (200e-9, 500e-9), (700e-9, 800e-9)) == pytest.approx(-0.5e-3, rel=1e-6)


def test_step_needs_points_in_its_windows():
    with pytest.raises(measure.MeasureError):
        measure.detrended_step([0.0, 1.0], [0.0, 1.0], (5.0, 6.0), (0.0, 1.0))


# MEMORY

def test_memory_fraction_keeps_its_sign():
    assert measure.memory_fraction(-20.0, 50.0, 50.7) == pytest.approx(0.01)
    assert measure.memory_fraction(-20.0, 50.0, 49.3) == pytest.approx(-0.01)


def test_memory_fraction_refuses_equal_residues():
    with pytest.raises(measure.MeasureError):
        measure.memory_fraction(1.0, 1.0, 1.0)


# CPU TIME

def test_time_per_clock_divides_by_the_clocks():
    assert measure.per_clock(600.0, 120) == pytest.approx(5.0)
    assert measure.per_clock(120.0, 600) == pytest.approx(0.2)


def test_time_per_clock_refuses_an_empty_run():
    with pytest.raises(measure.MeasureError):
        measure.per_clock(600.0, 0)
    with pytest.raises(measure.MeasureError):
        measure.per_clock(0.0, 120)
    with pytest.raises(measure.MeasureError):
        measure.per_clock(math.nan, 120)


def test_first_low_finds_the_fall_of_search():
    assert measure.first_low([1.2, 1.19, 0.01, 0.0], 1.2) == 2
    assert measure.first_low([0.0, 1.2], 1.2) == 0


def test_first_low_refuses_a_level_between_logic_levels_and_a_level_that_never_falls():
    with pytest.raises(measure.MeasureError):
        measure.first_low([1.2, 0.6, 0.0], 1.2)
    with pytest.raises(measure.MeasureError):
        measure.first_low([1.2, 1.2], 1.2)


# MODEL AGAINST TRANSISTORS

def test_code_differences_are_model_less_transistors():
    differences, largest, mean = measure.code_differences([10, 12, 15, 20], [10, 11, 17, 20], [1, 2, 3])
    assert differences == [1, -2, 0]
    assert largest == 2
    assert mean == pytest.approx(-1 / 3)


def test_code_differences_keep_the_sign_in_both_orders():
    _, largest, mean = measure.code_differences([11, 17], [12, 15], [0, 1])
    _, swapped_largest, swapped_mean = measure.code_differences([12, 15], [11, 17], [0, 1])
    assert largest == swapped_largest == 2
    assert mean == pytest.approx(0.5) and swapped_mean == pytest.approx(-0.5)


def test_code_differences_refuse_uneven_or_missing_clocks():
    with pytest.raises(measure.MeasureError):
        measure.code_differences([1, 2], [1, 2, 3], [0])
    with pytest.raises(measure.MeasureError):
        measure.code_differences([1, 2], [1, 2], [])
    with pytest.raises(measure.MeasureError):
        measure.code_differences([1, 2], [1, 2], [2])


def test_events_after_lock_skip_the_lock_clock_and_before():
    assert measure.events_after_lock([0, 0, 1, 1, 0, 1, 0, 1], 3) == 3
    assert measure.events_after_lock([1, 1, 1, 0], 4) == 0
    assert measure.events_after_lock([1, 1, 1, 0], None) == 0


def test_events_after_lock_refuse_garbled_flags_and_locks():
    with pytest.raises(measure.MeasureError):
        measure.events_after_lock([0, 2, 1], 1)
    with pytest.raises(measure.MeasureError):
        measure.events_after_lock([0, 1, 1], 4)
    with pytest.raises(measure.MeasureError):
        measure.events_after_lock([0, 1, 1], 0)
