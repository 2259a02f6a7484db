"""Model bench: the channel's Verilog-A model characterised at the corner and compared with the transistors."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kaipixelcounter import characterise, model, spice  # noqa: E402


def main():
    corner = characterise.Corner()
    parameters, measured = characterise.characterise(corner)
    card = characterise.write_card(parameters, corner.folder)

    # model against the transistors, noise source off
    log = corner.run("model_pulse", spice.fill(characterise.DECKS / "model_pulse.sp", dict(card=card, osdi=corner.osdi)))
    model_gain = spice.figure(log, "model_gain_uv_per_e")
    model_gain_450 = spice.figure(log, "model_gain_450_uv_per_e")
    gain = measured["gain_uv_per_e"]

    # noise source of the model, sized to the ENC from .noise
    parameters["noise_sigma"] = characterise.noise_sigma(corner, card, measured["enc_e"], model_gain_450)
    characterise.save(corner.folder, parameters, measured)

    print(f"transistor_gain_uv_per_e = {gain:.3f}")
    print(f"model_gain_uv_per_e = {model_gain:.3f}")
    print(f"gain_error_pct = {100 * abs(model_gain - gain) / gain:.3f}")
    print(f"model_gain_450_uv_per_e = {model_gain_450:.3f}")
    print(f"transistor_gain_450_uv_per_e = {measured['gain_450_uv_per_e']:.3f}")
    print(f"cf_ff = {parameters['cf'] * 1e15:.4f}")
    print(f"tau_r_ns = {parameters['tau_r'] * 1e9:.3f}")
    print(f"i_return_na = {parameters['i_return'] * 1e9:.4f}")
    print(f"v_slope_mv = {parameters['v_slope'] * 1e3:.3f}")
    print(f"tau_tail_ns = {parameters['tau_tail'] * 1e9:.2f}")
    print(f"kick = {parameters['kick']:.4f}")
    print(f"slow_gain = {parameters['slow_gain']:.4f}")
    print(f"tau_slow_us = {parameters['tau_slow'] * 1e6:.3f}")
    print(f"baseline_offset_mv = {parameters['v_offset'] * 1e3:.3f}")
    print(f"cinj_ff = {parameters['cinj'] * 1e15:.4f}")
    print(f"trip_rise_mv = {measured['trip_rise'] * 1e3:.3f}")
    print(f"hysteresis_mv = {(measured['trip_rise'] - measured['trip_fall']) * 1e3:.3f}")
    print(f"delay_ns = {measured['delay'] * 1e9:.3f}")
    print(f"delay_near_ns = {measured['delay_near'] * 1e9:.3f}")
    print(f"tau_p_ns = {parameters['tau_p'] * 1e9:.3f}")
    print(f"tau_d_ns = {parameters['tau_d'] * 1e9:.3f}")
    print(f"fit_residual_pct = {measured['fit_residual'] * 100:.2f}")
    print("noise source of the model: ENC estimated from .noise on the extracted core")
    print(f"enc_estimate_e = {measured['enc_e']:.2f}")
    print(f"noise_na = {parameters['noise_sigma'] * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, model.ModelError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
