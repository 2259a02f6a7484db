#!/usr/bin/env python3
"""Datasheet plots from one signoff sim run of the pulse, noise and trim benches and the model's S-curves."""

import argparse
import io
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kaipixelcounter.trim import TARGET_E  # noqa: E402
from kaipixelcounter import scurve  # noqa: E402

LIMITS = ROOT / "signoff" / "kaipixelcounter.limits.toml"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")

# The pulse plot shows every corner at the one crossing where the gain and width rows are at their
# worst, so that the curves differ by process alone.
PULSE_TEMP = 70
PULSE_VDD = 1.08
PULSE_CHARGE_E = 1656
PULSE_START_S = 1e-6
PULSE_WINDOW_S = (-50e-9, 750e-9)

COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}


class PlotError(ValueError):
    """A run file is missing, garbled or incomplete."""


def read_text(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise PlotError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: unreadable ({error})") from None

    # ngspice and the trim bench end every line, so a file without a last line end was cut short
    if not text.endswith("\n"):
        raise PlotError(f"{path}: empty or cut short in its last line")
    return text


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: '{text}' is not a finite number")
    return value


def read_figures(path, names):
    """The figures printed as 'name = number' in a bench log, each exactly once."""
    found = {name: [] for name in names}
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        match = FIGURE.match(line)
        if match and match.group(1) in found:
            found[match.group(1)].append(number(match.group(2), f"{path}:{line_number}"))
    figures = {}
    for name, values in found.items():
        if not values:
            raise PlotError(f"{path}: no '{name} = ...' line, so the bench did not finish")
        if len(values) > 1:
            raise PlotError(f"{path}: '{name}' printed {len(values)} times")
        figures[name] = values[0]
    return figures


def read_waveform(path):
    """Time and value columns of an ngspice wrdata file of one vector."""
    times, values = [], []
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        fields = line.split()
        if len(fields) != 2:
            raise PlotError(f"{path}:{line_number}: {len(fields)} columns where wrdata writes time and value")
        where = f"{path}:{line_number}"
        times.append(number(fields[0], where))
        values.append(number(fields[1], where))
    if len(times) < 2:
        raise PlotError(f"{path}: {len(times)} points")
    for index in range(1, len(times)):
        if times[index] <= times[index - 1]:
            raise PlotError(f"{path}:{index + 1}: time {times[index]:g} s does not rise")
    return times, values


def limits(path=LIMITS):
    """Crossings and ENC limit of the enc row, and the sample count of the trimmed dispersion row."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(read_text(path))["spec"]}
        enc = rows["enc"]
        found = {
            "temps": list(enc["at"]["temp"]),
            "vdds": list(enc["at"]["vdd"]),
            "enc_max": float(enc["max"]),
            "samples": int(rows["dispersion_trimmed"]["samples"]),
        }
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise PlotError(f"{path}: no enc crossings, limit or sample count ({error!r})") from None
    if found["samples"] < 2:
        raise PlotError(f"{path}: a dispersion needs at least 2 samples, not {found['samples']}")
    return found


def crossing_folder(corner, temp, vdd):
    return f"{corner}_temp_{temp:g}_vdd_{vdd:g}"


def bench_folder(run, bench):
    run = Path(run)
    if not (run / ".signoff").is_file():
        raise PlotError(f"{run}: not the --out folder of a signoff run")
    folder = run / "spec" / bench
    if not folder.is_dir():
        raise PlotError(f"{folder}: missing, so the run did not include the {bench} bench")
    return folder


def gather(items, read):
    """Every item read, or one error listing each that failed."""
    results, errors = {}, []
    for key, (folder, name) in items:
        if not folder.is_dir():
            errors.append(f"{folder}: missing, so the run has no {folder.name}")
            continue
        try:
            results[key] = read(folder / name)
        except PlotError as error:
            errors.append(str(error))
    if errors:
        raise PlotError("\n".join(errors))
    return results


# run sets
def pulse_set(run, corners, temp=PULSE_TEMP, vdd=PULSE_VDD):
    """Per corner, time after the pulse (s) and OUT less the bench's own baseline (V)."""
    folder = bench_folder(run, "pulse")

    def read(path):
        baseline = read_figures(path.parent / "run.log", ["baseline_v"])["baseline_v"]
        times, values = read_waveform(path)
        start, stop = (PULSE_START_S + edge for edge in PULSE_WINDOW_S)
        if times[0] > start or times[-1] < stop:
            raise PlotError(f"{path}: {times[0]:g} to {times[-1]:g} s does not cover {start:g} to {stop:g} s")
        kept = [(time - PULSE_START_S, value - baseline) for time, value in zip(times, values)
                if start <= time <= stop]
        return [time for time, _ in kept], [value for _, value in kept]

    return gather([(corner, (folder / crossing_folder(corner, temp, vdd), "pulse_out.txt")) for corner in corners],
                  read)


def noise_set(run, corners, temps, vdds):
    """ENC in e- rms keyed by (corner, temp, vdd)."""
    folder = bench_folder(run, "noise")
    items = [((corner, temp, vdd), (folder / crossing_folder(corner, temp, vdd), "run.log"))
             for corner in corners for temp in temps for vdd in vdds]
    return gather(items, lambda path: read_figures(path, ["enc_e"])["enc_e"])


def trim_set(run, corners, samples):
    """Per corner, untrimmed and trimmed thresholds in e- of samples 1 to samples, in order."""
    folder = bench_folder(run, "trim")
    for corner in corners:
        extra = sorted(path.name for path in folder.glob(f"{corner}_sample_*")
                       if not re.fullmatch(rf"{corner}_sample_([1-9]\d*)", path.name)
                       or int(path.name.rsplit("_", 1)[1]) > samples)
        if extra:
            raise PlotError(f"{folder}: {', '.join(extra)} beyond the {samples} samples of the dispersion rows")
    items = [((corner, sample), (folder / f"{corner}_sample_{sample}", "command.log"))
             for corner in corners for sample in range(1, samples + 1)]
    figures = gather(items, lambda path: read_figures(path, ["untrimmed_e", "trimmed_e"]))
    return {corner: ([figures[corner, sample]["untrimmed_e"] for sample in range(1, samples + 1)],
                     [figures[corner, sample]["trimmed_e"] for sample in range(1, samples + 1)])
            for corner in corners}


def scurve_set(scans, corners):
    """Per corner, the scan of the model's S-curve (scans/CORNER/scan.csv) and its fitted threshold and noise."""
    results, errors = {}, []
    for corner in corners:
        path = Path(scans) / corner / "scan.csv"
        try:
            charge, pulses, hits = scurve.read_scan(path)
            threshold, noise, _ = scurve.fit(charge, pulses, hits)
        except scurve.ScanError as error:
            errors.append(str(error))
            continue
        results[corner] = (charge, hits / pulses, threshold, noise)
    if errors:
        raise PlotError("\n".join(errors))
    return results


# plots
def corner_list(corners):
    return ", ".join(corners[:-1]) + " and " + corners[-1] if len(corners) > 1 else corners[0]


def figure(pyplot, title):
    fig, axes = pyplot.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.set_title(title, fontsize=9)
    axes.tick_params(labelsize=8)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return fig, axes


def plot_pulse(pyplot, pulses, corners):
    fig, axes = figure(pyplot, f"{PULSE_CHARGE_E} e- pulse at {corner_list(corners)} "
                               f"({PULSE_TEMP} C, {PULSE_VDD:.2f} V)")
    for corner in corners:
        times, values = pulses[corner]
        axes.plot([time * 1e9 for time in times], [value * 1e3 for value in values],
                  color=COLOURS.get(corner), linewidth=1.2, label=corner)
    axes.set_xlabel("time after the charge pulse starts (ns)", fontsize=8)
    axes.set_ylabel("OUT less baseline (mV)", fontsize=8)
    axes.legend(fontsize=8)
    return fig


def plot_enc(pyplot, enc, corners, temps, vdds, enc_max):
    fig, axes = figure(pyplot, f"ENC at {corner_list(corners)}, "
                               f"{corner_list([f'{temp:g}' for temp in temps])} C, "
                               f"{corner_list([f'{vdd:.2f}' for vdd in vdds])} V")
    crossings = [(temp, vdd) for temp in temps for vdd in vdds]
    width = 0.6 / len(corners)
    for index, corner in enumerate(corners):
        offset = (index - (len(corners) - 1) / 2) * width
        axes.plot([position + offset for position in range(len(crossings))],
                  [enc[corner, temp, vdd] for temp, vdd in crossings],
                  "o", color=COLOURS.get(corner), markersize=5, label=corner)
    axes.axhline(enc_max, color="black", linestyle="--", linewidth=1)
    axes.text(len(crossings) - 0.55, enc_max, f"limit {enc_max:g} e-", ha="right", va="bottom", fontsize=8)
    axes.set_xticks(range(len(crossings)))
    axes.set_xticklabels([f"{temp:g} C, {vdd:.2f} V" for temp, vdd in crossings], fontsize=8)
    axes.set_xlim(-0.5, len(crossings) - 0.5)
    axes.set_ylim(0, enc_max * 1.15)
    axes.set_ylabel("ENC, estimated from .noise (e- rms)", fontsize=8)
    axes.legend(fontsize=8, loc="lower left")
    return fig


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def plot_trim(pyplot, thresholds, corners, samples):
    fig, axes = figure(pyplot, f"Threshold before and after trim, {samples} samples at {corner_list(corners)}")
    positions, labels = [], []
    for index, corner in enumerate(corners):
        axes.text(3 * index + 0.65, 0.97, corner, transform=axes.get_xaxis_transform(), ha="center", va="top",
                  fontsize=9, color=COLOURS.get(corner))
        for side, (name, values) in enumerate(zip(("before", "after"), thresholds[corner])):
            centre = 3 * index + 1.3 * side
            # samples spread across the strip by their number, so the plot is the same every time
            spread = [centre + 0.5 * ((sample + 0.5) / len(values) - 0.5) for sample in range(len(values))]
            axes.plot(spread, values, "o", markersize=3.5, color=COLOURS.get(corner),
                      fillstyle="full" if side else "none", markeredgewidth=0.8)
            positions.append(centre)
            labels.append(f"{name}\nσ {sigma(values):.1f} e-")
    axes.axhline(TARGET_E, color="black", linestyle="--", linewidth=1)
    axes.text(1.01, TARGET_E, f"target\n{TARGET_E:g} e-", transform=axes.get_yaxis_transform(), ha="left",
              va="center", fontsize=8)

    # headroom above the points for the corner names
    values = [value for pair in thresholds.values() for strip in pair for value in strip] + [TARGET_E]
    low, high = min(values), max(values)
    axes.set_ylim(low - 0.05 * (high - low), high + 0.2 * (high - low))
    axes.set_xlim(positions[0] - 0.6, positions[-1] + 0.6)
    axes.set_xticks(positions)
    axes.set_xticklabels(labels, fontsize=7)
    axes.set_ylabel("threshold (e-)", fontsize=8)
    return fig


def plot_scurve(pyplot, scans, corners):
    fig, axes = figure(pyplot, f"S-curve of the model at {corner_list(corners)}, VCAL stepped")
    for corner in corners:
        charge, fraction, threshold, noise = scans[corner]
        axes.plot(charge, fraction, "o", markersize=2.5, color=COLOURS.get(corner))
        fitted = scurve.occupancy(charge, threshold, noise)
        axes.plot(charge, fitted, color=COLOURS.get(corner), linewidth=1,
                  label=f"{corner}: {threshold:.0f} e-, noise {noise:.0f} e-")
    axes.axvline(TARGET_E, color="black", linestyle="--", linewidth=1)
    axes.set_xlabel("injected charge (e-)", fontsize=8)
    axes.set_ylabel("hits per pulse", fontsize=8)
    axes.legend(fontsize=8, loc="lower right")
    return fig


def render(run, corners, limit_path=LIMITS, scans=None):
    """PNG bytes of every plot, made only once every file of the run has been read."""
    rows = limits(limit_path)
    sets, errors = {}, []
    for name, read in (("pulse", lambda: pulse_set(run, corners)),
                       ("noise", lambda: noise_set(run, corners, rows["temps"], rows["vdds"])),
                       ("trim", lambda: trim_set(run, corners, rows["samples"])),
                       ("scurve", lambda: scurve_set(scans, corners) if scans else None)):
        try:
            sets[name] = read()
        except PlotError as error:
            errors.extend(str(error).splitlines())
    if errors:
        raise PlotError("\n".join(errors))

    # Matplotlib is imported here, so that CI runs the parsing tests without it.
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figures = {
        "pulse_output.png": plot_pulse(pyplot, sets["pulse"], corners),
        "enc.png": plot_enc(pyplot, sets["noise"], corners, rows["temps"], rows["vdds"], rows["enc_max"]),
        "trim_threshold.png": plot_trim(pyplot, sets["trim"], corners, rows["samples"]),
    }
    if scans:
        figures["scurve.png"] = plot_scurve(pyplot, sets["scurve"], corners)
    images = {}
    for name, fig in figures.items():
        buffer = io.BytesIO()
        fig.tight_layout()
        fig.savefig(buffer, format="png", metadata={"Software": None})
        pyplot.close(fig)
        images[name] = buffer.getvalue()
    return images


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="--out folder of the signoff sim run")
    parser.add_argument("destination", help="folder for the PNG files")
    parser.add_argument("--corners", default="tt,ss,ff", help="corners, with commas (default tt,ss,ff)")
    parser.add_argument("--scans", help="folder of python -m kaipixelcounter.scurve runs, one CORNER/scan.csv each")
    arguments = parser.parse_args(argv)
    corners = [corner for corner in arguments.corners.split(",") if corner]
    if not corners:
        parser.error("--corners names no corner")
    try:
        images = render(arguments.run, corners, scans=arguments.scans)
    except PlotError as error:
        problems = str(error).splitlines()
        shown = problems[:12] + ([f"... and {len(problems) - 12} more"] if len(problems) > 12 else [])
        print(f"plots: {arguments.run} cannot be plotted, so no plot was written:", *shown, sep="\n",
              file=sys.stderr)
        return 1

    destination = Path(arguments.destination)
    destination.mkdir(parents=True, exist_ok=True)
    for name, data in images.items():
        (destination / name).write_bytes(data)
        print(f"{destination / name}: {len(data) // 1024} kB")
    print(f"plots made from {arguments.run} at {corner_list(corners)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
