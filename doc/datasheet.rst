kaipixelcounter datasheet
=========================

kaipixelcounter is one single-photon-counting channel of an industrial X-ray line-scan chip on IHP
SG13G2. A 50 fF silicon sensor delivers the charge of a photon to IN. A gain-boosted charge-sensitive
amplifier turns it into a pulse of about 70 uV/e- on OUT, and a Krummenacher constant-current reset brings
OUT back to the baseline VBL in under 310 ns. A discriminator compares OUT with the global threshold VTH,
which each channel trims with a 5-bit current DAC, and every hit advances one of two 15-bit LFSR counters
while the other is read out on the serial chain. A switched MIM capacitor injects test charge from VCAL,
so that the production tester can measure each channel's threshold and noise with an S-curve.

.. image:: core_layout.png

The drawn core (amplifier, reset and injection) measures 91.2 x 28.7 um. The bias, discriminator, trim
DAC and counter logic are simulated from their schematics and the synthesised netlist, and the on-chip
decoupling (20 pF on VDDD, 10 pF on VDDA, 1 pF each on VTH and VBL) belongs to the channel.

Typical figures
---------------

These are the figures at tt (1.20 V, 27 C) unless a range is given. The ranges cover tt, ss (1.08 V, 0 C)
and ff (1.32 V, 70 C), each at 0 and 70 C and at 1.08 and 1.32 V.

=============================================  ==========================  ===========================
quantity                                       figure                      condition
=============================================  ==========================  ===========================
charge gain                                    63.4 to 75.7 uV/e-          1656 e-, 50 fF at IN
output above 10% of its peak                   243 to 309 ns               1656 e-
ENC, estimated from .noise                     58.9 to 69.7 e- rms         50 fF at IN
threshold dispersion after trim                7.0 to 7.7 e- rms           30 mismatch samples a corner
analog power                                   15.9 uW                     tt, quiet, no clock running
input rate of the highest count rate           1/tau, 3.7 MHz              tau = 268 ns at tt, model
=============================================  ==========================  ===========================

Pins
----

==================================  ====================================================================
pin                                 function
==================================  ====================================================================
VDDA, VDDD                          analog and logic supplies, 1.08 to 1.32 V each, each on its own bond
GND                                 ground of both domains, one shared bond
IN                                  sensor input
IBIAS                               bias current, 1 uA into the pin
IKRUM                               reset current, 3 nA drawn out of the pin
VBL                                 baseline, 0.6 V
VTH                                 global threshold, about 31 mV above VBL, the peak of a 450 e- pulse,
                                    where the smallest charge that fires is 477 to 492 e-
VCAL                                injection line, rests at 0 V, the falling edge injects
TEST                                connects the injection capacitor to VCAL while high
CLK                                 shift clock, up to 50 MHz
SEL                                 selects the counter that counts (A while low)
CFG                                 shifts the trim register while high, both counters hold
RST_N                               clears both counters to 0 and sets trim code 16 while low
SIN, SOUT                           serial chain in and out, most significant bit first
==================================  ====================================================================

Operating conditions
--------------------

==================================  ==========================  ==========================================
quantity                            range                       note
==================================  ==========================  ==========================================
VDDA, VDDD                          1.08 to 1.32 V              independent of each other
temperature                         0 to 70 C
IBIAS                               1 uA                        chosen once, every figure is at this value
IKRUM                               3 nA                        chosen once, every figure is at this value
VBL                                 0.6 V
CLK                                 up to 50 MHz
SEL and CFG edges                   while CLK is low            SEL at least 6 ns, CFG at least 2 ns before
                                                                the next rising CLK edge
TEST edges                          while VCAL rests at 0 V     so the switched plate never moves
==================================  ==========================  ==========================================

Modes
-----

While CFG is low, SEL low lets counter A count hits while counter B shifts from SIN to SOUT on each rising
CLK edge, and SEL high swaps them. A counter turns from counting to shifting only after SEL has held for
seven delay cells (2.2 to 3.6 ns), so a hit that rises within that time after a SEL edge is lost and one
just before it is counted by the counter that stops. A word therefore reads back as N or N + 1 of its hits.
The counters follow the 15-bit XNOR LFSR x^15 + x^14 + 1 from the all-zero state, which is count 0, and
``kaipixelcounter.lfsr`` decodes a word. Shifting zeros in while reading clears the counter for its next
frame.

While CFG is high, both counters hold and take no hits, each rising CLK edge shifts SIN into the 5-bit
trim register, and SOUT shows its last bit, so a column is written and its old codes read back in one pass
of 5 bits a pixel. Code 16 is the untrimmed middle and a higher code lowers the threshold by about 25 e-
a step.

