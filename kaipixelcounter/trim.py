"""Trim codes from untrimmed thresholds, for the production tester."""

import argparse
import math
import re
import sys
from pathlib import Path

MIDDLE = 16
CODES = 32
TARGET_E = 450.0
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)$")


class TrimError(ValueError):
    """The input cannot be read as untrimmed thresholds."""


def trim_code(untrimmed, step, target=TARGET_E):
    """Code whose threshold lies nearest the target, and whether it had to be clamped to 0..31.

    Code 16 is the untrimmed middle, and each code above it lowers the threshold by step (e-).
    """
    for name, value in (("threshold", untrimmed), ("trim step", step), ("target", target)):
        if not math.isfinite(value):
            raise TrimError(f"the {name} is not a finite number")
    if step <= 0:
        raise TrimError(f"the trim step must be positive, got {step:g} e-")

    # ties go to the lower code, as in the trim bench's search
    code = math.ceil(MIDDLE + (untrimmed - target) / step - 0.5)
    clamped = min(max(code, 0), CODES - 1)
    return clamped, clamped != code


def trimmed_threshold(untrimmed, step, code):
    return untrimmed - (code - MIDDLE) * step


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TrimError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"{where}: '{text}' is not a finite number")
    return value


def _bench_records(path, lines):
    # The bench prints one block of figures a sample, so a name seen twice starts the next pixel.
    records = []
    for number, line in lines:
        match = FIGURE.match(line)
        if not match:
            raise TrimError(f"{path}:{number}: '{line}' is not a 'name = number' line of the trim bench")
        name, value = match.group(1), _number(match.group(2), f"{path}:{number}")
        if not records or name in records[-1][1]:
            records.append((number, {}))
        records[-1][1][name] = value

    pixels = []
    for start, record in records:
        missing = [name for name in ("untrimmed_e", "lsb_e") if name not in record]
        if missing:
            raise TrimError(f"{path}: the sample from line {start} has no {' and no '.join(missing)}")
        pixels.append((record["untrimmed_e"], record["lsb_e"]))
    return pixels


def read_pixels(path):
    """(untrimmed threshold, measured trim step or None) for each pixel of a file.

    The file is either a list, one untrimmed threshold in e- a line, or the trim bench's output,
    whose untrimmed_e and lsb_e give each sample's threshold and step. Blank lines and text after
    # are skipped.
    """
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"cannot read {path}: {error}") from None
    lines = [(number, line.split("#")[0].strip()) for number, line in enumerate(text.splitlines(), start=1)]
    lines = [(number, line) for number, line in lines if line]
    if not lines:
        raise TrimError(f"{path} holds no pixel")

    if "=" in lines[0][1]:
        return _bench_records(path, lines)
    return [(_number(line, f"{path}:{number}"), None) for number, line in lines]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m kaipixelcounter.trim",
        description="5-bit trim codes from untrimmed thresholds. Code 16 is the untrimmed middle, "
                    "and a higher code lowers the threshold.")
    parser.add_argument("files", nargs="+", help="one untrimmed threshold in e- a line, or the trim bench's output")
    parser.add_argument("--step", type=float,
                        help="trim step in e- a code, for every pixel (default: the step that the bench measured)")
    parser.add_argument("--target", type=float, default=TARGET_E, help="threshold to trim to in e- (default 450)")
    args = parser.parse_args(argv)

    rows = []
    try:
        if not (math.isfinite(args.target) and args.target > 0):
            raise TrimError(f"the target must be a positive number of e-, got {args.target:g}")
        for path in args.files:
            for untrimmed, measured in read_pixels(path):
                step = args.step if args.step is not None else measured
                if step is None:
                    raise TrimError(f"{path} is a list without a trim step: give it with --step")
                code, clamped = trim_code(untrimmed, step, args.target)
                rows.append((untrimmed, step, code, clamped))
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"{'pixel':>5}  {'untrimmed_e':>11}  {'step_e':>6}  {'code':>4}  {'bits':>5}  {'trimmed_e':>9}")
    for pixel, (untrimmed, step, code, clamped) in enumerate(rows):
        flag = "  clamped, out of range" if clamped else ""
        print(f"{pixel:>5}  {untrimmed:>11.2f}  {step:>6.2f}  {code:>4}  {code:05b}  "
              f"{trimmed_threshold(untrimmed, step, code):>9.2f}{flag}")
    print(f"pixels = {len(rows)}")
    print(f"clamped = {sum(row[3] for row in rows)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
