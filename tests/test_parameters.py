import pytest

from abeam import design, measure, modulator, parameters

WEIGHTS = [1, 2, 4, 8, 16, 32, 64]


# HOLD NODE

def hold_run(offset_down=-1.1e-3, offset_up=-1.0e-3, input_gain=0.244, input_bow=-3e-3, dac_gain=0.2455,
             tracking_gain=0.2514, memory_down=0.003, memory_up=0.0005, weights=WEIGHTS):
    """Measurements of the hold run for a hold node that follows the model's equations exactly."""
    vcm, lsb = design.VCM, design.LSB
    value = {"vcm_held": vcm, "vrefp_held": design.VREFP, "vrefn_held": design.VREFN}
    steps = parameters.directions([code for _, code in parameters.UPDATES])
    residue, previous_vin = 0.0, None
    for index, ((level, code), step) in enumerate(zip(parameters.UPDATES, steps)):
        vin = design.VREFN + level * lsb
        if index:
            before = residue + tracking_gain * (vin - previous_vin)
            value[f"before{index}"] = vcm + before
        else:
            before = 0.0
        up = step == "up"
        residue = ((offset_up if up else offset_down) + input_gain * (vin - vcm) + input_bow * (vin - vcm) ** 2
                   - dac_gain * (design.VREFN + lsb * sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) - vcm)
                   + (memory_up if up else memory_down) * before)
        value[f"residue{index}"] = vcm + residue
        value[f"vin{index}"] = vin
        previous_vin = vin
    value.update({"drift_start": vcm, "drift_end": vcm - 5e-6, "before_step": vcm,
                  "after_step": vcm + tracking_gain * 0.004, "vin_before": 0.975, "vin_after": 0.979,
                  "unit_current": -1.5e-7})
    return value


def test_hold_fit_recovers_every_gain_and_offset():
    found = parameters.hold_fit(hold_run(), WEIGHTS)
    assert found["input_gain"] == pytest.approx(0.244, abs=1e-9)
    assert found["input_bow"] == pytest.approx(-3e-3, abs=1e-8)
    assert found["dac_gain"] == pytest.approx(0.2455, abs=1e-9)
    assert found["hold_gain"] == pytest.approx(0.2514, abs=1e-9)
    assert found["offset_down"] == pytest.approx(-1.1e-3, abs=1e-9)
    assert found["offset_up"] == pytest.approx(-1.0e-3, abs=1e-9)
    assert found["memory_down"] == pytest.approx(0.003, abs=1e-9)
    assert found["memory_up"] == pytest.approx(0.0005, abs=1e-9)
    assert found["leakage"] < 0


def test_hold_fit_weighs_the_carried_bits():
    heavy = [1, 2, 4, 8, 16, 31.9, 64.1]
    found = parameters.hold_fit(hold_run(weights=heavy), WEIGHTS)
    assert found["weights"] == pytest.approx(heavy, abs=1e-6)
    assert found["input_gain"] == pytest.approx(0.244, abs=1e-9)


def test_hold_fit_keeps_the_gains_apart():
    found = parameters.hold_fit(hold_run(input_gain=0.25, dac_gain=0.24), WEIGHTS)
    assert found["input_gain"] == pytest.approx(0.25, abs=1e-9)
    assert found["dac_gain"] == pytest.approx(0.24, abs=1e-9)


def test_hold_fit_refuses_a_dac_gain_of_the_wrong_sign():
    with pytest.raises(measure.MeasureError):
        parameters.hold_fit(hold_run(dac_gain=-0.2455), WEIGHTS)


def test_hold_fit_refuses_equal_residues():
    value = hold_run()
    for index in range(len(parameters.UPDATES)):
        value[f"residue{index}"] = design.VCM
    with pytest.raises(measure.MeasureError):
        parameters.hold_fit(value, WEIGHTS)


def test_directions_follow_the_last_step():
    assert parameters.directions([72, 56, 56, 40, 56, 56, 16, 40]) == ["down", "down", "down", "down", "up", "up", "down", "up"]


def test_parabola_fit_gives_its_coefficients():
    points = [(x, 1.0 - 2.0 * x + 0.5 * x * x) for x in (-2.0, -0.5, 0.0, 1.0, 3.0)]
    assert parameters.parabola_fit(points) == pytest.approx((1.0, -2.0, 0.5))
    assert parameters.parabola_fit([(-1.0, 1.0), (0.0, 0.0), (1.0, -1.0)]) == pytest.approx((0.0, -1.0, 0.0), abs=1e-12)


def test_parabola_fit_needs_three_inputs():
    with pytest.raises(measure.MeasureError):
        parameters.parabola_fit([(1.0, 2.0), (1.0, 3.0), (2.0, 1.0)])


def test_hold_body_clocks_every_update():
    body = parameters.hold_body()
    assert f"50n {len(parameters.UPDATES)})" in body
    assert body.count("meas tran residue") == len(parameters.UPDATES)


