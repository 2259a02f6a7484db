import math

import numpy as np
import pytest

from kaipixelcounter import model

# a closed loop like the extracted core's at tt
KNOWN = {"g_return": 23e-9, "slow_gain": 1.0, "tau_slow": 19e-6, "cf": 1.9e-15, "tau_r": 15e-9,
         "tau_tail": 85e-9, "kick": 0.15}


def response(parameters=KNOWN):
    freq = np.logspace(2, math.log10(3e8), 130)
    return freq, 1 / model.closed_loop_admittance(freq, parameters)


# closed loop
def test_closed_loop_fit_recovers_every_parameter():
    fit = model.fit_closed_loop(*response())
    for name, value in KNOWN.items():
        assert fit[name] == pytest.approx(value, rel=0.01), name


def test_closed_loop_fit_follows_a_doubled_cf():
    fit = model.fit_closed_loop(*response(dict(KNOWN, cf=3.8e-15, tau_r=30e-9)))
    assert fit["cf"] == pytest.approx(3.8e-15, rel=0.01)
    assert fit["tau_r"] == pytest.approx(30e-9, rel=0.01)


def test_closed_loop_fit_refuses_an_inverted_response():
    freq, value = response()
    with pytest.raises(model.ModelError):
        model.fit_closed_loop(freq, -value)


def test_closed_loop_fit_refuses_a_response_the_model_cannot_follow():
    freq, value = response()
    with pytest.raises(model.ModelError):
        model.fit_closed_loop(freq, value * (1 + 0.5 * np.sin(np.log(freq) * 3)))


def test_closed_loop_fit_refuses_nan():
    freq, value = response()
    value[40] = np.nan
    with pytest.raises(model.ModelError):
        model.fit_closed_loop(freq, value)


# injection
def test_injection_capacitance_at_one_megahertz():
    freq = np.logspace(5, 7, 21)
    current = 2j * math.pi * freq * 2.02e-15 + 1e-12
    assert model.injection_capacitance(freq, current) == pytest.approx(2.02e-15, rel=1e-3)
    assert model.injection_capacitance(freq, -current) == pytest.approx(2.02e-15, rel=1e-3)


def test_injection_capacitance_outside_the_sweep_fails():
    freq = np.logspace(6.5, 7, 5)
    with pytest.raises(model.ModelError):
        model.injection_capacitance(freq, 1j * freq)


# reset return
def test_return_current_takes_out_the_mirror_drift():
    # 1.5 nA returned, the mirror has added 2% and tanh is saturated
    drift = 1 + 1.0 * (1 - math.exp(-0.373e-6 / 19e-6))
    plus, minus = 1.5e-9 * drift, -1.5e-9 * drift
    value = model.return_current(plus, minus, 0.25, 23e-9, 1.0, 19e-6, 0.373e-6)
    assert value == pytest.approx(1.5e-9, rel=2e-3)


def test_return_current_of_the_wrong_sign_fails():
    with pytest.raises(model.ModelError):
        model.return_current(-1.5e-9, 1.5e-9, 0.25, 23e-9, 1.0, 19e-6, 0.373e-6)


def test_window_mean_needs_samples():
    with pytest.raises(model.ModelError):
        model.window_mean([0, 1e-6], [0, 1], 2e-6, 3e-6)


# discriminator trips
def ramp_record(rise=0.6370, fall=0.6245, chatter=False):
    time = np.linspace(0, 40e-6, 40001)
    up = 0.630 + (time - 2e-6) * 1e3
    down = 0.630 - (time - 17e-6) * 1e3
    out = np.where(time < 17e-6, np.clip(up, 0.606, 0.666), np.clip(down, 0.606, 0.666))
    hit = np.zeros_like(time)
    high = False
    for index, level in enumerate(out):
        if not high and level >= rise:
            high = True
        elif high and level <= fall:
            high = False
        hit[index] = 1.2 if high else 0.0
    if chatter:
        first = np.argmax(hit > 0.6)
        hit[first + 3:first + 6] = 0.0
    return time, out, hit


def test_trip_points_of_a_ramp():
    rise, fall = model.trip_points(*ramp_record(), 0.6, (2e-6, 15e-6), (17e-6, 36e-6))
    assert rise == pytest.approx(0.6370, abs=2e-6)
    assert fall == pytest.approx(0.6245, abs=2e-6)


def test_trip_points_take_the_first_rise_through_chatter():
    rise, _ = model.trip_points(*ramp_record(chatter=True), 0.6, (2e-6, 15e-6), (17e-6, 36e-6))
    assert rise == pytest.approx(0.6370, abs=2e-6)


def test_trip_points_without_a_rise_fail():
    time, out, hit = ramp_record()
    with pytest.raises(model.ModelError):
        model.trip_points(time, out, np.zeros_like(hit), 0.6, (2e-6, 15e-6), (17e-6, 36e-6))


@pytest.mark.parametrize("rise, fall", [(0.8e-3, -11.9e-3), (0.3e-3, -10.7e-3), (1.5e-3, -13.3e-3), (0.5e-3, 0.5e-3)])
def test_discriminator_parameters_give_back_the_trips(rise, fall):
    v_trip, v_hysteresis = model.discriminator_parameters(rise, fall)
    assert model.model_trips(v_trip, v_hysteresis) == pytest.approx((rise, fall), abs=1e-7)


def test_wider_hysteresis_gives_a_wider_model():
    _, narrow = model.discriminator_parameters(1e-3, -5e-3)
    _, wide = model.discriminator_parameters(1e-3, -15e-3)
    assert wide > narrow * 2


def test_falling_trip_above_the_rising_one_fails():
    with pytest.raises(model.ModelError):
        model.discriminator_parameters(-5e-3, 1e-3)


def test_discriminator_timing_gives_back_its_delays():
    v_trip, v_hysteresis = model.discriminator_parameters(0.8e-3, -11.9e-3)
    delays = [model.model_delay(-0.03, step, v_trip, v_hysteresis, 15e-9, 14e-9) for step in (0.03, 0.006)]
    assert delays[1] > delays[0]
    tau_p, tau_d = model.discriminator_timing(-0.03, (0.03, 0.006), delays, v_trip, v_hysteresis)
    assert tau_p == pytest.approx(15e-9, rel=0.02)
    assert tau_d == pytest.approx(14e-9, rel=0.02)


def test_step_below_the_trip_never_fires():
    v_trip, v_hysteresis = model.discriminator_parameters(0.8e-3, -11.9e-3)
    with pytest.raises(model.ModelError):
        model.model_delay(-0.03, -0.002, v_trip, v_hysteresis, 15e-9, 14e-9)


# card
def test_card_holds_every_parameter():
    parameters = {name: 1.0 for name in model.CARD}
    card = model.model_card(parameters)
    assert card.startswith(".model channel channel_model ")
    assert all(f" {name}=1" in card for name in model.CARD)


def test_card_with_a_parameter_missing_fails():
    parameters = {name: 1.0 for name in model.CARD if name != "cf"}
    with pytest.raises(model.ModelError):
        model.model_card(parameters)
