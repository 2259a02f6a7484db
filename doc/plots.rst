Datasheet plots
===============

The plots below come from one run of ``make plots`` on the design of commit c28b2b8, with the extracted
core and its sampled reset balance, from 22:38 to 22:56 UTC on 2026-12-23, and the plot script run again at
23:02 UTC once matplotlib was installed. That run is ``signoff sim
signoff/kaipixelcounter.toml pulse noise trim --corner tt,ss,ff -j 3 --out build/signoff/plots``, then
``python -m kaipixelcounter.scurve --corner CORNER --out build/scurve/CORNER`` at tt, ss and ff, then
``scripts/plots.py`` on both. The figures in the plots are the benches' own, and they agree with the
Results table of the README.

Amplifier output
----------------

.. image:: pulse_output.png

OUT less its baseline for the 1656 e- sensor pulse of the pulse bench, which writes OUT with ``wrdata``
(``pulse_out.txt`` in each run folder). The baseline is the bench's own ``baseline_v``, the mean of OUT
from 0.8 to 0.99 us. Every corner is shown at 70 C and 1.08 V, where the gain and width rows are at their
worst, so the three curves differ by process alone. The peak is 103.7 mV at ss, 108.3 mV at tt and
113.8 mV at ff, about 60 ns after the charge pulse starts, and the reset undershoots by 4.7 to 5.6 mV near
500 ns.

Noise
-----

.. image:: enc.png

ENC of the noise bench at each of its crossings. It is an estimate, the output noise of ``.noise`` from
10 kHz to 1 GHz divided by the transient charge gain at 450 e-, because the transistors make no noise in
the transient. The dashed line is the 80 e- limit of the ``enc`` row. The ENC lies between 61.6 and 72.7 e-,
and it is set mainly by temperature.

Threshold trim
--------------

.. image:: trim_threshold.png

Threshold of each of the 30 fixed-seed mismatch samples of the trim bench, at trim code 16 (before) and at
the code that the trim search chose (after), with the 450 e- target dashed. Each sample has its own
position across a strip, in the order of its number. The spread (sigma over the 30 samples) goes from 58.2
to 65.1 e- before trim to 6.9 to 7.3 e- after.

S-curve on the model
--------------------

.. image:: scurve.png

Hits per pulse of the Verilog-A model at each corner as VCAL is stepped from 10 to 100 mV in 1 mV steps,
100 pulses a step at 2 MHz, with the model's input noise set to the corner's ENC estimated from .noise, and
the fitted error function. The charge is VCAL times the injection capacitance that the model bench measures
at the corner. The 50% points lie at 402, 385 and 430 e- at tt, ss and ff, below the 450 e- threshold (dashed)
that the channel decks set, because each VCAL pulse's rising edge leaves OUT above its baseline when the
falling edge injects 250 ns later. The fitted noise is 63, 56 and 67 e-, against ENC estimates of 66, 64 and
70 e- (doc/model.rst).

The plots are made again by ``make plots``, which needs matplotlib. If a file of the run is missing or
garbled, ``scripts/plots.py`` lists it and writes no plot.
