Verilog-A model
===============

``model/channel.va`` describes the channel from IN to HIT for OpenVAF (``make model`` writes
``build/model/channel.osdi``). It is used where a transistor run would be too long: the S-curve, the count
rate and, later, the column. A deck loads it with ``pre_osdi`` in its ``.control`` section and places it as
``nchannel in vcal test vbl vth out hit channel`` with a ``.model channel channel_model`` card.

Equations
---------

The amplifier integrates the charge that leaves IN, less what the reset returns, on a state U, and OUT
follows U through the rise pole:

.. code-block:: text

   Cf * dU/dt   = i_in - i_return * r - i_return * slow_gain * s
   tau_r * dOUT/dt = U - OUT

The reset reads the lagged OUT, as the sense device does, through x = (OUT - VBL - v_offset) / v_slope,
where v_slope is 2nUT. In the circuit the Krummenacher pair's tail node shares IKRUM between the sense and
reset devices, so the return r is a state of its own. It settles to tanh(x), the classic reset law, but it
follows OUT with the tail's time constant, and the sense device's gate capacitance kicks it on fast edges:

.. code-block:: text

   tau_tail * dq/dt = 1 - exp(q) * (1 + exp(-2x)) / 2 + 2 * kick * tau_tail * dx/dt,   r = exp(q) - 1

The slow mirror holds the DC balance. Its share s follows tanh(x) with tau_slow, so a long input current
is carried by both halves of the pair. The injection capacitor couples the switched plate (VCAL while TEST
is high) into IN, and the 50 fF sensor sits on IN in the decks, as in the transistor benches.

The discriminator has no events. Its input difference OUT - VTH goes through the pair's pole tau_p, and a
state h from 0 to 1 follows a steep function of that difference plus v_hysteresis times h, with tau_d. The
feedback of h makes the state bistable, so the falling trip lies below the rising one. HIT is a smooth
function of h, and hits are counted afterwards from its rising edges.

Parameters
----------

``python3 benches/model.py`` (the ``model`` bench) simulates the blocks at the corner through signoff's
header and cells, so that the core is the extracted one, and writes ``channel_model.inc`` and
``model_parameters.json`` in its run folder.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - parameter
     - run (deck in ``benches/model``)
     - how
   * - cf, tau_r, v_slope, tau_tail, kick, slow_gain, tau_slow
     - ``closed_loop.sp``: the core with its loads, AC current into IN, OUT from 100 Hz to 300 MHz
     - least-squares fit of the model's small-signal 1/H from 1 kHz to 30 MHz
   * - i_return
     - ``held_input.sp``: IN held at its operating point, OUT forced 0.25 V up and down
     - current into IN 350 to 400 ns after each step, corrected for the slow mirror's drift
   * - cinj
     - ``held_input.sp``: unit AC on VCAL with TEST high
     - imaginary part of the IN current at 1 MHz
   * - v_trip, v_hysteresis
     - ``discriminator.sp``: bias, discriminator and trim DAC at code 16, OUT ramped at 1 mV/us through both
       trips, VTH at the baseline plus the peak of 450 e-
     - solved so that the model's own trips equal the measured ones
   * - tau_p, tau_d
     - ``discriminator.sp``: OUT stepped from 30 mV below VTH to 30 mV and to 6 mV above it
     - solved so that the model's delays to HIT equal both measured delays
   * - noise_sigma
     - ``benches/noise.sp`` (ENC estimated from .noise) and a model run with a unit noise current
     - Gaussian current at IN, held for 5 ns (trrandom, seeded), scaled so that the model's OUT noise over
       its own gain at 450 e- equals that ENC

The transistor reference is ``benches/core_gain.sp``, the charge gain of the extracted core at 1656 e-.
Both it and ``benches/noise.sp`` run as signoff runs them, with the corner's header and cells in place of
their own includes. The model's gain comes from ``model_pulse.sp`` with the noise source off.

Figures
-------

From ``python -m kaipixelcounter.scurve --vcal 0.010:0.100:0.001 --pulses 100 --corner C`` at each corner,
which ran the model bench through ``signoff sim`` first (build/scurve/C, in ``make plots`` on the design
of commit c28b2b8 with the sampled reset balance, 2026-12-23 22:56 UTC):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - charge gain at 1656 e-, extracted core (uV/e-)
     - 69.91
     - 64.87
     - 74.55
   * - charge gain at 1656 e-, model (uV/e-)
     - 71.68
     - 67.41
     - 76.01
   * - gain error (limit 5%)
     - 2.53%
     - 3.92%
     - 1.96%
   * - cf (fF)
     - 1.896
     - 1.992
     - 1.823
   * - tau_r (ns)
     - 16.98
     - 16.52
     - 18.14
   * - i_return (nA)
     - 1.552
     - 1.533
     - 1.612
   * - v_slope (mV)
     - 66.8
     - 59.5
     - 80.2
   * - tau_tail (ns), kick
     - 94.3, 0.147
     - 89.6, 0.160
     - 102.2, 0.125
   * - tau_slow (us), slow_gain
     - 19.13, 1.008
     - 18.80, 1.013
     - 19.96, 0.997
   * - baseline less VBL (mV)
     - -0.94
     - -0.50
     - -1.62
   * - cinj at 1 MHz (fF)
     - 2.002
     - 2.126
     - 2.148
   * - rising trip less VTH, hysteresis (mV)
     - 0.77, 12.73
     - 0.30, 11.05
     - 1.52, 14.83
   * - delay to HIT for 30 mV and 6 mV (ns)
     - 20.9, 40.8
     - 17.0, 30.0
     - 25.4, 51.7
   * - ENC estimated from .noise (e- rms)
     - 66.1
     - 64.1
     - 70.1
   * - S-curve threshold (e-)
     - 401.9
     - 384.9
     - 430.4
   * - S-curve noise (e- rms)
     - 63.0
     - 56.3
     - 67.4
   * - S-curve fit residual (rms of the hit fraction)
     - 0.013
     - 0.013
     - 0.014

The model reads 2.0 to 3.9% high. Its amplifier is linear, while OUT of the transistors is compressed at
the top of its range (the gain ratio of the pulse bench), which fits the error being largest at ss, where
the range is smallest.

The S-curve threshold lies below the 450 e- at which VTH is set, because every VCAL pulse starts with the
rising edge's charge of the other sign. That pulse's return overshoots the baseline, and OUT still stands a
few mV high when the falling edge injects the hit 250 ns later. The noise of the S-curve lies 4 to 12%
below the ENC estimate.

The count rate bench (``benches/rate.py``) takes the dead time as the time over threshold of a single
1656 e- pulse, 267.8 ns at tt, and sends 3000 Poisson arrivals at each of 0.1 to 1.0 times 1/tau. On the
model of commit da5245f the counted rate lay within 6.5% of Nin*exp(-Nin*tau) (``signoff sim ... rate
--corner tt``), and above it from 0.4/tau on. On the present model, characterised on the extracted core
with the sampled balance, it lies within 5.3% up to 0.8/tau and 11.3% below the law at 1/tau (tau = 268.1
ns, ``.ci/run`` on commit 7130585), against the stretch limit of 10%. The cause was not looked for.

Limits of the model
-------------------

- At ff and 70 C the injection's midpoint device leaks, so Cinj falls from 3.09 fF at 100 kHz to 1.83 fF
  at 10 MHz (2.03 to 1.98 fF at tt). The model's single capacitor takes the 1 MHz value.
- The discriminator's trips are static ones. Its overdrive dependence is that of one pole and a state, fitted
  to two delays.
- There is no output clip, and the amplifier has one pole.
