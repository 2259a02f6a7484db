"""Rate bench: the model under Poisson arrivals against a paralysable counter of the dead time it shows."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kaipixelcounter import characterise, model, rate, spice  # noqa: E402

# arrival rates as fractions of 1/tau, and the arrivals expected in each segment
FRACTIONS = (0.1, 0.2, 0.4, 0.6, 0.8, 1.0)
ARRIVALS = 3000
SINGLE = 2e-6
FIRST = 5e-6
GAP = 10e-6
MAX_STEP = 20e-9


def main():
    corner = characterise.Corner()
    parameters, measured = characterise.characterise(corner)
    card = characterise.write_card(parameters, corner.folder)

    # The dead time is the single pulse's time over threshold, and the rates follow from it, so a first run
    # holds that pulse alone.
    def simulate(name, times, stop):
        rate.sensor_source(corner.folder / f"{name}_sensor.inc", times)
        text = spice.fill(characterise.DECKS / "rate.sp", dict(
            card=card, sensor=corner.folder / f"{name}_sensor.inc", vth=f"{measured['vth']:.6f}",
            osdi=corner.osdi, stop=f"{stop:.6e}", max_step=MAX_STEP))
        spice.run(text.replace("rate_hit.txt", f"{name}_hit.txt"), corner.folder, name, minutes=40)
        record = spice.table(corner.folder / f"{name}_hit.txt", 2)
        if record[-1, 0] < stop * (1 - 1e-6):
            raise spice.SpiceError(f"{name} ended at {record[-1, 0]:.4g} s of {stop:.4g} s")
        return record

    level = parameters["v_high"] / 2
    single = simulate("single", [SINGLE], SINGLE + GAP)
    dead = rate.dead_time(single[:, 0], single[:, 1], level, SINGLE, SINGLE + GAP)

    generator = np.random.default_rng(corner.seed)
    segments, times, start = [], [np.array([SINGLE])], FIRST + SINGLE
    for fraction in FRACTIONS:
        incoming = fraction / dead
        stop = start + ARRIVALS / incoming
        arrived = rate.arrivals(incoming, start, stop, generator)
        segments.append((start, stop, arrived.size))
        times.append(arrived)
        start = stop + GAP
    record = simulate("poisson", np.concatenate(times), start)
    counted = rate.segment_rates(record[:, 0], record[:, 1], level, segments)
    results = rate.errors(segments, counted, dead)

    print(f"tau_ns = {dead * 1e9:.2f}")
    for fraction, (incoming, measured_rate, expected, error) in zip(FRACTIONS, results):
        label = f"{round(100 * fraction):03d}"
        print(f"nin_{label}_mhz = {incoming * 1e-6:.4f}")
        print(f"counted_{label}_mhz = {measured_rate * 1e-6:.4f}")
        print(f"expected_{label}_mhz = {expected * 1e-6:.4f}")
        print(f"error_{label}_pct = {error:.2f}")
    print(f"max_error_pct = {max(result[3] for result in results):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, model.ModelError, OSError, ValueError) as error:
        print(f"rate bench failed: {error}", file=sys.stderr)
        sys.exit(1)
