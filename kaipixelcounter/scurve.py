"""S-curve of the channel's model: VCAL stepped at one corner, hits counted, an error function fitted."""

import argparse
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares
from scipy.special import erf

from . import characterise, model, spice

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kaipixelcounter.limits.toml"
CONFIGURATION = ROOT / "signoff" / "kaipixelcounter.toml"

# VCAL pulses as in the tester's S-curve procedure (doc/datasheet.rst): 2 MHz, up for 250 ns with 1 ns
# edges; the falling edge is the hit
PERIOD = 500e-9
HIGH = 250e-9
EDGE = 1e-9
LEAD = 2e-6
HIT_WINDOW = 450e-9

# VCAL beyond 150 mV drives OUT out of its linear range on the rising edge
VCAL_MAX = 0.150
PULSES_MAX = 10000
STEPS_MAX = 1000
COLUMNS = ("vcal_v", "charge_e", "pulses", "hits")


class ScanError(ValueError):
    pass


# scan range
def parse_range(text):
    """START:STOP:STEP in volts to the list of VCAL steps, both ends included."""
    parts = text.split(":")
    if len(parts) != 3:
        raise ScanError(f"--vcal needs START:STOP:STEP, got {text!r}")
    try:
        start, stop, step = (float(part) for part in parts)
    except ValueError as error:
        raise ScanError(f"--vcal {text!r} is not three numbers") from error
    if not all(math.isfinite(value) for value in (start, stop, step)):
        raise ScanError(f"--vcal {text!r} is not three finite numbers")
    if step <= 0 or start <= 0 or stop <= start:
        raise ScanError(f"--vcal {text!r} must rise from above 0 V by a positive step")
    if stop > VCAL_MAX:
        raise ScanError(f"--vcal stops at {stop} V, above the {VCAL_MAX} V that OUT's range allows")
    count = int(round((stop - start) / step)) + 1
    if count < 5 or count > STEPS_MAX:
        raise ScanError(f"--vcal {text!r} gives {count} steps, not 5 to {STEPS_MAX}")
    return [round(start + index * step, 9) for index in range(count)]


