import math

import numpy as np
import pytest

from kaipixelcounter import model, rate

DEAD = 250e-9


def paralysable_hit(times, dead=DEAD, step=2e-9, stop=None, high=1.2):
    """HIT of an ideal paralysable counter: high from an arrival until dead after the last one."""
    stop = stop if stop is not None else times[-1] + 2 * dead
    times = np.asarray(times)
    time = np.arange(0, stop, step)
    last = np.searchsorted(times, time, side="right") - 1
    high_now = (last >= 0) & (time - times[np.maximum(last, 0)] < dead)
    return time, np.where(high_now, high, 0.0)


def test_formula():
    assert rate.paralysable(1 / DEAD, DEAD) == pytest.approx(math.exp(-1) / DEAD)
    assert rate.paralysable(1e3, DEAD) == pytest.approx(1e3, rel=1e-3)


def test_arrivals_are_poisson_at_the_asked_rate():
    times = rate.arrivals(2e6, 0, 10e-3, np.random.default_rng(1))
    assert times.size == pytest.approx(20000, rel=0.03)
    gaps = np.diff(times)
    assert np.mean(gaps) == pytest.approx(np.std(gaps), rel=0.05)


def test_arrivals_repeat_with_the_seed():
    first = rate.arrivals(1e6, 0, 1e-3, np.random.default_rng(7))
    again = rate.arrivals(1e6, 0, 1e-3, np.random.default_rng(7))
    assert np.array_equal(first, again)


def test_dead_time_of_one_pulse():
    time, hit = paralysable_hit([1e-6])
    assert rate.dead_time(time, hit, 0.6, 0.5e-6, 2e-6) == pytest.approx(DEAD, abs=2.1e-9)


def test_dead_time_refuses_two_pulses():
    time, hit = paralysable_hit([1e-6, 1.5e-6])
    with pytest.raises(model.ModelError):
        rate.dead_time(time, hit, 0.6, 0.5e-6, 2e-6)


@pytest.mark.parametrize("fraction", [0.2, 1.0])
def test_ideal_paralysable_counter_follows_the_formula(fraction):
    incoming = fraction / DEAD
    times = rate.arrivals(incoming, 1e-6, 1e-6 + 4000 / incoming, np.random.default_rng(3))
    time, hit = paralysable_hit(times)
    segment = (1e-6, 1e-6 + 4000 / incoming, times.size)
    (counted,) = rate.segment_rates(time, hit, 0.6, [segment])
    ((_, _, expected, error),) = rate.errors([segment], [counted], DEAD)
    assert error < 4
    assert counted == pytest.approx(expected, rel=0.04)


def test_a_doubled_dead_time_is_seen():
    incoming = 1 / DEAD
    times = rate.arrivals(incoming, 1e-6, 1e-6 + 4000 / incoming, np.random.default_rng(3))
    time, hit = paralysable_hit(times, dead=2 * DEAD)
    segment = (1e-6, 1e-6 + 4000 / incoming, times.size)
    counted = rate.segment_rates(time, hit, 0.6, [segment])
    assert rate.errors([segment], counted, DEAD)[0][3] > 30


def test_errors_keep_every_segment_in_either_order():
    segments = [(0, 1e-3, 1000), (1e-3, 2e-3, 4000)]
    counted = [rate.paralysable(1e6, DEAD), 0.5 * rate.paralysable(4e6, DEAD)]
    forward = [entry[3] for entry in rate.errors(segments, counted, DEAD)]
    backward = [entry[3] for entry in rate.errors(segments[::-1], counted[::-1], DEAD)]
    assert forward == pytest.approx([0, 50], abs=1e-9)
    assert max(forward) == max(backward)


def test_sensor_source_merges_pulses_that_overlap(tmp_path):
    path = tmp_path / "sensor.inc"
    rate.sensor_source(path, [1e-6, 1e-6 + 3e-9, 2e-6])
    lines = path.read_text().splitlines()
    assert len(lines) == 5
    assert f"{2 * rate.PULSE_CURRENT:.6e}" in lines[2]
