// kaipixelcounter channel: amplifier, Krummenacher reset, injection and discriminator
`include "disciplines.vams"
`include "constants.vams"

module channel_model(in, vcal, test, vbl, vth, out, hit);
    inout in;
    input vcal, test, vbl, vth;
    output out, hit;
    electrical in, vcal, test, vbl, vth, out, hit;
    electrical integrator, tail, slow, pre, state;

    // amplifier
    parameter real cf = 1.9e-15 from (0:inf);
    parameter real tau_r = 15e-9 from (0:inf);

    // Krummenacher reset
    parameter real i_return = 1.5e-9 from (0:inf);
    parameter real v_slope = 0.065 from (0:inf);
    parameter real tau_tail = 80e-9 from (0:inf);
    parameter real kick = 0.15 from [0:1);
    parameter real slow_gain = 1.0 from [0:inf);
    parameter real tau_slow = 19e-6 from (0:inf);
    parameter real v_offset = 0.0;

    // injection
    parameter real cinj = 2.0e-15 from [0:inf);

    // discriminator
    parameter real v_trip = 0.0;
    parameter real v_hysteresis = 0.012 from [0:inf);
    parameter real v_width = 0.5e-3 from (0:inf);
    parameter real tau_p = 10e-9 from (0:inf);
    parameter real tau_d = 20e-9 from (0:inf);
    parameter real v_high = 1.2 from (0:inf);

    // virtual ground at IN and a stiff OUT
    parameter real g_in = 1e-3 from (0:inf);
    parameter real g_out = 1e-3 from (0:inf);

    real i_in, x, plate, drive;

    analog begin
        // sensor and injection
        // IN is held at ground by g_in, and the current that it passes is the amplifier's input.
        I(in) <+ g_in*V(in);
        i_in = -g_in*V(in);
        plate = V(vcal)*0.5*(1 + tanh((V(test) - v_high/2)/0.05));
        I(in) <+ cinj*ddt(V(in) - plate);

        // charge-sensitive amplifier: Cf*dU/dt = i_in - i_return*r - i_slow
        x = (V(out) - V(vbl) - v_offset)/v_slope;
        I(integrator) <+ cf*ddt(V(integrator)) - i_in + i_return*(exp(V(tail)) - 1) + i_return*slow_gain*V(slow);

        // rise pole: tau_r*dOUT/dt = U - OUT, so the reset reads the lagged OUT as the sense device does
        I(out) <+ g_out*(tau_r*ddt(V(out)) + V(out) - V(integrator));

        // Krummenacher pair
        // The tail node (in units of nUT) shares IKRUM between the sense and reset devices and settles to
        // r = exp(tail) - 1 = tanh(x). The sense device's gate capacitance kicks it on fast OUT edges.
        I(tail) <+ tau_tail*ddt(V(tail)) - 1 + 0.5*exp(V(tail))*(1 + exp(-2*x)) - 2*kick*tau_tail*ddt(x);

        // slow mirror, in units of IKRUM/2
        I(slow) <+ tau_slow*ddt(V(slow)) + V(slow) - tanh(x);

        // discriminator: the input pair's difference low-passed, then a state from 0 to 1
        // Its trips lie near VTH + v_trip and v_hysteresis below that, offset by the width of the drive.
        I(pre) <+ tau_p*ddt(V(pre)) + V(pre) - (V(out) - V(vth));
        drive = V(pre) - v_trip + v_hysteresis*V(state);
        I(state) <+ tau_d*ddt(V(state)) + V(state) - 0.5*(1 + tanh(drive/v_width));
        V(hit) <+ v_high*0.5*(1 + tanh((V(state) - 0.5)/0.05));
    end
endmodule
