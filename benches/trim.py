"""Trim bench: untrimmed and trimmed threshold of one mismatch sample of the front end."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kaipixelcounter.threshold import (  # noqa: E402
    NeverRises, StartsHigh, ThresholdError, ramp_flip, search_code, threshold_e)

ROOT = Path(__file__).resolve().parent.parent
VBL = 0.6
TARGET_E = 450.0
ELECTRON_C = 1.602177e-19
# 72.1 aC in 5 ns, as in the channel deck's calibration
PULSE_A = TARGET_E * ELECTRON_C / 5e-9
PARK_V = VBL + 0.15
NOMINAL_LSB_V = 1.8e-3

# VTH ramps
# A flip point is the VTH at which HIT rises while VTH falls at 1 mV/us from an operating point with HIT low,
# so no solution is ever needed on the discriminator's fold. On samples 1 to 8 of each corner it agreed with
# the DC sweeps of the former bench within 0.2 mV at tt and ss, and read 0.1 to 0.3 mV higher at ff, where
# OUT creeps up by about 0.3 mV in the last 200 ns before HIT rises (ff sample 2: 0.61840 V against a fold
# at 0.61819 V in 20 uV DC steps, 0.61835 V at 0.3 mV/us). That is at most 4 e- and much the same in
# every sample. These runs were on the cells of commit cbc72a2.
COARSE_RATE = 100e3
FINE_RATE = 1e3
FINE_WINDOW = 6e-3
FINE_MAX_STEP = 10e-9
# Every run starts from the same operating point, code 16 with VTH parked high, and moves the trim bits and VTH
# in the transient. At ss, starting points at other codes and VTH levels defeated gmin and source stepping.
LEAD_S = 1e-6
TRIM_EDGE_S = 20e-9
ATTEMPTS = 6
# A ramp can stop with a time step too small at HIT's edge (tt sample 22 at 10 ns, cells of commit b125098)
# and pass with another largest step, at 5, 2.5 or 20 ns alike. Such a ramp is run again with a quarter of
# the step, at most twice.
STEP_RETRIES = 2
FAILURES = ("error", "transient op started", "timestep too small")

DECK = ROOT / "benches" / "trim_sample.sp"


class StepFailure(RuntimeError):
    pass


class Session:
    """One ngspice process in pipe mode, so that the sample keeps its mismatch through the search."""

    def __init__(self, deck, workdir, log_name):
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", str(deck)], cwd=workdir, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.count = 0
        self.log = open(Path(workdir) / log_name, "w")
        self.run([])

    def run(self, commands):
        self.count += 1
        marker = f"@@done{self.count}"
        for command in commands + [f"echo {marker}"]:
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()

        # Every analysis ends by ngspice's own counts (itl1, the stepping counts, the smallest time step), so
        # the marker always comes back unless ngspice stops, and then the pipe closes.
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise RuntimeError("ngspice stopped:\n" + "".join(lines[-20:]))
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        errors = [line for line in lines if any(word in line.lower() for word in FAILURES)]
        if errors and all("timestep too small" in line.lower() for line in errors):
            raise StepFailure("ngspice: " + "".join(errors))
        if errors:
            raise RuntimeError("ngspice: " + "".join(errors))
        return lines

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.flush()
        self.process.wait()
        self.log.close()


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set")
    return value


def nominal_header(header, workdir):
    """Same corner without mismatch: the kit's sections without the _mismatch suffix."""
    text = Path(header).read_text()
    plain, count = re.subn(r"^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", text, flags=re.MULTILINE | re.IGNORECASE)
    if count == 0 and os.environ.get("SIGNOFF_SEED"):
        raise RuntimeError(f"{header} is a mismatch sample but names no _mismatch section")
    path = Path(workdir) / "nominal_header.spice"
    path.write_text(plain)
    return path