With TEST high the injection capacitor's plate follows VCAL, and each falling VCAL edge of 132.5 mV
injects 1656 e- at typical (2.00 fF). The rising edge injects about the same charge of the other sign.

Electrical characteristics
--------------------------

Every figure is from the extracted core in the channel, with the reset's sampled balance. Ranges are over
the crossings of each corner (0 and 70 C, 1.08 and 1.32 V). All ran by ``signoff sim`` on 2026-12-23 on the
design of commit c28b2b8: pulse, noise and trim in ``make plots`` (22:38 to 22:56 UTC), stability and
start-up at 21:35 to 21:48 UTC, firing with its rest-state nodesets at 22:01 UTC, the model at 22:27 UTC,
the channel deck at 20:52 to 21:31 UTC and the quiet deck with its two self-decaying hits at 22:40 to
23:05 UTC. The injection and rate_shift figures come from ``signoff sim`` on commit 878deeb, whose core
this design keeps, and the model's count rate from commit da5245f.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14 10

   * - quantity (limit)
     - tt
     - ss
     - ff
     - unit
     - state
   * - charge gain at 1656 e- (at least 60)
     - 65.4 to 70.8
     - 62.6 to 66.7
     - 68.7 to 74.6
     - uV/e-
     - met
   * - output above 10% of its peak at 1656 e- (at most 400)
     - 258 to 305
     - 270 to 315
     - 246 to 293
     - ns
     - met
   * - ENC, estimated from .noise (at most 80)
     - 62.3 to 72.1
     - 62.8 to 72.7
     - 61.6 to 71.5
     - e- rms
     - met
   * - ENC, stretch (at most 45)
     - 62.3 to 72.1
     - 62.8 to 72.7
     - 61.6 to 71.5
     - e- rms
     - missed
   * - amplifier phase margin (at least 60)
     - 86.2 to 89.8
     - 87.7 to 91.1
     - 84.5 to 88.3
     - deg
     - met
   * - booster phase margin (at least 60)
     - 74.3 to 75.4
     - 73.9 to 75.1
     - 74.9 to 75.8
     - deg
     - met
   * - start-up to 2 mV (at most 1000)
     - 43 to 70
     - 29 to 73
     - 51 to 66
     - us
     - met
   * - baseline less VBL (within 5)
     - -1.04 to -0.71
     - -0.50 to -0.33
     - -2.40 to -1.62
     - mV
     - met
   * - 1656 e- gain over 450 e- gain
     - 0.963 to 1.015
     - 0.963 to 1.001
     - 0.984 to 1.038
     -
     - open
   * - counts after 64 pulses of 1656 e- (exactly 64)
     - 64
     - 64
     - 64
     - counts
     - met
   * - false hits while the other counter shifts (0)
     - 0
     - 0
     - 0
     - counts
     - met
   * - threshold margin left while the other counter shifts, VTH at a 450 e- pulse's peak
     - 376
     - 404
     - 342
     - e-
     -
   * - analog power (at most 20, tt)
     - 15.9
     - 13.1
     - 18.9
     - uW
     - met
   * - threshold dispersion before trim
     - 61.5
     - 65.1
     - 58.2
     - e- rms
     -
   * - threshold dispersion after trim (at most 35)
     - 6.9
     - 7.3
     - 7.2
     - e- rms
     - met
   * - discriminator hysteresis (at least 10)
     - 12.7
     - 11.1
     - 14.8
     - mV
     - met
   * - HIT delay after OUT crosses VTH, 1656 e-
     - 20.3
     - 17.5
     - 23.5
     - ns
     -
   * - smallest charge that fires at the calibrated VTH
     - 488
     - 477
     - 492
     - e-
     -
   * - charge of a 132.5 mV VCAL step, IN held (1656 within 3% at tt)
     - 1656
     - 1763
     - 1584
     - e-
     - met
   * - threshold after 40 hits of 1656 e- at 2 MHz, less a lone 450 e- hit's (within 35)
     - 66
     - 69
     - 91
     - e-
     - open
   * - model charge gain against the transistors (within 5)
     - 2.53
     - 3.92
     - 1.96
     - %
     - met
   * - S-curve on the model, 50% point and noise
     - 402, 63
     - 385, 56
     - 430, 67
     - e-
     -

The ENC is referred to the charge gain at 450 e-, the threshold. The stretch ENC of 45 e- is missed at
every corner, mainly through the reset's own shot noise and the slow mirror. The gain at 1656 e- is up to
3.7% below the gain at 450 e- at 1.08 V, because OUT's headroom towards VDDA is short for a 120 mV pulse,
and up to 3.8% above it at 1.32 V; three changes of the load and cascode bought no range, so the row
stays open (doc/failures.rst). The
model's count rate follows Nin exp(-Nin tau) within 5.3% up to Nin = 0.8/tau at tt and falls 11.3% below
it at Nin = 1/tau, against the stretch limit of 10% (``.ci/run`` on commit 7130585, tau = 268 ns).

