"""Block runs on the extracted core at one corner, and the model parameters that they give."""

import json
import os
from pathlib import Path

import numpy as np

from . import model, spice

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
THRESHOLD_E = 450

# OUT steps of the held-IN run: +-0.25 V from 1.002 us and 2.002 us, the current read 350 to 400 ns later
RETURN_STEP = 0.25
RETURN_PLUS = (1.35e-6, 1.40e-6)
RETURN_MINUS = (2.35e-6, 2.40e-6)
RETURN_HOLD = 0.373e-6

# discriminator ramps at 1 mV/us through each trip, as in the trim bench, and a 60 mV step for the delay
RAMP_SPAN = 6e-3
FALL_SPAN = 18e-3
STEP_SPAN = 30e-3
RISE_WINDOW = (2e-6, 15e-6)
FALL_WINDOW = (16e-6, 42e-6)
STEP_TIME = 46e-6
NEAR_TIME = 50e-6
NEAR_SPAN = 6e-3

# noise source of the model: Gaussian values held for 5 ns, well above the amplifier's bandwidth
NOISE_STEP = 5e-9
NOISE_STOP = 400e-6
NOISE_SETTLE = 10e-6
NOISE_UNIT = 1e-9


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise spice.SpiceError(f"{name} is not set; run this through signoff")
    return value


class Corner:
    """One corner's run folder, header and cells, as signoff gives them to a command bench."""

    def __init__(self):
        self.folder = Path(environment("SIGNOFF_DIR"))
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        self.osdi = self.folder / "channel.osdi"
        if not self.osdi.is_file():
            raise spice.SpiceError(f"{self.osdi} is missing; the bench builds it with make model")

    def fill(self, name, **values):
        return spice.fill(DECKS / name, dict(header=self.header, netlist=self.netlist, root=ROOT, **values))

    def run(self, name, text):
        return spice.run(text, self.folder, name)


def transistor_figures(corner):
    """Charge gain at 1656 e- and ENC with the gain at 450 e-, from the project's own decks."""
    gain = spice.project_deck(ROOT / "benches" / "core_gain.sp", corner.header, corner.netlist, ROOT)
    noise = spice.project_deck(ROOT / "benches" / "noise.sp", corner.header, corner.netlist, ROOT)
    gain_log = corner.run("transistor_gain", gain)
    noise_log = corner.run("transistor_noise", noise)
    return {"gain_uv_per_e": spice.figure(gain_log, "gain_uv_per_e"),
            "enc_e": spice.figure(noise_log, "enc_e"),
            "gain_450_uv_per_e": spice.figure(noise_log, "gain_450_uv_per_e")}


def amplifier(corner):
    """Cf, the rise pole and the small-signal return from the closed-loop transfer at the operating point."""
    log = corner.run("closed_loop", corner.fill("closed_loop.sp"))
    operating = {name: spice.figure(log, name) for name in ("in_v", "out_v", "vbl_v")}
    data = spice.table(corner.folder / "closed_loop.txt", 3)
    fit = model.fit_closed_loop(data[:, 0], data[:, 1] + 1j * data[:, 2])
    return operating, fit


def held_input(corner, operating, fit):
    """Cinj from VCAL to a held IN, and the reset's saturated return with OUT forced +-0.25 V."""
    out = operating["out_v"]
    text = corner.fill("held_input.sp", in_v=f"{operating['in_v']:.6f}", out_v=f"{out:.6f}",
                       out_high=f"{out + RETURN_STEP:.6f}", out_low=f"{out - RETURN_STEP:.6f}", step=RETURN_STEP)
    corner.run("held_input", text)
    injection = spice.table(corner.folder / "injection.txt", 3)
    cinj = model.injection_capacitance(injection[:, 0], injection[:, 1] + 1j * injection[:, 2])
    record = spice.table(corner.folder / "return.txt", 3)
    plus = model.window_mean(record[:, 0], record[:, 1], *RETURN_PLUS)
    minus = model.window_mean(record[:, 0], record[:, 1], *RETURN_MINUS)
    i_return = model.return_current(plus, minus, RETURN_STEP, fit["g_return"], fit["slow_gain"],
                                    fit["tau_slow"], RETURN_HOLD)
    return cinj, i_return