def nodesets(session):
    """Node voltages of the operating point as .nodeset lines; internal device nodes are left out."""
    lines = session.run(["op", "print all"])
    values = [re.match(r"^\s*([\w.]+)\s*=\s*(\S+)\s*$", line) for line in lines]
    found = [f".nodeset v({match.group(1)})={float(match.group(2)):.6g}" for match in values if match]
    if not found:
        raise RuntimeError("the operating point printed no node voltage")
    return "\n".join(found)


def read_table(path, columns):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise ThresholdError(f"{path} has shape {data.shape}")
    return data


class Bench:
    def __init__(self, session, workdir, vddd, level):
        self.session = session
        self.workdir = Path(workdir)
        self.vddd = vddd
        self.level = level

    def set_code(self, code):
        """Trim bits from code 16 at the operating point to code within TRIM_EDGE_S."""
        commands = []
        for bit in range(5):
            start = self.vddd if 16 >> bit & 1 else 0
            stop = self.vddd if code >> bit & 1 else 0
            commands.append(f"alter @vtrim{bit}[pwl] = [ 0 {start} {TRIM_EDGE_S:.2e} {stop} ]")
        return commands

    def pulse(self):
        """Baseline and peak of OUT for the 450 e- pulse at code 16, with VTH parked high."""
        path = self.workdir / "pulse.txt"
        path.unlink(missing_ok=True)
        self.session.run(self.set_code(16) + [
            f"alter @vthsource[pwl] = [ 0 {PARK_V} 1 {PARK_V} ]",
            f"alter @isensor[pulse] = [ 0 {PULSE_A:.6e} 200n 0.1n 0.1n 4.9n 1 ]",
            "save v(xfront.out) v(hit)", "tran 2n 0.9u 0 2n", "wrdata pulse.txt v(xfront.out) v(hit)"])
        data = read_table(path, 3)
        time_s, out, hit = data[:, 0], data[:, 1], data[:, 2]
        if time_s[-1] < 0.89e-6 or np.max(hit) >= self.level:
            raise ThresholdError("pulse run ended early or HIT rose")
        baseline = float(np.interp(190e-9, time_s, out))
        peak = float(np.max(out[time_s > 200e-9]))
        return baseline, peak

    def ramp(self, code, start, top, bottom, lead, rate, max_step):
        """VTH from start to top in lead, then down to bottom at rate; returns VTH where HIT rises."""
        stop = lead + (top - bottom) / rate
        path = self.workdir / "ramp.txt"
        for retry in range(STEP_RETRIES + 1):
            path.unlink(missing_ok=True)
            try:
                self.session.run(self.set_code(code) + [
                    f"alter @vthsource[pwl] = [ 0 {start:.6f} {lead:.4e} {top:.6f} {stop:.6e} {bottom:.6f} ]",
                    "alter @isensor[pulse] = [ 0 0 200n 0.1n 0.1n 4.9n 1 ]",
                    "save v(vth_source) v(hit)", f"tran 1n {stop:.6e} 0 {max_step / 4 ** retry:.3e}",
                    "wrdata ramp.txt v(vth_source) v(hit)"])
                break
            except StepFailure:
                if retry == STEP_RETRIES:
                    raise
        data = read_table(path, 3)
        if data[-1, 0] < stop * (1 - 1e-6):
            raise ThresholdError(f"ramp of code {code} ended at {data[-1, 0]:.3e} s")
        return ramp_flip(data[:, 0], data[:, 1], data[:, 2], self.level, lead)

    def coarse(self, code):
        return self.ramp(code, PARK_V, PARK_V, VBL - 0.15, 1e-9, COARSE_RATE, 10e-9)

    def fine(self, code, expected):
        """Slow ramp through a window around expected, moved until HIT rises inside it."""
        top = expected + FINE_WINDOW / 2
        for _ in range(ATTEMPTS):
            bottom = top - FINE_WINDOW
            try:
                return self.ramp(code, PARK_V, top, bottom, LEAD_S, FINE_RATE, FINE_MAX_STEP)
            except StartsHigh:
                top += FINE_WINDOW - 1e-3
            except NeverRises:
                top = bottom + 1e-3
        raise ThresholdError(f"code {code}: no flip within {ATTEMPTS} windows from {expected:.4f} V")


