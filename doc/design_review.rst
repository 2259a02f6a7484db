Design review
=============

The plan was read by reviewers who had no part in it and had only the specification, the plan, the locked
limits and the tool notes in hand. They worked cases by hand and with small integrations of the plan's own
equations, and reported each fault together with the case that shows it. Each finding was fixed in the plan
before the first circuit was drawn, and no limit of the specification was eased. A second reading of the
plan later added the cases R2-1 and R2-2, which were checked by simulation on the first cut. The review of
the first cut, which ran the whole channel and read every cell, bench and the logic, added R3-1 to R3-10,
and the review of the drawn core in the channel added R4-1 to R4-4.

The last column gives the state with the run that gave it. The core (amplifier, reset and injection) is
drawn and every bench simulates its extraction; the other blocks are schematics with estimated wire
loads. The short benches were run by ``signoff sim`` at tt, ss and ff at 00:25 to 00:33 UTC on
2026-12-23, on the design of commit 8d319dc.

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
     - Met: 63.4 to 75.7 uV/e- over the twelve crossings (pulse bench, extracted core). The layout's
       capacitance across the feedback pair costs about 10% against the schematic.
   * - 2
     - A Krummenacher mirror at 1 nA has a 0.3 to 0.7 us gate pole, slower than the loop, so only half the
       pair restores at first and the width reaches 389 ns at 70 C and wcs.
     - Takes the margin of the width row, blocks the model's agreement
     - Classic form: the reset device feeds IN directly, the other half returns through a deliberately slow
       mirror (pole about 15 us), IKRUM 3 nA.
     - ``pulse_width``; ``pulse`` prints undershoot_mv; ``model_gain_match``
     - Met: width at most 309 ns (ss, 70 C, 1.08 V, extracted core). The model's slow mirror holds its share
       with 18.7 to 19.9 us, and its gain agrees within 3.6% (see finding 3).
   * - 3
     - The planned model fed its reset from the integrator state, ahead of the rise pole, and read 4.5 to
       6.3% low against the circuit.
     - Blocks the model's agreement
     - The model's reset reads the lagged OUT, with the rise time taken from the transistors at each
       corner.
     - ``model_gain_match`` at every corner
     - Met: 2.45, 3.56 and 1.87% at tt, ss and ff (``signoff sim ... model`` run by the S-curve command,
       commit da5245f). With the tanh law alone on the lagged OUT the model read low, at ff by more than
       5%, so it also carries the Krummenacher pair's tail node (``doc/model.rst``).
   * - 4
     - One minimum MIM for Cinj is 2.13 fF, so a 132.5 mV step injects 1762 e- and every figure a tester
       reports in electrons is 6.4% off.
     - Requirement conflict
     - Cinj = 2.00 fF at typical: the minimum MIM in series with a 35 fF MIM, the midpoint held by an off
       NMOS.
     - ``pulse`` prints inj_e, the charge of a 132.5 mV step
     - In the layout the small MIM's TopMetal1 landing adds about 0.94 fF across it, so the pair is sized on
       the extracted core: 2.02 fF from VCAL to IN at tt (1671 e- for 132.5 mV), 1.91 fF at bcs and 2.12 fF
       at wcs (.ac with IN held). The schematic cell alone gives 1.64 fF.
   * - 5
     - Every injection has a return edge of the other sign. With the baseline at 0.5 V, OUT is driven below
       its linear range at ss, 1.08 V and 0 C, later pulses shrink and pulse 2 can be lost.
     - Can block the count row at ss
     - Linear range of 150 mV each side of VBL, VBL = 0.6 V, the VCAL waveform stated.
     - ``count_64`` at every corner; ``channel`` prints OUT minimum and maximum and the peaks of pulses 2 to
       64 against pulse 1
     - On the schematic core, before the core was drawn, met: 64 of 64 at tt, ss and ff (``signoff sim ...
       channel`` at each corner, 2026-12-22 18:52 UTC); on the extracted core see R3-1. OUT stays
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
     - Met: 58.9 to 69.7 e- (worst ss, 70 C, 1.08 V) on the extracted core, estimated from .noise and
       referred to the gain at 450 e-. The load gm is 0.35 to 0.37 of the input gm, above the 0.3 aimed
       for. The 45 e- stretch row is missed.
   * - 12
     - A 1 GOhm shunt at the IKRUM pin takes 15 to 22% of the reset current, and the trim range fell short of
       4 sigma.
     - Takes margin; minor
     - Bench current sources have 100 GOhm at the pin. Trim LSB about 25 e-.
     - ``pulse_width``; ``dispersion_trimmed``
     - Met: LSB 20 to 30 e-; 30 of 30 samples trim to 7.0, 7.7 and 7.5 e- rms at tt, ss and ff from 83.5,
       89.0 and 78.6 e- (trim bench on the extracted core, ``signoff sim ... trim --samples 30``, 00:25 to
       00:45 UTC).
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
   * - R3-1
     - The whole channel stops with a time step too small at HIT edges, which the bench does not place and
       which the simulator reaches with steps of several ns. No count existed at any corner.
     - Blocks every whole-channel row
     - Breakpoint windows (a 0.5 ns comb that loads nothing) wherever HIT can switch, in the channel and
       quiet decks, and a 65th VCAL edge so that no HIT edge falls by the reset's own decay.
     - ``typ_count``, ``count_64`` and ``no_false_hits`` at tt, ss and ff; a tightened rerun of each deck
       at tt
     - Met: on the extracted core the channel counts 64 and the quiet deck 0 at tt, ss and ff in ``.ci/run``
       on commit 81f2908 (09:00 to 09:29 UTC). Tightened at tt, the channel deck (a 0.25 ns comb, a 5 ns
       largest step) counted 64 in 89,390 time points against 59,643, and the quiet deck (default chgtol,
       a 2.5 ns largest step, every comb spacing halved) counted 0 in 39,667 against 11,348. With the
       trim register and 0.25 ns corners where HIT rises, the channel deck tightened the same way counted
       64 at tt and ff in 111,039 and 112,505 points (``signoff sim`` on commit 16897da).
   * - R3-2
     - The supply network rings: each clock edge excites 1 nH against 20 pF at about 1.1 GHz with a Q near
       3.5, the simulator follows every ring, and chip ground moves by 2.7 mV at a counter clock edge.
     - Costs CPU; takes threshold margin in the quiet row
     - Weighed on the quiet deck, which now prints the chip ground's and OUT's largest excursions and the
       margin left to the 450 e- threshold.
     - ``quiet`` prints gnd_excursion_mv, out_excursion_mv and threshold_margin_e at every corner
     - Weighed and not taken: with rsil in series with each decoupling MIM the quiet frame stopped at
       1.26 us at tt, and on cuts with three quarters of VDDD's decoupling damped the step grew onto a CLK
       edge and stopped, while chip ground's first swing stayed at 4.8 to 5.0 mV (doc/failures.rst).
       Undamped, chip ground stays within 4.7, 2.9 and 8.0 mV of bench ground at tt, ss and ff while the
       other counter shifts, and OUT within 2.2, 1.5 and 4.2 mV of its baseline, which leaves 420, 428 and
       394 e- of the 450 e- threshold (quiet bench in ``.ci/run`` on commit 81f2908).
   * - R3-3
     - The trim search swept VTH by DC through the discriminator's hysteresis fold, and 3 of 90 samples
       failed to converge there. It also trimmed toward VBL + 450 x 73 uV, about 130 e- at ff, where the
       baseline sat 22 mV high.
     - Blocks the dispersion row; trims to the wrong threshold
     - VTH at each corner from a mismatch-free run (baseline plus the peak of exactly 450 e-), and a search
       that needs no DC solution on the fold.
     - ``dispersion_trimmed`` at tt, ss and ff over 30 samples each
     - Met: 30 of 30 samples give a value at each corner, trimmed thresholds 436 to 462 e- (same runs as
       finding 12).
   * - R3-4
     - The baseline stood 22 mV above VBL at ff and 70 C (the slow mirror's thin-oxide diode at 27 mV, under
       4 kT/q), a threshold drift of about 260 e- over temperature.
     - Moves every threshold with temperature
     - Thick-oxide slow mirror, 2/4 um.
     - Project row ``baseline_offset`` (within 5 mV of VBL) at every corner and both ends of temperature and
       supply
     - Met: 0.35 to 2.4 mV below VBL (pulse bench at tt, ss and ff, all twelve crossings).
   * - R3-5
     - At ff, 70 C and 1.08 V the 1656 e- pulse is compressed by 12% (80.5 uV/e- at 450 e- against 70.8 at
       1656 e-), since OUT tops out near VDDA - 0.35 V.
     - Takes the charge gain's margin; blocks a model without a clip
     - The pulse deck prints the ratio of the two gains. With the baseline repaired the compression is 7.5%
       at worst; three changes of the load and cascode bought no range (doc/failures.rst).
     - ``pulse`` prints gain_ratio at every crossing
     - Open: gain ratio 0.963 to 0.994 at 1.08 V and 0.996 to 1.038 at 1.32 V on the extracted core with
       the sampled balance (``signoff sim ... pulse`` at tt, ss and ff on commit c28b2b8).
   * - R3-6
     - A hit pulse within about 0.1 ns of a SEL edge clocks a counter whose mode mux has already switched,
       so it loads SIN and the word read back is corrupted (about one swap in 5000 at 2 MHz).
     - Corrupts a count
     - Each counter's mode changes only while its count gate is closed.
     - A transistor deck that sweeps a hit across both SEL edges in 20 ps steps, and the Icarus test
     - Met: 0 corrupted words over 62 steps at tt, ss and ff (``signoff sim ... sel_swap``), and also with
       the step control tightened at tt; 13 on the former logic at tt. The timed Icarus sweep finds 10 on
       the former RTL and none now. B's falling-edge race on the former logic needs cell delays that
       differ, which the Icarus models do not have.
   * - R3-7
     - The quiet row could pass with a dead hit path: nothing in the deck showed that HIT counts at the VTH in
       use, and VTH was not saved in the frame.
     - A binding row without a positive control
     - The quiet deck sends one real 1656 e- hit before the shifting, which must count, and compares VTH in
       the frame with its calibration within 1 mV.
     - ``no_false_hits`` post-processing fails when the hit is not counted or VTH moved
     - Met: the real hit counts at tt, ss and ff and VTH in the frame lies within 0.002 mV of its
       calibration (same ``.ci/run``).
   * - R3-8
     - The discriminator takes 17 ns from the VTH crossing to HIT at 1656 e-, so a hit that barely passes VTH
       fires late or not at all, and the S-curve threshold sits above the static one that the trim trims.
     - Datasheet and model figure
     - A short deck prints the delay and the smallest charge that fires at the calibrated VTH at each corner.
     - ``firing`` bench (figures only, no row)
     - Reported: 19.8, 17.1 and 22.9 ns at 1656 e- and 39.5, 31.1 and 46.4 ns at 550 e- at tt, ss and ff;
       the smallest charge that fires is 492, 479 and 496 e- (firing bench, extracted core).
   * - R3-9
     - The reset sets the noise: the slow mirror's output device, the Krummenacher tail and the reset device
       lead at ff, 70 C and 1.08 V, with ENC at 71.1 e- against 80 before extraction.
     - Takes the margin that extraction needs
     - The thick-oxide slow mirror runs at a lower gm/Id. The noise deck prints its contributors at every
       crossing.
     - ``enc`` at every corner and crossing
     - Met: 58.9 to 69.7 e- on the extracted core (noise bench, tt, ss and ff), against 57.4 to 67.4 e- on
       the schematic; the worst is now ss, 70 C and 1.08 V.
   * - R3-10
     - CI took 19 min while the channel stopped at 1.8 us; a 34 us channel run at each corner does not fit
       in 30 min at the cost of a clock edge.
     - Process risk
     - Windows of short steps only where HIT can switch, one shifted word in the channel deck, four in the
       quiet deck.
     - ``.ci/run`` prints its time; each whole-channel bench prints its CPU time through signoff
     - At the limit: ``.ci/run`` on a clean clone passed in 28 min (1664 s) on commit 7130585 and in 31 min
       (1856 s) on commit 8b581e0, with the same decks, against about 30 min, after 33 min on commit ff8b731
       and 53 min on commit 2b51864; the channel deck sets it (see R4-4).
   * - R4-1
     - Hits of one sign pull the baseline down with the count rate: under 40 hits of 1656 e- at 2 MHz a
       450 e- probe read 151, 141 and 177 e- of threshold above a 450 e- reference at tt, ss and ff, since the slow mirror settles
       to the sense current's mean, pulses included.
     - Serious: pixels under different flux differ by more than the trimmed dispersion
     - The slow mirror's balance is sampled. The discriminator sends SAMPLE low from HIT's rising edge until
       about 90 ns after its falling edge, and meanwhile the sense current goes to a dummy diode and a
       half-tail replica feeds the mirror diode. Cutting the diode off its hold capacitor was tried first
       and made it worse (doc/failures.rst).
     - ``rate_shift`` bench and project row ``threshold_shift`` (within 35 e-) at tt, ss and ff
     - Open, improved: 66, 69 and 91 e- at tt, ss and ff on the extracted core, -12 to -17 e- on the
       schematic of the same circuit (``signoff sim ... rate_shift``). The steering nodes of the drawn core
       couple through long tracks; the row is pending.
   * - R4-2
     - No transistor run lets HIT fall by the reset's own decay with the logic running, nor counts a
       near-threshold hit, and the quiet margin compared VTH's average with OUT's maximum.
     - Moderate to serious
     - The quiet deck sends a 1656 e- hit at 2.61 us and a near-threshold hit at 3.55 us while the other
       counter shifts, both left to the reset's decay, and expects two counts. The near-threshold charge is
       the firing bench's smallest firing charge plus 20 e- (508, 497 and 512 e- at tt, ss and ff). The
       windows over both falling HIT edges are placed from each hit's own fall of OUT through VTH, found by
       pausing the run every 10 ns, and the margin is the least of VTH minus OUT point by point outside
       each hit.
     - ``quiet`` at tt, ss and ff, row ``no_false_hits``
     - Met: both hits counted once and 0 false hits at tt, ss and ff, least margin 376, 404 and 342 e-,
       and the same count tightened at tt (``signoff sim ... quiet`` on the sampled balance; doc/failures.rst).
   * - R4-3
     - The drawn core's injection had no bench: the pulse deck metered a schematic injection cell 18% low,
       and the drawn capacitance came from one .ac run.
     - Moderate: the tester's electrons rest on it
     - An ``injection`` bench holds IN at its operating level and OUT at VBL by sources and integrates the
       charge of a 132.5 mV VCAL step. The pulse deck's meter is gone. The large MIM of the pair is 1.6 um
       square, sized on that bench.
     - Project row ``injected_charge`` (1656 e- within 3%) at tt; ss and ff printed
     - Met: 1656, 1763 and 1584 e- at tt, ss and ff, 12.50, 13.31 and 11.96 e-/mV (``signoff sim ...
       injection``).
   * - R4-4
     - On a clean clone the quiet deck at tt did not finish inside its 30 min time-out, twice. The frame's
       operating point, taken a second time with VTH a few mV above the baseline, failed gmin stepping and
       took minutes of source stepping, and the channel frame took 35 to 76 min.
     - Fails CI
     - Each whole-channel deck is one run whose operating point comes from Newton steps alone: VDDD is 0 V
       through it and comes up in the transient, the front end starts from its rest state at ss, VTH is
       parked and moved once the run has stopped after the calibration charge. Both decks have breakpoint
       windows after the logic's own edges and chgtol=1e-12, so a clock cycle takes 90 time points instead
       of 240. ``post.py`` refuses a log that shows gmin or source stepping.
     - ``.ci/run`` prints its time; each whole-channel bench prints its CPU and time points
     - Time-outs met: no deck needs gmin or source stepping. In ``.ci/run`` on commit ff8b731 the quiet deck
       took 7.0, 7.1 and 7.1 min at tt, ss and ff against 10 min with its two self-decaying hits (8.4 to
       10.0 min in ``signoff sim`` on a busier machine), and the channel deck 29.3, 28.7 and 27.7 min in
       57,116 to 57,877 points. The channel deck now takes each charge back 150 ns after it and places a
       10 ns window over each HIT edge of pulses 6 to 64 from pulse 5's delays: 64 of 64 at tt, ss and ff
       in 29,428 to 30,257 points, 19.3 to 20.0 min in ``signoff sim`` with four runs at once and 20.7 to
       21.5 min in ``.ci/run`` on commit 7130585 (21.0 to 22.6 min in the ones on commits 9ffd11f and
       8b581e0), against 20 min; the channel deck's CPU stays missed by up to 2.6 min (doc/failures.rst).