# QUANTIZER

def bisection(threshold, upper, gross=None):
    """(input, code) pairs that the deck's bisection gives for a quantizer with one threshold."""
    low, high = parameters.ideal_threshold(upper) - parameters.SPAN, parameters.ideal_threshold(upper) + parameters.SPAN
    pairs = []
    for _ in range(parameters.PASSES):
        middle = (low + high) / 2
        code = (gross if gross is not None else upper) if middle >= threshold else upper - 1
        pairs.append((middle, code))
        if code >= upper:
            high = middle
        else:
            low = middle
    return pairs


def test_bisection_finds_each_threshold_within_its_resolution():
    truth = {1: -7.41, 8: -0.41, 9: 0.65, 15: 6.62}
    found = parameters.bisected({upper: bisection(threshold, upper) for upper, threshold in truth.items()})
    for upper, threshold in truth.items():
        assert found[upper] == pytest.approx(threshold, abs=parameters.SPAN / 2 ** parameters.PASSES)
    assert parameters.SPAN / 2 ** parameters.PASSES <= 0.02


def test_bisection_takes_a_gross_code_above_the_threshold_as_above():
    found = parameters.bisected({8: bisection(-0.41, 8, gross=15)})
    assert found[8] == pytest.approx(-0.41, abs=0.02)


def test_bisection_refuses_a_threshold_outside_its_interval():
    with pytest.raises(measure.MeasureError):
        parameters.bisected({9: bisection(1.2, 9)})


def test_bisection_refuses_inputs_that_are_not_its_own():
    pairs = bisection(-0.41, 8)
    pairs[2] = (pairs[2][0] + 0.1, pairs[2][1])
    with pytest.raises(measure.MeasureError):
        parameters.bisected({8: pairs})
    with pytest.raises(measure.MeasureError):
        parameters.bisected({8: pairs[:-1]})


def test_spread_thresholds_joins_the_measured_ones():
    spread = parameters.spread_thresholds({1: -7.5, 8: -0.4, 9: 0.6, 15: 6.6})
    assert spread[1] == -7.5 and spread[8] == -0.4 and spread[9] == 0.6 and spread[15] == 6.6
    assert spread[4] == pytest.approx(-7.5 + 7.1 * 3 / 7)
    assert spread[12] == pytest.approx(0.6 + 6.0 / 2)


def test_spread_thresholds_needs_both_ends():
    with pytest.raises(measure.MeasureError):
        parameters.spread_thresholds({8: -0.4, 9: 0.6, 15: 6.6})


def test_quantizer_body_bisects_every_threshold():
    body = parameters.quantizer_body(1.2)
    assert body.count("reset\nrun") == parameters.PASSES
    for upper in parameters.THRESHOLDS:
        assert body.count(f"alterparam level{upper} =") == parameters.PASSES
        assert body.count(f"if code ge {upper}\n") == parameters.PASSES
    assert "gt 0.6)" in body


# ALL PARAMETERS

def test_collect_takes_the_trim_search_that_the_bench_ran(monkeypatch, tmp_path):
    def no_search(*arguments):
        raise AssertionError("the trim search ran twice")

    monkeypatch.setattr(modulator, "trim_search", no_search)
    monkeypatch.setattr(parameters, "dac_weights", lambda netlist: WEIGHTS)
    monkeypatch.setattr(parameters, "hold_node", lambda folder, settings, weights: parameters.hold_fit(hold_run(), weights))
    monkeypatch.setattr(parameters, "preamplifier", lambda folder, settings, code: {
        "gain_ac": 4.0, "group_delay": 3.5e-9, "bandwidth": 1e8, "first_pole": 2e-9, "second_pole": 1.5e-9,
        "preamp_noise": 1e-4, "resistor_noise_share": 0.5})
    found = parameters.bisected({upper: bisection(upper - 8.45, upper) for upper in parameters.THRESHOLDS})
    monkeypatch.setattr(parameters, "quantizer", lambda folder, settings: {
        "alpha": 1.0, "latch_offset": 0.0, "measured": found, "thresholds": parameters.spread_thresholds(found)})
    trim = (2, 0.99, {code: (0.25, 4.0 + 0.1 * code) for code in design.TRIM_CODES},
            {code: {"offset": 1e-3 * code} for code in design.TRIM_CODES})
    values, notes = parameters.collect(tmp_path, {"SIGNOFF_NETLIST": "none", "SIGNOFF_TEMP": "27"}, trim=trim)
    assert values["preamp_gain"] == pytest.approx(4.2)
    assert values["preamp_offset"] == pytest.approx(2e-3)
    assert notes["trim_code"] == 2
    assert notes["dac_gain"] == pytest.approx(0.2455)
    assert notes["threshold8"] == found[8]
