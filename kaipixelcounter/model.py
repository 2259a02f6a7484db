"""Parameters of the channel's Verilog-A model from block runs on the extracted core, and its .model card."""

import math

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq, least_squares

ELECTRON = 1.602177e-19
MODULE = "channel_model"

# Fit band of the closed-loop transfer. Above 30 MHz the amplifier's second pole shows, which the model
# leaves out, and below 1 kHz the slow mirror has long settled.
FIT_LOW = 1e3
FIT_HIGH = 30e6
FIT_LIMIT = 0.10

# width of the discriminator's drive in the model; the trips are solved for it
DISCRIMINATOR_WIDTH = 0.5e-3


class ModelError(ValueError):
    pass


def _finite(*arrays):
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise ModelError("input holds a value that is not a number")


# closed loop: 1/H = s*Cf*(1 + s*tauR) + g*[(1 + 2*k*tauT*s)/(1 + tauT*s) + m/(1 + s*tauS)]
def closed_loop_admittance(freq, p):
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    tail = (1 + 2 * p["kick"] * p["tau_tail"] * s) / (1 + p["tau_tail"] * s)
    slow = p["slow_gain"] / (1 + p["tau_slow"] * s)
    return s * p["cf"] * (1 + s * p["tau_r"]) + p["g_return"] * (tail + slow)


NAMES = ("g_return", "slow_gain", "tau_slow", "cf", "tau_r", "tau_tail", "kick")


def fit_closed_loop(freq, response, low=FIT_LOW, high=FIT_HIGH):
    """Model parameters from OUT over the sensor current, a complex AC response over frequency."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.shape != response.shape or freq.ndim != 1:
        raise ModelError("frequency and response differ in shape")
    _finite(freq, response.real, response.imag)
    band = (freq >= low) & (freq <= high)
    if np.count_nonzero(band) < 20 or np.any(np.diff(freq) <= 0):
        raise ModelError("the response needs rising frequencies and at least 20 points in the fit band")
    freq, target = freq[band], 1 / response[band]
    omega = 2 * math.pi * freq
    if target[0].real <= 0 or target[-1].imag <= 0:
        raise ModelError("the response has the wrong sign for a charge amplifier")

    # starting point: conductance at the low end, capacitance at the high end
    start = {"g_return": target[0].real / 2, "slow_gain": 1.0, "tau_slow": 20e-6,
             "cf": target[-1].imag / omega[-1], "tau_r": 10e-9, "tau_tail": 50e-9, "kick": 0.2}
    scale = [start[name] for name in NAMES[:6]]

    def unpack(x):
        values = {name: value * math.exp(step) for name, value, step in zip(NAMES[:6], scale, x)}
        values["kick"] = 1 / (1 + math.exp(-x[6]))
        return values

    def residual(x):
        error = (closed_loop_admittance(freq, unpack(x)) - target) / np.abs(target)
        return np.concatenate([error.real, error.imag])

    first = np.zeros(7)
    first[6] = math.log(start["kick"] / (1 - start["kick"]))
    solution = least_squares(residual, first, method="lm")
    worst = float(np.max(np.abs(residual(solution.x))))
    if not solution.success or worst > FIT_LIMIT:
        raise ModelError(f"closed-loop fit left a residual of {100 * worst:.1f}%")
    values = unpack(solution.x)
    values["fit_residual"] = worst
    return values


def injection_capacitance(freq, current, at=1e6):
    """Capacitance from VCAL to a held IN: the imaginary part of the IN current for a unit AC VCAL."""
    freq = np.asarray(freq, dtype=float)
    current = np.asarray(current, dtype=complex)
    _finite(freq, current.real, current.imag)
    if freq.size < 2 or not freq[0] <= at <= freq[-1]:
        raise ModelError(f"the sweep does not reach {at:g} Hz")
    susceptance = np.interp(at, freq, np.abs(current.imag))
    return susceptance / (2 * math.pi * at)


def window_mean(time, value, start, stop):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    _finite(time, value)
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise ModelError(f"no samples between {start:g} and {stop:g} s")
    return float(np.mean(value[keep]))


def return_current(plus, minus, step, g_return, slow_gain, tau_slow, hold):
    """IKRUM/2 of the model from the held-IN currents at the end of a +step and a -step of OUT.

    The slow mirror has moved for hold seconds when the current is read, and tanh has not quite saturated,
    so both are taken out with the fitted small-signal figures.
    """
    if not plus > 0 > minus:
        raise ModelError(f"the return runs the wrong way: {plus:.3g} A at +{step} V, {minus:.3g} A at -{step} V")
    measured = (plus - minus) / 2
    drift = 1 + slow_gain * (1 - math.exp(-hold / tau_slow))
    current = measured / drift
    for _ in range(20):
        current = measured / (drift * math.tanh(step * g_return / current))
    return current


def crossings(time, signal, level, rising=True):
    """Times at which a signal crosses a level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    _finite(time, signal)
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def trip_points(time, out, hit, level, rise_window, fall_window):
    """OUT where HIT first rises on the slow upward ramp and last falls on the slow downward ramp."""
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    rises = [moment for moment in crossings(time, hit, level) if rise_window[0] <= moment <= rise_window[1]]
    falls = [moment for moment in crossings(time, hit, level, False) if fall_window[0] <= moment <= fall_window[1]]
    if not rises:
        raise ModelError("HIT never rises on the upward ramp")
    if not falls:
        raise ModelError("HIT never falls on the downward ramp")
    rise, fall = float(np.interp(rises[0], time, out)), float(np.interp(falls[-1], time, out))
    if fall > rise:
        raise ModelError(f"HIT falls at {fall:.4f} V, above its rise at {rise:.4f} V")
    return rise, fall


