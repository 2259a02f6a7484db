"""Counts and checks of the whole-channel benches, from the files their decks write."""

import argparse
import os
import re
import sys

import numpy as np

from . import lfsr
from .readout import ReadoutError, read_wrdata, sample_bits, bits_to_words

# pin voltages at t = 0 against their settled values; more than this means the operating point failed
OP_LIMIT_MV = 1.0

# VTH in the frame against the calibrated value
VTH_LIMIT_MV = 1.0

# ngspice notes of an operating point found by stepping or by a transient, not by Newton steps alone
STEPPING_NOTES = ("gmin stepping", "source stepping", "Transient op")


def window(columns, start, stop=None):
    """The columns between two times."""
    time = columns["time"]
    keep = time >= start
    if stop is not None:
        keep &= time <= stop
    if np.count_nonzero(keep) < 2:
        raise ReadoutError(f"no samples between {start:g} s and {stop} s")
    return {name: values[keep] for name, values in columns.items()}


def column(columns, name):
    if name not in columns:
        raise ReadoutError(f"no column {name}; there are {sorted(columns)}")
    return columns[name]


def bits_in(columns, signal, expected):
    """Bits of a signal at the rising CLK edges of a window, exactly as many as expected."""
    bits = sample_bits(columns["time"], column(columns, "v(clk)"), column(columns, signal))
    if len(bits) != expected:
        raise ReadoutError(f"{len(bits)} clock edges where {expected} were sent")
    return bits


def decode(bits):
    (word,) = bits_to_words(bits)
    try:
        return lfsr.state_to_count(word)
    except ValueError as error:
        raise ReadoutError(str(error)) from error


def channel_count(columns, read_after):
    """Count read back by the 15 clocks after read_after."""
    return decode(bits_in(window(columns, read_after), "v(sout)", lfsr.WIDTH))


def quiet_result(columns, preload, pattern, read_after, pattern_clocks):
    """Counts added since the preload, and SOUT bits that missed the shifted pattern.

    SOUT shows what SIN held 15 clocks earlier, and zeros for the first 15 clocks
    after reset, so a SOUT stuck at either level shows up as pattern errors.
    """
    preload_count = decode(bits_in(window(columns, *preload), "v(sin)", lfsr.WIDTH))

    shifted = window(columns, *pattern)
    sin = bits_in(shifted, "v(sin)", pattern_clocks)
    sout = bits_in(shifted, "v(sout)", pattern_clocks)
    if len(set(sin)) < 2:
        raise ReadoutError("the shifted SIN pattern never changes, so it proves nothing")
    expected = [0] * lfsr.WIDTH + sin[:-lfsr.WIDTH]
    errors = sum(seen != wanted for seen, wanted in zip(sout, expected))

    readback = channel_count(columns, read_after)
    return (readback - preload_count) % lfsr.PERIOD, errors, preload_count


def op_deltas(log_text):
    """The deck's operating-point figures, each of which must be present."""
    return {name: logged(log_text, name) for name in ("op_ibias_mv", "op_ikrum_mv")}


def logged(log_text, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log_text, re.MULTILINE)
    if not found:
        raise ReadoutError(f"the deck printed no {name}")
    try:
        return float(found[-1])
    except ValueError as error:
        raise ReadoutError(f"{name} is not a number: {found[-1]}") from error


def run_cost(log_text):
    """CPU minutes and time points of the whole deck, from ngspice's rusage lines."""
    seconds = re.findall(r"^Total analysis time \(seconds\) = (\S+)", log_text, re.MULTILINE)
    points = re.findall(r"^Transient timepoints = (\d+)", log_text, re.MULTILINE)
    if not seconds or not points:
        raise ReadoutError("the deck printed no rusage time and tranpoints")
    return float(seconds[-1]) / 60, int(points[-1])


def check_threshold(log_text, limit_mv=VTH_LIMIT_MV):
    error = logged(log_text, "vth_error_mv")
    if not abs(error) <= limit_mv:
        raise ReadoutError(f"vth_error_mv = {error}: VTH in the frame is not the calibrated one")


def check_newton(log_text):
    for line in log_text.splitlines():
        if any(note in line for note in STEPPING_NOTES):
            raise ReadoutError(f"the operating point was not found by Newton steps alone: {line.strip()}")


def check_operating_point(log_text, limit_mv=OP_LIMIT_MV):
    for name, delta in op_deltas(log_text).items():
        if not delta <= limit_mv:
            raise ReadoutError(f"{name} = {delta} mV: the transient did not start from its operating point")


def span(text):
    start, stop = (float(part) for part in text.split(":"))
    if not stop > start:
        raise argparse.ArgumentTypeError(f"empty window {text}")
    return start, stop


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count read back by a whole-channel bench")
    parser.add_argument("bench", choices=["channel", "quiet"])
    parser.add_argument("--read-after", type=float, required=True, help="start of the read-back clocks, s")
    parser.add_argument("--preload", type=span, help="window of the preload clocks, s:s")
    parser.add_argument("--pattern", type=span, help="window of the shifted pattern, s:s")
    parser.add_argument("--pattern-clocks", type=int, default=250)
    parser.add_argument("--hits", type=int, default=0, help="real hits sent while the counting counter counts")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)

    try:
        with open(os.path.join(args.folder, "run.log")) as log:
            log_text = log.read()
        check_newton(log_text)
        check_operating_point(log_text)
        cpu_min, points = run_cost(log_text)
        print(f"cpu_min = {cpu_min:.1f}")
        print(f"time_points = {points}")
        columns = read_wrdata(os.path.join(args.folder, "readout.txt"))
        if args.bench == "channel":
            print(f"count = {channel_count(columns, args.read_after)}")
        else:
            if args.preload is None or args.pattern is None:
                parser.error("quiet needs --preload and --pattern")
            check_threshold(log_text)
            added, errors, preload_count = quiet_result(
                columns, args.preload, args.pattern, args.read_after, args.pattern_clocks)
            print(f"preload_count = {preload_count}")
            print(f"pattern_errors = {errors}")
            print(f"added = {added}")
            if errors:
                raise ReadoutError(f"{errors} SOUT bits missed the shifted pattern, so the read-back is not trusted")
            if added < args.hits:
                raise ReadoutError(f"{added} counts where {args.hits} real hits were sent, so the hit path is not proven")
            print(f"count = {added - args.hits}")
    except (OSError, ReadoutError) as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