The counter logic passes its self-checking Icarus bench with no failure and no unknown output after reset,
on the RTL and on the synthesised netlist, and the kit's stock OpenROAD flow routes it with no violation
and 1.14 and 0.24 ns of setup and hold slack at the slow corner and 1.57 and 0.15 ns at the fast one, with a
5% derate (``signoff sim ... flow logic`` on commit 52d18a4).

Plots
-----

.. image:: pulse_output.png

.. image:: enc.png

.. image:: trim_threshold.png

.. image:: scurve.png

``make plots`` makes them from one run of the pulse, noise and trim benches and the model's S-curves
(doc/plots.rst names that run). The pulse plot shows each corner at 70 C and 1.08 V, where gain and width
are at their worst.

Tester procedures
-----------------

S-curve. Set VTH at the wanted threshold, TEST high, and load the channel with no sensor charge. Step VCAL
from 10 to 100 mV in 1 mV steps and send 100 pulses a step at 2 MHz, each 250 ns high with 1 ns edges,
reading the count after each step. The injected charge is VCAL times Cinj, 12.50 e-/mV at tt (2.00 fF),
13.31 e-/mV at ss and 11.96 e-/mV at ff (``injection`` bench, IN held at its operating level and OUT at
VBL). An error function fitted to the hit fraction gives the threshold
(its 50% point) and the noise (its sigma). On the model, ``python -m kaipixelcounter.scurve --vcal
0.010:0.100:0.001 --pulses 100 --corner ss`` does the same. Note that with VTH at the peak of a 450 e-
pulse the 50% point of the model's VCAL S-curve lies 20 to 65 e- below 450 e- (402, 385 and 430 e- at tt,
ss and ff, ``make plots`` on commit c28b2b8), because each pulse's rising edge leaves OUT above its
baseline when the falling edge injects 250 ns later. That after-effect grows with VCAL, so at a threshold
well above 450 e- the 50% point lies further below it than these figures. The offset was not measured on
the transistors.

Trim. Measure each pixel's threshold at code 16 (after reset), then turn the thresholds into codes with
``python -m kaipixelcounter.trim FILE --step STEP``, where STEP is the measured trim step in e- (about 25
e-) and FILE holds one threshold a line. Codes beyond 0 to 31 are clamped and flagged. Write the codes with
CFG high, 5 bits a pixel, the code of the pixel nearest SOUT first, and read back the codes of the former
pass on SOUT at the same time. In the fixed-seed mismatch run the trimmed spread is 6.9 to 7.3 e- rms
with each pixel's code found by measuring it at the codes around its target and keeping the nearest (the
trim bench's search). One step for every pixel, as above, leaves a somewhat larger spread, because the
steps of the binary-weighted DAC are not all equal; that spread was not run on these samples.

Limits of this release
----------------------

- Threshold under count rate: the reset's slow mirror would settle to the mean signal current, so its
  balance is sampled only while SAMPLE is high, between hits. Under a steady train of 1656 e- hits at
  2 MHz the threshold still reads 66, 69 and 91 e- high at tt, ss and ff after 40 hits (``rate_shift``
  bench), against 151, 141 and 177 e- without the sampling and a budget of 35 e-, because the steering
  nodes of the drawn core couple through long tracks. The schematic of the same circuit reads -12 to
  -17 e-.
- Output range at 1.08 V, as above.
- Charge of the other sign: SAMPLE stays high while OUT swings below its baseline, so the slow mirror
  follows a negative excursion. A 132.5 mV VCAL rising edge with OUT at rest drove OUT 44 mV above its
  baseline 340 ns later at tt, past a 450 e- threshold, and HIT fired with no charge (a cut of the
  channel deck, doc/failures.rst). Raise VCAL only shortly before a falling edge, as the S-curve
  procedure does: the channel deck's first pulse, 250 ns high after VCAL rests, counts once.
- On the former core the injection capacitance at ff and 70 C depended on the time scale of the VCAL step
  (3.09 fF at 100 kHz, 2.12 fF at 1 MHz, 1.83 fF at 10 MHz, the model's characterisation), so the S-curve's
  charge calibration at that corner holds for the 2 MHz pulse train only. It was not measured again on
  the present core.
- The channel deck takes 20.7 to 22.6 min of CPU a corner in ``.ci/run`` on commits 7130585 and 8b581e0
  against the plan's 20 min, with its windows placed from pulse 5's HIT edges; the quiet deck 8.3 to 10.2
  min against 10 min.