def main():
    workdir = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    vddd = float(environment("SIGNOFF_VDDD"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    level = vdd / 2

    # The drawn core comes extracted in the netlist; the schematic is included only where it does not.
    core = f".include {ROOT}/cells/core.sp\n"
    if re.search(r"^\.subckt\s+core\s", Path(netlist).read_text(), re.MULTILINE | re.IGNORECASE):
        core = ""

    trim_sources = "\n".join(
        f"vtrim{bit} trim{bit}_source 0 pwl(0 {vddd if bit == 4 else 0} 1 {vddd if bit == 4 else 0})\n"
        f"rtrim{bit} trim{bit}_source trim{bit} 100" for bit in range(5))

    def write_deck(name, header_path, seeds=""):
        """The deck file copied to the run folder, with the include that it reads at start."""
        (workdir / "sample.inc").write_text(
            f".include {header_path}\n.include {netlist}\n{core}.include {ROOT}/cells/front_end.sp\n\n"
            f"* trim bits, code 16 at the operating point\n{trim_sources}\n\n{seeds}\n")
        deck = workdir / name
        shutil.copyfile(DECK, deck)
        return deck

    # operating point of the corner
    # The first operating point costs 3 s of gmin stepping at ss, and in a mismatch sample at ss it took
    # source stepping and 10 s more, or failed (ss sample 1, cells of commit 97970ee). The corner's node
    # voltages, given as .nodeset lines, let every later run converge in a few Newton steps. A nodeset only
    # seeds the solution, which is still a DC solution of its own deck.
    plain = nominal_header(header, workdir)
    first = Session(write_deck("operating_point.sp", plain), workdir, "operating_point.log")
    seeds = nodesets(first)
    first.close()

    # VTH of the corner
    # signoff's header for a sample selects the kit's *_mismatch library sections. The same header with the
    # plain sections (mos_ff for mos_ff_mismatch, and so on) is what signoff writes for a deck at that
    # corner, so a run on it is the corner without mismatch. VTH is that run's peak for 450 e-, as in the
    # channel deck.
    calibration = Session(write_deck("calibration.sp", plain, seeds), workdir, "calibration.log")
    _, vth = Bench(calibration, workdir, vddd, level).pulse()
    calibration.close()

    # gain of this sample at 450 e-
    session = Session(write_deck("trim.sp", header, seeds), workdir, "ngspice.log")
    bench = Bench(session, workdir, vddd, level)
    baseline, peak = bench.pulse()
    gain = (peak - baseline) / TARGET_E

    # flip points, coarse then fine at code 16
    # The coarse ramp lagged the flip by 3.6 mV (tt sample 1, cells of commit cbc72a2), so the fine window
    # is centred above it.
    flips = {16: bench.fine(16, bench.coarse(16) + 3e-3)}

    def expected(code):
        known = sorted(flips)
        if len(known) >= 2:
            slope, offset = np.polyfit(known, [flips[c] for c in known], 1)
            return slope * code + offset
        return flips[16] + (code - 16) * NOMINAL_LSB_V

    def measure(code):
        if code not in flips:
            flips[code] = bench.fine(code, expected(code))
        return threshold_e(vth, flips[code], gain)

    code, thresholds = search_code(measure, TARGET_E, lsb=NOMINAL_LSB_V / gain)
    session.close()

    known = sorted(flips)
    lsb_e = (flips[known[-1]] - flips[known[0]]) / (known[-1] - known[0]) / gain
    print(f"vth_v = {vth:.5f}")
    print(f"gain_uv_per_e = {gain * 1e6:.2f}")
    print(f"lsb_e = {lsb_e:.2f}")
    print(f"codes_measured = {len(known)}")
    print(f"untrimmed_e = {thresholds[16]:.2f}")
    print(f"trimmed_e = {thresholds[code]:.2f}")
    print(f"trim_code = {code}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ThresholdError, OSError, ValueError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