def first_rise_after(time, hit, level, start):
    later = [moment for moment in crossings(time, hit, level) if moment > start]
    if not later:
        raise ModelError(f"HIT never rises after {start:g} s")
    return later[0] - start


def _model_trips(hysteresis, width):
    """Rising and falling trip of the model's state equation, less its v_trip (saddle-node points)."""
    if hysteresis <= 2 * width:
        return -hysteresis / 2, -hysteresis / 2
    root = math.sqrt(1 - 2 * width / hysteresis)
    trips = []
    for state in ((1 - root) / 2, (1 + root) / 2):
        trips.append(width * math.atanh(2 * state - 1) - hysteresis * state)
    return trips[0], trips[1]


def discriminator_parameters(rise, fall, width=DISCRIMINATOR_WIDTH):
    """v_trip and v_hysteresis of the model from the measured trips, each less VTH."""
    measured = rise - fall
    if measured < 0:
        raise ModelError("the falling trip lies above the rising one")

    def width_of(hysteresis):
        low, high = _model_trips(hysteresis, width)
        return low - high

    # A hysteresis narrower than the bistable limit of the model is taken as none.
    if measured <= width_of(2.0001 * width):
        hysteresis = 0.0
    else:
        hysteresis = brentq(lambda value: width_of(value) - measured, 2.0001 * width, measured + 10 * width + 1e-3)
    offset, _ = _model_trips(hysteresis, width)
    return rise - offset, hysteresis


def model_trips(v_trip, v_hysteresis, width=DISCRIMINATOR_WIDTH):
    rise, fall = _model_trips(v_hysteresis, width)
    return v_trip + rise, v_trip + fall


def model_delay(start, stop, v_trip, v_hysteresis, tau_p, tau_d, width=DISCRIMINATOR_WIDTH):
    """Time from a step of OUT - VTH from start to stop until the model's HIT is half up."""
    def state(level):
        # lower fixed point of the state equation with the preamplifier settled at level
        return brentq(lambda h: 0.5 * (1 + math.tanh((level - v_trip + v_hysteresis * h) / width)) - h, 0, 0.5)

    def slope(_, y):
        pre, h = y
        drive = (pre - v_trip + v_hysteresis * h) / width
        return [(stop - pre) / tau_p, (0.5 * (1 + math.tanh(drive)) - h) / tau_d]

    def half(_, y):
        return y[1] - 0.5
    half.terminal, half.direction = True, 1

    horizon = 50 * (tau_p + tau_d)
    solution = solve_ivp(slope, (0, horizon), [start, state(start)], method="Radau", events=half,
                         rtol=1e-8, atol=[1e-9, 1e-9], max_step=min(tau_p, tau_d) / 5)
    if not solution.t_events[0].size:
        raise ModelError(f"the model never fires for a step to {1e3 * stop:.2f} mV")
    return float(solution.t_events[0][0])


def discriminator_timing(start, steps, delays, v_trip, v_hysteresis, width=DISCRIMINATOR_WIDTH):
    """tau_p and tau_d of the model from the delays of two steps of OUT - VTH from start, one far, one near."""
    if len(steps) != 2 or len(delays) != 2 or not all(delay > 0 for delay in delays):
        raise ModelError("need two steps with a positive delay each")

    def residual(x):
        tau_p, tau_d = math.exp(x[0]), math.exp(x[1])
        return [math.log(model_delay(start, step, v_trip, v_hysteresis, tau_p, tau_d, width) / delay)
                for step, delay in zip(steps, delays)]

    first = math.log(min(delays) / 2)
    solution = least_squares(residual, [first, first], bounds=([math.log(1e-12)] * 2, [math.log(1e-5)] * 2))
    if max(abs(value) for value in residual(solution.x)) > 0.02:
        raise ModelError(f"no tau_p and tau_d give delays of {delays[0] * 1e9:.1f} and {delays[1] * 1e9:.1f} ns")
    return math.exp(solution.x[0]), math.exp(solution.x[1])


CARD = ("cf", "tau_r", "i_return", "v_slope", "slow_gain", "tau_slow", "tau_tail", "kick", "v_offset", "cinj",
        "v_trip", "v_hysteresis", "v_width", "tau_p", "tau_d", "v_high")


def model_card(parameters, name="channel"):
    """The .model line of one corner, every parameter of the module given."""
    missing = [key for key in CARD if key not in parameters]
    if missing:
        raise ModelError(f"no value for {', '.join(missing)}")
    values = " ".join(f"{key}={parameters[key]:.6g}" for key in CARD)
    return f".model {name} {MODULE} {values}\n"
