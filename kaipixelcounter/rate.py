"""Count rate of the model under Poisson arrivals, against a paralysable counter of the same dead time."""

import math
from pathlib import Path

import numpy as np

from .model import ModelError, crossings

# sensor pulses of 1656 e- in 5 ns, as in the pulse deck
PULSE_WIDTH = 5e-9
PULSE_EDGE = 0.5e-9
PULSE_CURRENT = 1656 * 1.602177e-19 / (PULSE_WIDTH - PULSE_EDGE)


def paralysable(rate, dead_time):
    """Expected count rate of a paralysable counter, Nin*exp(-Nin*tau)."""
    return rate * math.exp(-rate * dead_time)


def arrivals(rate, start, stop, generator):
    """Poisson arrival times in [start, stop)."""
    if rate <= 0 or stop <= start:
        raise ModelError("a Poisson segment needs a positive rate and a positive length")
    times = []
    moment = start + generator.exponential(1 / rate)
    while moment < stop:
        times.append(moment)
        moment += generator.exponential(1 / rate)
    return np.array(times)


def sensor_source(path, times, current=PULSE_CURRENT):
    """The sensor current as a PWL source with one trapezoid a pulse; pulses must not overlap."""
    times = np.sort(np.asarray(times, dtype=float))
    if times.size and np.any(np.diff(times) <= PULSE_WIDTH + PULSE_EDGE):
        # two arrivals closer than one pulse become one pulse of twice the current
        merged = []
        for moment in times:
            if merged and moment - merged[-1][0] <= PULSE_WIDTH + PULSE_EDGE:
                merged[-1][1] += 1
            else:
                merged.append([moment, 1])
    else:
        merged = [[moment, 1] for moment in times]
    lines = ["* sensor pulses, written by kaipixelcounter.rate", "isensor in 0 pwl(0 0"]
    for moment, count in merged:
        top = count * current
        lines.append(f"+ {moment:.10e} 0 {moment + PULSE_EDGE:.10e} {top:.6e} "
                     f"{moment + PULSE_WIDTH - PULSE_EDGE:.10e} {top:.6e} {moment + PULSE_WIDTH:.10e} 0")
    lines.append("+ )")
    Path(path).write_text("\n".join(lines) + "\n")


def dead_time(time, hit, level, start, stop):
    """HIT's time above the level for the one pulse between start and stop."""
    rises = [moment for moment in crossings(time, hit, level) if start <= moment <= stop]
    falls = [moment for moment in crossings(time, hit, level, False) if start <= moment <= stop]
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise ModelError(f"the single pulse gave {len(rises)} rises and {len(falls)} falls of HIT")
    return falls[0] - rises[0]


def segment_rates(time, hit, level, segments):
    """Counted rate of each (start, stop, arrivals) segment: HIT rises in it over its length."""
    rises = crossings(time, hit, level)
    rates = []
    for start, stop, _ in segments:
        count = np.count_nonzero((rises >= start) & (rises < stop))
        rates.append(count / (stop - start))
    return rates


def errors(segments, counted, dead):
    """Counted rate against Nin*exp(-Nin*tau) of each segment, Nin the segment's own arrival rate."""
    result = []
    for (start, stop, number), rate in zip(segments, counted):
        incoming = number / (stop - start)
        expected = paralysable(incoming, dead)
        result.append((incoming, rate, expected, 100 * abs(rate - expected) / expected))
    if not result:
        raise ModelError("no segment was run")
    return result