def discriminator(corner, vth):
    """Rising and falling trip less VTH, and the delays to HIT for steps to 30 mV and 6 mV above VTH."""
    values = {"vth": f"{vth:.6f}", "below": f"{vth - STEP_SPAN:.6f}", "above": f"{vth + STEP_SPAN:.6f}",
              "rise_start": f"{vth - RAMP_SPAN:.6f}", "rise_stop": f"{vth + RAMP_SPAN:.6f}",
              "fall_start": f"{vth + RAMP_SPAN:.6f}", "fall_stop": f"{vth - FALL_SPAN:.6f}",
              "near": f"{vth + NEAR_SPAN:.6f}"}
    corner.run("discriminator", corner.fill("discriminator.sp", **values))
    record = spice.table(corner.folder / "discriminator.txt", 4)
    time, out, hit, supply = record.T
    level = float(np.median(supply)) / 2
    rise, fall = model.trip_points(time, out, hit, level, RISE_WINDOW, FALL_WINDOW)
    delays = [model.first_rise_after(time, hit, level, moment) for moment in (STEP_TIME, NEAR_TIME)]
    return rise - vth, fall - vth, delays


def characterise(corner):
    """Every parameter of the model at this corner, and the transistor figures it is judged against."""
    transistor = transistor_figures(corner)
    operating, fit = amplifier(corner)
    cinj, i_return = held_input(corner, operating, fit)
    vth = operating["out_v"] + THRESHOLD_E * transistor["gain_450_uv_per_e"] * 1e-6
    rise, fall, delays = discriminator(corner, vth)
    v_trip, v_hysteresis = model.discriminator_parameters(rise, fall)
    tau_p, tau_d = model.discriminator_timing(-STEP_SPAN, (STEP_SPAN, NEAR_SPAN), delays, v_trip, v_hysteresis)

    parameters = {
        "cf": fit["cf"], "tau_r": fit["tau_r"], "i_return": i_return, "v_slope": i_return / fit["g_return"],
        "slow_gain": fit["slow_gain"], "tau_slow": fit["tau_slow"], "tau_tail": fit["tau_tail"],
        "kick": fit["kick"], "v_offset": operating["out_v"] - operating["vbl_v"], "cinj": cinj,
        "v_trip": v_trip, "v_hysteresis": v_hysteresis, "v_width": model.DISCRIMINATOR_WIDTH,
        "tau_p": tau_p, "tau_d": tau_d, "v_high": corner.vdd}
    measured = {"fit_residual": fit["fit_residual"], "trip_rise": rise, "trip_fall": fall, "delay": delays[0],
                "delay_near": delays[1],
                "vth": vth, "baseline": operating["out_v"], **transistor}
    return parameters, measured


def write_card(parameters, folder):
    path = Path(folder) / "channel_model.inc"
    path.write_text(model.model_card(parameters))
    return path


def noise_sigma(corner, card, enc_e, gain_uv_per_e):
    """Noise current at the model's IN for which its OUT noise equals the ENC times its own gain."""
    text = spice.fill(DECKS / "model_noise.sp", dict(card=card, osdi=corner.osdi, seed=corner.seed,
                                                     noise_step=NOISE_STEP, noise_sigma=NOISE_UNIT,
                                                     noise_stop=NOISE_STOP))
    corner.run("model_noise", text)
    record = spice.table(corner.folder / "model_noise.txt", 2)
    unit_rms = float(np.std(record[record[:, 0] > NOISE_SETTLE, 1]))
    if not unit_rms > 0:
        raise spice.SpiceError("the model's OUT shows no noise")
    return NOISE_UNIT * enc_e * gain_uv_per_e * 1e-6 / unit_rms


def save(folder, parameters, measured):
    path = Path(folder) / "model_parameters.json"
    path.write_text(json.dumps({"parameters": parameters, "measured": measured}, indent=2) + "\n")
    return path


def load(path):
    """Parameters written by the model bench; every card entry and the noise current must be there."""
    try:
        data = json.loads(Path(path).read_text())
        parameters = data["parameters"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise model.ModelError(f"{path}: no model parameters ({error})") from error
    missing = [key for key in (*model.CARD, "noise_sigma") if not isinstance(parameters.get(key), (int, float))]
    if missing:
        raise model.ModelError(f"{path}: no value for {', '.join(missing)}")
    return parameters, data.get("measured", {})