def corners():
    with open(LIMITS, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


# scan file
def write_scan(path, corner, vcal, charge, pulses, hits):
    lines = [f"# S-curve scan of the model at {corner}, {len(vcal)} steps", ",".join(COLUMNS)]
    lines += [f"{v:.6f},{q:.2f},{n},{h}" for v, q, n, h in zip(vcal, charge, pulses, hits)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_scan(path):
    """Charge, pulses and hits of a scan file; its first line gives the number of steps, which must all be there."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ScanError(f"cannot read {path}: {error}") from error
    if len(lines) < 2 or not lines[0].startswith("#") or lines[1] != ",".join(COLUMNS):
        raise ScanError(f"{path} is not a scan file")
    try:
        steps = int(lines[0].rsplit(",", 1)[1].split()[0])
    except (IndexError, ValueError) as error:
        raise ScanError(f"{path}: the first line gives no number of steps") from error
    rows = lines[2:]
    if len(rows) != steps:
        raise ScanError(f"{path} holds {len(rows)} of its {steps} steps")
    charge, pulses, hits = [], [], []
    for number, row in enumerate(rows, start=3):
        fields = row.split(",")
        try:
            if len(fields) != len(COLUMNS):
                raise ValueError
            _, q, n, h = float(fields[0]), float(fields[1]), int(fields[2]), int(fields[3])
        except ValueError:
            raise ScanError(f"{path}, line {number}: {row!r} is not a scan step") from None
        if n <= 0 or not 0 <= h <= n or not math.isfinite(q):
            raise ScanError(f"{path}, line {number}: {h} hits of {n} pulses at {q} e-")
        charge.append(q)
        pulses.append(n)
        hits.append(h)
    return np.array(charge), np.array(pulses), np.array(hits)


# error-function fit
def occupancy(charge, threshold, noise):
    return 0.5 * (1 + erf((np.asarray(charge) - threshold) / (math.sqrt(2) * noise)))


def fit(charge, pulses, hits):
    """Threshold and noise in electrons, and the rms residual of the hit fraction."""
    order = np.argsort(charge)
    charge = np.asarray(charge, dtype=float)[order]
    fraction = np.asarray(hits, dtype=float)[order] / np.asarray(pulses, dtype=float)[order]
    if charge.size < 5 or np.any(np.diff(charge) <= 0):
        raise ScanError("the scan needs at least five distinct charges")
    if fraction[0] > 0.2 or fraction[-1] < 0.8:
        raise ScanError(f"the scan runs from {fraction[0]:.2f} to {fraction[-1]:.2f} of the pulses, "
                        "so it does not hold the whole S-curve")

    # start: the 50% crossing and the 16 to 84% width
    middle = float(np.interp(0.5, np.maximum.accumulate(fraction), charge))
    low = float(np.interp(0.16, np.maximum.accumulate(fraction), charge))
    high = float(np.interp(0.84, np.maximum.accumulate(fraction), charge))
    span = charge[-1] - charge[0]
    start = [middle, math.log(max((high - low) / 2, span / 1000))]

    def residual(x):
        return occupancy(charge, x[0], math.exp(x[1])) - fraction

    solution = least_squares(residual, start)
    if not solution.success:
        raise ScanError(f"the fit did not converge: {solution.message}")
    threshold, noise = float(solution.x[0]), float(math.exp(solution.x[1]))
    rms = float(np.sqrt(np.mean(residual(solution.x) ** 2)))
    return threshold, noise, rms


# simulation
def vcal_source(path, vcal, pulses):
    """The VCAL staircase as a PWL source, and the times of the falling edges that inject the hits."""
    times, points = [], []
    moment = LEAD
    for level in vcal:
        for _ in range(pulses):
            points += [(moment, 0.0), (moment + EDGE, level), (moment + HIGH, level), (moment + HIGH + EDGE, 0.0)]
            times.append(moment + HIGH + EDGE)
            moment += PERIOD
    lines = ["* VCAL steps, written by kaipixelcounter.scurve", "vcal vcal 0 pwl(0 0"]
    lines += [f"+ {time:.10e} {value:.6f}" for time, value in points]
    lines.append("+ )")
    Path(path).write_text("\n".join(lines) + "\n")
    return np.array(times), moment


def count_hits(time, hit, level, edges, window=HIT_WINDOW):
    """Hits after each injecting edge, and the pulses that fired more than once."""
    rises = model.crossings(time, hit, level)
    index = np.searchsorted(rises, edges)
    stop = np.searchsorted(rises, np.asarray(edges) + window)
    per_pulse = stop - index
    return (per_pulse > 0).astype(int), int(np.count_nonzero(per_pulse > 1))


def characterised(corner, folder):
    """Run the model bench at the corner through signoff, and return the parameters it wrote."""
    out = folder / "signoff"
    command = ["signoff", "sim", str(CONFIGURATION), "model", "--corner", corner, "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "signoff.log").write_text(done.stdout + done.stderr)
    found = sorted(out.glob(f"spec/model/{corner}*/model_parameters.json"))
    if done.returncode != 0 or not found:
        raise ScanError(f"the model bench at {corner} failed; see {folder / 'signoff.log'}")
    return found[0]


def simulate(parameters, measured, vcal, pulses, folder, seed):
    subprocess.run(["make", "-s", "model", f"MODEL_BUILD={folder}"], cwd=ROOT, check=True)
    card = folder / "channel_model.inc"
    card.write_text(model.model_card(parameters))
    edges, stop = vcal_source(folder / "vcal_source.inc", vcal, pulses)
    text = spice.fill(characterise.DECKS / "scurve.sp", dict(
        card=card, vcal=folder / "vcal_source.inc", seed=seed, noise_step=characterise.NOISE_STEP,
        noise_sigma=f"{parameters['noise_sigma']:.6e}", vth=f"{measured['vth']:.6f}", v_high=parameters["v_high"],
        osdi=folder / "channel.osdi", stop=f"{stop:.6e}"))
    spice.run(text, folder, "scurve", minutes=60)
    record = spice.table(folder / "scurve_hit.txt", 2)
    if record[-1, 0] < stop * (1 - 1e-6):
        raise ScanError(f"the run ended at {record[-1, 0]:.4g} s of {stop:.4g} s")
    fired, doubles = count_hits(record[:, 0], record[:, 1], parameters["v_high"] / 2, edges)
    hits = fired.reshape(len(vcal), pulses).sum(axis=1)
    return hits, doubles


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kaipixelcounter.scurve", description=__doc__.splitlines()[0])
    parser.add_argument("--vcal", default="0.010:0.100:0.001", help="START:STOP:STEP in V")
    parser.add_argument("--pulses", type=int, default=100)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--parameters", type=Path,
                        help="model_parameters.json of a model bench run (default: run the model bench at the corner)")
    parser.add_argument("--scan", type=Path, help="fit this scan file and simulate nothing")
    parser.add_argument("--out", type=Path, help="working folder (default build/scurve/CORNER)")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    try:
        if args.scan is None:
            if args.corner not in corners():
                raise ScanError(f"corner {args.corner!r} is not defined; the corners are {', '.join(corners())}")
            if not 1 <= args.pulses <= PULSES_MAX:
                raise ScanError(f"--pulses must be 1 to {PULSES_MAX}")
            vcal = parse_range(args.vcal)
            folder = (args.out or ROOT / "build" / "scurve" / args.corner).resolve()
            folder.mkdir(parents=True, exist_ok=True)
            source = args.parameters or characterised(args.corner, folder)
            parameters, measured = characterise.load(source)
            if "vth" not in measured:
                raise ScanError(f"{source} gives no threshold voltage")
            hits, doubles = simulate(parameters, measured, vcal, args.pulses, folder, args.seed)
            charge = [parameters["cinj"] * level / model.ELECTRON for level in vcal]
            args.scan = folder / "scan.csv"
            write_scan(args.scan, args.corner, vcal, charge, [args.pulses] * len(vcal), hits)
            print(f"scan = {args.scan}")
            print(f"noise source: ENC estimated from .noise, {measured['enc_e']:.1f} e- rms")
            print(f"double_hits = {doubles}")
        charge, pulses, hits = read_scan(args.scan)
        threshold, noise, residual = fit(charge, pulses, hits)
    except (ScanError, model.ModelError, spice.SpiceError, OSError, subprocess.CalledProcessError) as error:
        print(f"scurve: {error}", file=sys.stderr)
        return 1
    print(f"threshold_e = {threshold:.2f}")
    print(f"noise_e = {noise:.2f}")
    print(f"fit_residual = {residual:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
