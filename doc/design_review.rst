Design review
=============

The plan was read by reviewers who had no part in it and had only the specification, the plan, the locked
limits and the tool notes in hand. They worked cases by hand and with small integrations of the plan's own
equations, and reported each fault together with the case that shows it. Each finding was fixed in the plan
before the first circuit was drawn, and no limit of the specification was eased. A second reading of the
plan later added the cases R2-1 and R2-2, which were checked by simulation on the first cut.

The last column gives the state on the first cut, with the run that gave it. No block is drawn yet, so
every figure is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 24 16 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - Ballistic deficit. The reset runs at full current before the peak, so at ss with a 12 to 18 ns rise
       and 2 nA a 1656 e- hit loses 19 to 24% of its charge, and the gain falls to 64 to 69 uV/e- before
       extraction.
     - Takes the margin of the charge gain row
     - Budget worked from the reset law, Cf of about 1.4 fF as a series MIM pair, input branch up to 8 uA.
       The first cut has Cf = 1.30 fF.
     - ``charge_gain`` at every corner and both ends of temperature and supply; ``pulse`` prints rise_ns
     - Met: 69.5 to 83.3 uV/e- over the twelve crossings (pulse bench, schematic). rise_ns is 17 to 25 ns
       as a 10-90% time.
   * - 2
     - A Krummenacher mirror at 1 nA has a 0.3 to 0.7 us gate pole, slower than the loop, so only half the
       pair restores at first and the width reaches 389 ns at 70 C and wcs.
     - Takes the margin of the width row, blocks the model's agreement
     - Classic form: the reset device feeds IN directly, the other half returns through a deliberately slow
       mirror (pole about 15 us), IKRUM 3 nA.
     - ``pulse_width``; ``pulse`` prints undershoot_mv; ``model_gain_match``
     - Met: width at most 343 ns (ff, 70 C, 1.08 V), undershoot under 3.6 mV. The model row is pending.
   * - 3
     - The planned model fed its reset from the integrator state, ahead of the rise pole, and read 4.5 to
       6.3% low against the circuit.
     - Blocks the model's agreement
     - The model's reset reads the lagged OUT, with the rise time taken from the transistors at each
       corner.
     - ``model_gain_match`` at every corner
     - Open: the Verilog-A model is not built yet (pending).
   * - 4
     - One minimum MIM for Cinj is 2.13 fF, so a 132.5 mV step injects 1762 e- and every figure a tester
       reports in electrons is 6.4% off.
     - Requirement conflict
     - Cinj = 2.00 fF at typical: the minimum MIM in series with a 35 fF MIM, the midpoint held by an off
       NMOS.
     - ``pulse`` prints inj_e, the charge of a 132.5 mV step
     - 1655.5 e- in the injection cell's own test at tt, 1636 e- (-1.2%) in the pulse bench's charge meter
       at tt. The pulse bench reads 1612 e- (-2.7%) at tt, 0 C and 1.08 V, outside the 2% aimed for. The
       cap corners give 1785 e- (wcs) and 1484 e- (bcs).
   * - 5
     - Every injection has a return edge of the other sign. With the baseline at 0.5 V, OUT is driven below
       its linear range at ss, 1.08 V and 0 C, later pulses shrink and pulse 2 can be lost.
     - Can block the count row at ss
     - Linear range of 150 mV each side of VBL, VBL = 0.6 V, the VCAL waveform stated.
     - ``count_64`` at every corner; ``channel`` prints OUT minimum and maximum and the peaks of pulses 2 to
       64 against pulse 1
     - Met: 64 of 64 at tt, ss and ff (``signoff sim ... channel`` at each corner, 18:52 UTC). OUT stays
       between 0.460 and 0.761 V at tt, 0.456 and 0.754 V at ss, 0.491 and 0.777 V at ff; the peaks of
       pulses 2 to 64 lie 6.7 to 7.6 mV below pulse 1's at tt (0.7538 to 0.7547 against 0.7614 V), 7.5 to
       9.0 mV at ss and 12.3 to 13.7 mV at ff.
   * - 6
     - A SEL swap while HIT is high gives the counter that takes over a rising clock edge, so it counts a hit
       that the other counter already counted.
     - Breaks the no-false-hits requirement
     - Latch clock gates (sg13g2_lgcp_1) whose enables move only while their clock is low.
     - Directed Icarus test: swaps while HIT is high and while it rises, both directions, on the RTL and the
       synthesised netlist
     - Met: 71 of 71 checks pass, no added count, no lost hit outside the swap (``make logic-test``).
   * - 7
     - TEST falling while VCAL rests high moves the switched plate and injects a full hit.
     - Blocks the count and quiet rows for a tester that toggles TEST in a frame
     - VCAL rests at 0 V and TEST changes only while it rests.
     - ``channel`` toggles TEST once inside the frame and still expects 64
     - Met at tt, ss and ff: the channel bench toggles TEST at 17.33 us, while VCAL rests after pulse 33,
       and reads 64 (same runs as finding 5).
   * - 8
     - Counting while the other counter shifts was never simulated, and a slow trailing edge sits near VTH
       long enough for a readout edge to fire HIT twice. The quiet row had no positive control, since a
       stuck SOUT also reads count 0.
     - Process risk in normal operation
     - Hysteresis of 10 to 15 mV on the falling threshold. The channel bench shifts the other counter during
       the pulse train. The quiet bench preloads a nonzero word, reads it back, and checks the shifted
       pattern on SOUT.
     - ``count_64`` and ``no_false_hits`` at every corner
     - Hysteresis 10.8 to 14.2 mV (discriminator test, tt, ss, ff). The channel bench shifts one word
       across pulse 1's HIT rising and falling edges and counts 64 at tt, ss and ff; a word on every period
       would cost hours of CPU (about 240 time points a clock cycle). The quiet bench reads its preload back
       unchanged (0 counts) with no SOUT pattern error at tt.
   * - 9
     - The threshold was set from 450/1656 of the 1656 e- peak, but the gain at 450 e- is 6% lower and a
       fixed VCAL step injects 1506 to 1809 e- at the cap corners, so the quiet row ran at 409 to 492 e-.
     - A binding row judged at the wrong condition
     - VTH = baseline + the peak of exactly 450 e- injected as a sensor current.
     - ``no_false_hits`` at every corner
     - Done in both whole-channel decks: 450 e- gives 36.2 mV at tt (quiet bench, calibration run).
   * - 10
     - CI time. The rows as first planned meant about 210 runs and 35 min on 8 cores, and a whole-channel
       operating point that silently fell back to a transient would leave the IKRUM pin uncharged.
     - Process risk
     - Crossings only at the range ends, short decks, one ngspice session per trim sample. The whole-channel
       decks fail unless the IBIAS and IKRUM pin voltages at t = 0 equal their settled values.
     - CI time printed by ``.ci/run``; the operating-point check in the channel and quiet post-processing
     - The operating-point check runs in both decks and passed at tt (0 mV on both pins). The quiet bench
       took 14 min at tt against the planned 10 min, with a clock cycle at about 6 s of CPU, so it shifts
       four words and the channel bench one. The channel bench took 37, 39 and 25 min at tt, ss and ff
       against the planned 15 min (``signoff sim``, four runs at once; doc/failures.rst). ``.ci/run``
       prints its own run time.
   * - 11
     - The noise budget under-counted the reset's shot noise and the load's noise, 46 to 48 e- at tt and up
       to 62 e- worst.
     - Takes margin; the 45 e- stretch row is likely out of reach
     - Budget re-worked, load gm at most 0.3 of the input gm.
     - ``enc`` at every corner; ``noise`` prints its largest contributors
     - Met: 61.5 e- at tt, 71.1 e- worst (ff, 70 C, 1.08 V), estimated from .noise and referred to the gain
       at 450 e-. Divided by the 1656 e- gain the worst reads 81.1 e-. The load gm is 0.35 to 0.37 of the
       input gm, above the 0.3 aimed for. The 45 e- stretch row is missed.
   * - 12
     - A 1 GOhm shunt at the IKRUM pin takes 15 to 22% of the reset current, and the trim range fell short of
       4 sigma.
     - Takes margin; minor
     - Bench current sources have 100 GOhm at the pin. Trim LSB about 25 e-.
     - ``pulse_width``; ``dispersion_trimmed``
     - LSB 23 to 27 e- (trim bench). At ss the 28 samples that ran trim to 7.7 e- rms from 85.5 e-, but
       one or two samples a corner stop in DC convergence, so the row is open.
   * - R2-1
     - A SEL swap during a 150 ns hit: the read counter's HIT gate keeps its enable until HIT falls, so its
       clock stays high and up to seven CLK edges are masked. It shifts about 8 times, and the word read and
       every word behind it in the chain are wrong.
     - Breaks readout
     - Each counter is clocked by a pulse made from the HIT rising edge (5 delay cells, 1.5 to 2.3 ns), and
       a SEL edge must come at least 6 ns before the next CLK rise.
     - Rows ``readout_during_hit`` and ``readout_during_hit_max`` of the project's configuration (Icarus,
       RTL and netlist); ``make logic-smoke`` on transistors at tt, ss and ff
     - Met: exactly 15 shifts with SEL rising 60, 1 and 0.2 ns after HIT; the transistor smoke run reads the
       right word at tt, ss and ff.
   * - R2-2
     - With an NMOS Krummenacher pair the reset device's drain is IN and its source VBL less a Vgs, so at
       ff, 70 C and 1.32 V the pair has no headroom, the reset device conducts backwards during a hit and
       the restoring current is no longer limited to IKRUM/2.
     - Breaks the defining block at a corner
     - PMOS pair, the reset device sourcing into IN, an NMOS slow mirror sinking the balance current.
     - Rows ``krummenacher_tail_headroom`` and ``krummenacher_reset_headroom`` of the project's configuration
       (at least 100 mV through both pulses, every corner and crossing)
     - The case held for the NMOS pair: its reset device reached -52 mV at ss, 1.08 V and 0 C, and at ff,
       70 C and 1.32 V the loop collapsed. With the PMOS pair the tail keeps 144 mV at ss, 1.08 V and 0 C
       and the reset device at least 400 mV (pulse bench).
