Design failures
===============

Each entry is a failure met while the first cut was designed: what was seen, why, and what changed.

Amplifier and reset
-------------------

False operating point in the slow mirror
   OUT sat at VDDA after the operating point. The slow Krummenacher mirror first had its gate filtered by a
   pseudo-resistor, which left a GOhm node on which ngspice settled on a solution that was no equilibrium.
   The filter is now a MIM with a MOS capacitor on the diode node, with no resistor in the gate path.

Operating point failing at cold crossings
   At ss and 0 C gmin and source stepping failed, and the transient fallback left a wrong baseline
   (OUT between 1.07 and 1.32 V in the amplifier decks, 30 mV off in the trim bench, where HIT then started
   high). The capacitor midpoints of Cf and of the injection cell have no DC conductance worth the name.
   The amplifier and trim decks now have ``rshunt=1e12`` (under 1.5 pA at any node, against the 1.5 nA of
   the reset) and more Newton steps, and they print no figure when the baseline is away from VBL or a
   transient operating point was used. The whole-channel decks do without the shunt (see the last entry).

Slow mirror gain of 2 at ff and 70 C
   The baseline moved 32 mV above VBL and the pulse width reached 429 ns. The mirror diode ran at a Vgs of
   18 to 27 mV, under 4 kT/q, where the mirror no longer copies. Its W/L went down to 0.015 (0.15/10 um).
   A 22 mV baseline offset remains at ff and 70 C.

Reset pair with NMOS devices
   With an NMOS pair the reset device conducted backwards at the pulse peak at ss, 1.08 V and 0 C (its Vds
   was -52 mV), and at ff, 70 C and 1.32 V the loop collapsed with OUT at 0.24 V. The reset device's drain is
   IN, one input Vgs above ground, and its source is VBL less its own Vgs, which leaves nothing at those
   corners. The pair is now PMOS, with the reset device sourcing into IN and an NMOS slow mirror sinking
   the balance current.

ENC of 150 e-
   Noise of the booster reached IN through the cascode source and the input device's Cgd (a gain of
   Cgd/Cf, about 5), and the bias references' noise was mirrored 32 times. The booster sources now copy the
   load reference, the input device is narrower, the booster is slower, and pload and pbias carry 1.7 pF
   filters. Mirror devices of 20 to 30 um length also added 10% through the induced gate noise of the PSP
   model, so they are 10 um long.

Booster phase margin of 45 to 54 degrees
   A MOS capacitor on the booster output moved its crossover near 5 MHz.

Timestep too small in the start-up deck
   The 10 us supply ramp ended in a corner that rang the 1 nH bond. The ramp ends are rounded, and the
   settling time is counted from the supply's 90% point.

Thin-oxide slow mirror under 4 kT/q when hot
   Even at a W/L of 0.015 the slow mirror's diode sat at a Vgs of 27 mV at ff and 70 C (a DC operating
   point of the pulse deck), because the thin-oxide NMOS leaks nearly 1.5 nA at that corner. The copy
   then ran high and the baseline stood 22.7 mV above VBL, while it stayed within 3 mV at every other
   corner and temperature. Fix: the diode and its copy are sg13_hv_nmos, 2/4 um, at a Vgs of 0.30 to
   0.52 V. The baseline now lies 0.35 to 2.4 mV below VBL over tt, ss and ff at 0 and 70 C and at 1.08
   and 1.32 V (``signoff sim signoff/kaipixelcounter.toml pulse`` at each corner), held by the project
   row ``baseline_offset`` (within 5 mV). The pulse width at ff, 70 C and 1.08 V fell from 342 to 248 ns
   and the worst ENC from 71.1 to 67.4 e-, since the mirror's output device now runs at a lower gm/Id.
   Of the sizes tried (1/2, 2/1, 0.3/1, 0.3/5, 0.3/10, 1/4 and 2/4 um), 2/4 um gave the smallest offset
   and the most area against mismatch.

Noise taken at a transient operating point
   With the thick-oxide mirror the noise deck read 2.4 e- at ss, 1.08 V and 0 C. Gmin and source
   stepping failed, the transient fallback ended with OUT at 14 mV, and .noise linearised the amplifier
   there. The deck's baseline check looked only at its later transient, which found a proper state.
   Fix: ``itl2=1000`` in the amplifier decks, which carried gmin stepping to a DC solution at all twelve
   crossings of tt, ss and ff (``noopiter`` and a nodeset on the slow node did too), and the noise deck
   now runs an operating point first and prints no ENC unless OUT sits within 10 mV of VBL there.

Output range at 1.08 V
   The pulse deck now prints the gain at 1656 e- over the gain at 450 e-. With the baseline repaired it
   reads 0.925 to 0.959 at 1.08 V and 0.972 to 0.988 at 1.32 V (``signoff sim ... pulse`` at tt, ss
   and ff). At ff, 70 C and 1.08 V the PMOS cascode's source-drain voltage falls from 0.21 V at rest to
   0.10 V at OUT = 0.72 V, while the load keeps 0.26 V. Three changes were tried, pulse deck at every
   corner, worst ratio at 1.08 V: a stronger cascode reference diode (1/8 um for 0.3/8) gave 0.962, but
   only because the load left saturation and the gain fell from 77 to 66 uV/e-; the cascode at twice the
   width gave 0.961 with the gain down to 59 uV/e- for the same reason; the load, its reference diode and
   the booster's copies at twice the width (same currents) with the cascode at twice the width and the
   reference at 0.3/8 or 0.2/8 um gave 0.956 and 0.949 with gains of 64 to 77 uV/e-. In every variant the
   1656 e- peak stayed within 0.715 to 0.73 V at 1.08 V, so none bought range, and the design is left as
   it was. The item stays open in ``signoff/pending`` with the best figure of the design as committed.


Threshold path
--------------

Discriminator offset of 24 mV at ff
   A plain inverter after the mirror tripped far from the pair's balanced level, with a stage gain of 18.
   A PMOS common-source stage whose trip point follows the load's Vsg replaced it, and the offset is under
   1.1 mV.

Trim search through the hysteresis fold
   The trim bench swept VTH by DC through the discriminator's hysteresis, and 3 of 90 samples stopped in
   DC convergence at the fold, so the dispersion row had no sigma over all samples. It also aimed at
   VBL + 450 x 73 uV at every corner, about 130 e- at ff. The bench now takes VTH from a mismatch-free
   run of the same corner (the kit's library sections without the _mismatch suffix) and finds each flip
   by ramping VTH down at 1 mV/us from one operating point with HIT low, so no solution is needed on the
   fold. With the thick-oxide slow mirror, 13 of 30 samples at ss first fell back to a transient operating
   point. Every run now starts from the same operating point (code 16, VTH parked high) with ``itl2=1000``
   and the corner's own operating point as nodesets, and moves the trim bits and VTH in the transient.
   A ramp can still stop with a time step too small at HIT's edge (tt sample 22 at a 10 ns largest step)
   and pass at 5, 2.5 or 20 ns alike, so such a ramp is run again with a quarter of the step, at most
   twice (once at tt and once at ss in the final runs). All 30 samples give a value at tt, ss and ff.

Smallest firing charge above 500 e- at ff
   The firing deck's near-threshold delay was first measured at 500 e-, which does not fire at ff with the
   calibrated VTH (the smallest charge that fires is 506 e- there), so the measure failed. It is now
   taken at 550 e-.

Trim DAC LSB of 74 e-
   Long devices carried much more than W/L predicts (1/12 um gave 51 nA where 21 nA was expected). The units
   are 0.5/16 um, about 22 nA.

Trim search of 150 s a sweep
   A 400-point DC sweep of VTH took 150 s. Each sweep now starts 20 mV above the expected flip point, clear
   of the hysteresis, and the code is found by bisection, so a sample takes about 13 s.

Counter logic
-------------

Readout clocks masked by a long hit
   With the counters clocked by HIT itself, a SEL swap during a 150 ns hit held the read counter's clock
   high, and it shifted 7 or 8 times instead of 15. Each counter is now clocked by a pulse of 1.5 to 2.3 ns
   made from the HIT rising edge, and a SEL edge must come at least 6 ns before the next CLK rise.

Kit Verilog models in Icarus
   The kit's edge paths with ``ifnone`` stop Icarus with "sorry" messages. The test copies only the cells
   that the design uses and drops those paths, all of which have zero delay.

Flops unknown in the testbench
   Inputs set in their declarations gave RST_N no falling edge, so the flops stayed unknown. The testbench
   now drives them at time zero.

Count corrupted by a hit at a SEL edge
   On the former logic at tt, hits rising 200 to 20 ps before SEL rose left count 240 in counter A, and
   120 to 80 ps before SEL fell left it in B (``benches/sel_swap.sp`` run by ngspice alone on that
   logic: 13 corrupted words of 62 steps). The mode mux took SEL directly, while the hit gate closed one
   inverter and one latch later. Each counter now changes mode only while its hit gate is closed: SEL
   passes seven delay cells (2.2 to 3.6 ns, against a hit pulse of 1.5 to 2.3 ns), a counter that stops
   counting closes its hit gate at the edge and turns to shifting after the delay, and one that starts
   turns to counting at the edge and opens its hit gate after it. The sweep reads 0 corrupted words at
   tt, ss and ff, also with its step control tightened at tt. The Icarus test with 0.1 ns on every cell
   path finds 10 corrupted words on the former RTL and none now. It does not see B's falling-edge race,
   which needs cell delays that differ from one another.

Flop preload in the SEL-swap deck
   A ``.nodeset`` on the flops' latch nodes was ignored, and every flop came out 0 after gmin stepping.
   ``.ic`` holds the node through the transient's operating point and serves. An ``alterparam`` with
   ``reset`` re-parses the netlist (about 3 s a step), so the deck alters the SEL and HIT sources instead.

Hit lost at a CFG edge in the logic bench
   On timed cells the self-checking bench read counts of 2 and 6 where its reference model read 3 and 7.
   Its directed part raised HIT at the instant CFG fell, and on timed cells the count gate opens about
   0.2 ns after CFG, so that hit is lost by design, while the zero-delay model counted it. The directed
   hits now keep the same guard after every control edge as the random ones.

Trim flop named after an internal net
   The flop that holds trim bit 4 came out of synthesis as ``Xnet28_dfrbp_1``, a name that changes whenever
   Yosys numbers its nets again, because the bit is taken from the flop's Q_N and its Q is unnamed. The
   netlist converter now names a cell after a named output net (``Xtrim4_dfrbp_1``).

Flow: clock tree blocked by kept cells
   Clock-tree synthesis stopped with ODB-0370 on the clock pin of a shift gate, because every synthesised
   cell was marked do-not-touch. Only the delay cells are kept now. It then stopped on the delay chain's
   input, because the hit clock was defined on the HIT port and the tree tried to buffer HIT; the hit clock
   is now defined on the hit-pulse gate's output. Kept cells are also skipped by global_connect, which left
   the delay cells without supplies, so the hook connects the supplies before marking them.

Flow: SEL to SOUT setup
   SOUT was first asked to settle 5 ns after the rising edge, while SEL, which may come up to 4 ns after
   the falling edge, switches SOUT's mux at about 14 ns: -9.5 ns of slack. SIN and SOUT now share one
   budget for the pixel chain, with SOUT settled 16 ns into the cycle and SIN arriving by then. In this
   OpenROAD ``report_worst_slack -corner`` is refused (STA-0562), since corners are scenes now.

Whole channel
-------------

Whole-channel transient too slow
   A 200 ns stretch with five clocks took 86 s and 2837 time points. Every time point of the whole channel
   costs 30 to 40 ms (about a thousand PSP devices), and each clock edge rings the 1 nH bonds against the
   on-chip decoupling at about 1 GHz for several nanoseconds, which the simulator follows. The decks now use
   ``reltol=1e-3`` and a 5 ns output step. The channel bench shifts one word every eighth pulse period and
   the quiet bench shifts four words. A clock cycle still costs about 6 s of CPU (15 clocks in 0.5 us of
   the quiet bench took 94 s), and the quiet bench took 14 min at tt against the 10 min planned.

Timestep too small at the supply bond
   Damping the bonds with a poly resistor in series with each decoupling MIM cut the time points by a
   quarter, but both whole-channel decks then stopped with a timestep too small at the VDDA bond node after
   0.16 to 3.3 us, with the trapezoidal method and with gear alike. That node sits between a bond's resistor
   and inductor and has no capacitance of its own. The cause was not pinned down further. The damping
   resistors were taken out again. The same stop came back without them (last entry), so they were not
   its cause.

Threshold calibration lost
   The calibrated VTH was kept in a vector that ``destroy all`` removed before ``alterparam``, so the frame
   ran at the default threshold. The value is now held in a control variable, and signoff voided the run
   that showed it.

Chip ground tied to bench ground
   Every cell named its ground port ``gnd``, which ngspice takes as the global ground node, even as a port
   of a subcircuit. The shared ground bond of every bench was therefore a loop from ground to ground, and
   no run saw the chip ground move. A three-line test deck showed it: a resistor to the port ``gnd`` of a
   subcircuit drew its current from the global ground whatever node the port was connected to. The chip
   ground is now ``vss`` in every cell, in the logic netlist and in the benches, and each bench puts its
   ground bond between ``vss`` and bench ground.

Time step too small at the bond nodes
   The start-up deck stopped at the VDDA bond node at some crossings during the supply ramp. Each bond
   inductor now has 1 kOhm across it (a corner of 160 GHz), and the start-up deck uses backward Euler,
   with which all twelve crossings run through.

Whole channel stops at the first hits
   The whole-channel transient stops with a time step too small within 20 ns of a HIT edge that the
   discriminator makes (1.27, 1.52 or 1.77 us into the frame at tt), so the channel bench gives no count
   yet. The report names a supply bond node, but the stop stays with the bonds replaced by plain
   resistors, with the trapezoidal method, gear of first or second order, reltol from 1e-3 to 1e-4,
   a 1 ns largest step, tighter absolute tolerances, a larger gmin, and with the discriminator's
   hysteresis switched off. The front end without the logic runs the same stretch in 3.5 s, and the logic
   driven by a bench HIT (through 1 kOhm, with sharp or smooth edges) runs it through, so the stop needs
   the discriminator driving the logic. A resistor of 200 Ohm, 1 kOhm or 5 kOhm between them, or a kit
   buffer (sg13g2_buf_1 on VDDD) in front of the logic, did not help. The cause is not found yet, and the
   channel rows stay open. The quiet bench, which has no hit, runs through at tt, but stops the same way
   at ff (2.64 us, while the other counter shifts), and at ss its operating point fails now that no shunt
   is left on the nodes.

   A breakpoint comb was tried next: a source loading nothing, with a corner every 0.5 ns from 4 to 40 ns
   after each VCAL edge and through pulse 64's own decay, and two shifted words in place of eight. On a
   1.8 us cut at tt it carried the run through the first HIT edges (HIT rose 20 ns after the VCAL falling
   edge, 5341 time points); the same cut with a corner every 1 ns stopped at 1.520 us, and with one every
   2 ns ran through, so a passing cut proves little. The full frame with the 0.5 ns comb, run by
   ``signoff sim ... channel`` at tt, ss and ff, and at tt with a 0.25 ns comb and a 2.5 ns largest step,
   had not finished after the bench's 30 minutes at any of the four, so it gave no count and the deck was
   not changed. Each corner of the comb costs four to five time points, so the comb has to be shorter
   (windows placed from the HIT delays of the calibration run) before the frame fits its budget.

   The windows were then placed from measured HIT delays. Cuts of 1.8 us with the wide comb at tt, ss
   and ff (300 to 316 s of CPU each) put HIT 17.0 to 19.8 ns after a VCAL falling edge and 20.5 to
   24.6 ns after a rising one. Pulse 64's HIT, which fell by the reset's own decay, now falls at a 65th
   VCAL rising edge like every other pulse's, and VCAL stays high after it, so no HIT edge is left
   outside a window. Whole frames were run by ngspice alone, one thread each, on the deck's text with the
   variant in the first column (these runs are not committed); CPU is user time:

   =====================================================  ================  ============  ============
   variant                                                tt                ss            ff
   =====================================================  ================  ============  ============
   comb 14 to 28 ns after every edge, 5 ns step, 2 words  64 in 1833 s      64 in 1775 s  64 in 1937 s
   the same from 10 to 32 ns                              64 in 2014 s
   the same tightened: 0.25 ns comb, 2.5 ns step          64 in 2161 s
   1 pF driven by a 750 MHz sine inside 14 to 28 ns       64 in 1684 s
   the same at 500 MHz                                    stops at 3.27 us
   comb 14 to 28 ns with trtol 20                         stops at 4.99 us
   16.5 to 27.5 ns after rising, 15 to 26 after falling   64 in 1475 s      64 in 1475 s  64 in 1658 s
   the same with a 10 ns largest step                     64 in 1436 s
   the same with one word at 1.23 us                      64 in 1945 s      64 in 1986 s  64 in 1299 s
   the same tightened: 0.25 ns comb, 5 ns step            64 in 2375 s
   =====================================================  ================  ============  ============

   The sine variant makes the step small by truncation error instead of breakpoints; at 500 MHz its
   steps of about 0.3 ns were too long, and it ran out on a HIT rising edge. trtol 20 cut the time points
   of a 1.4 us cut by 37% and its CPU by 18%, but the frame stopped on a CLK edge. KLU did not finish
   the 1.4 us cut in ten minutes, against 279 s with the default solver, and was stopped. In the frames,
   about half of the 36,000 to 46,000 time points lie in the windows, where the circuit's own response
   to a HIT edge (the hit pulse, the counter's flops and the ring of the bonds) takes 20 to 29 points a
   ns against 9 a ns for the comb alone. A 50 MHz clock cycle takes about 240 points. The CPU per point
   ranged from 34 to 54 ms between runs of near-identical decks on this machine, so a CPU figure here
   carries about 30%. In the one-word frame at ff, pulse 1's HIT fell 26.2 ns after its VCAL edge, inside
   the word, so the window after a rising edge was taken on to 28.5 ns.

   Fix: ``benches/channel.sp`` now holds those windows (0.5 ns comb, 16.5 to 28.5 ns after each rising
   VCAL edge and 15 to 26 ns after each falling one), a 10 ns largest step, one shifted word spanning
   pulse 1's HIT rising and falling edges, and the 65th rising edge. Run by
   ``signoff sim signoff/kaipixelcounter.toml channel`` on that deck, four runs at once, the channel
   counted 64 of 64 at tt (2226 s of CPU, 37 min), ss (2318 s, 39 min) and ff (1501 s, 25 min). The
   same deck tightened (a 0.25 ns comb and a 5 ns largest step) also counted 64 at tt (2684 s, 45 min,
   run alongside those three). The frame misses the plan's 15 min at every corner, and the bench's
   time-out is now 60 min.

Quiet deck without a placed HIT edge
   The quiet deck now sends one real hit before the shifting, so that the row proves its own hit path. A
   first cut of the deck with a breakpoint comb written as a pulse train stopped with a time step too
   small 22.6 ns after the hit at tt and 25.4 ns after it at ff, on HIT's rising edge, inside the
   comb's window. ngspice sets a breakpoint only at the first corner of a pulse train (a 1 ns train
   checked alone gave 0.6 ns steps across its later corners), so the comb is a PWL source, as in the
   channel deck. With the PWL comb and the hit's charge taken back 250 ns later, tt and ff ran through,
   but at ss HIT fell by the reset's own decay 237 ns after the hit, outside every window, and the run
   stopped there. The charge is now taken back 150 ns after the hit, and the windows sit 14 to 32 ns
   after each of the two charges.

Damped decoupling stops the quiet frame
   With rsil in series with each decoupling MIM (28 Ohm with each 5 pF of VDDD, 21 Ohm with each 5 pF of
   VDDA, so that the bond's 1.1 GHz ring sees about its characteristic impedance), the quiet deck stopped
   with a time step too small at 1.26 us, a preload CLK edge, at tt. The undamped network runs through
   with chip ground within 5.0 mV of bench ground at tt and 8.4 mV at ff while the other counter shifts,
   and OUT within 3.8 mV of its baseline, which leaves 406 e- of the 450 e- threshold. The damping is
   not taken.

Whole channel on the extracted core
   With the injection pair sized on the extraction, the channel deck still stopped at 1.540 us at tt and
   ff and failed its operating point at ss, and the quiet deck stopped at ff 34.2 ns after the hit's
   return charge and failed its operating point at ss. A 2.1 us cut at ff with a 0.2 ns largest step put
   HIT's rise 26.5 to 27.3 ns after a VCAL falling edge and its fall 26.9 to 40.1 ns after a rising one,
   where the schematic gave 17.5 to 23.2 and 18.5 to 26.2 ns: the extracted amplifier is slower, and the
   first pulse, which starts below the baseline, is the largest. The windows now run from 16 to 46 ns after
   each rising VCAL edge and 14 to 36 ns after each falling one in the channel deck, and 14 to 46 ns after
   each charge in the quiet deck. At ss, gmin stepping with the nodesets of the pulse deck took over 8 min
   and was stopped; gmin stepping from the start (``noopiter``) with ``itl2=1000`` found the DC solution in
   61 s at ss, 32 s at tt and 27 s at ff, with OUT within 1 mV of VBL.

Frame operating point by source stepping
   On a clean clone the quiet deck at tt did not finish within its 30 min time-out, twice. Its frame's
   operating point, taken after ``alterparam`` and ``reset`` with VTH a few mV above the baseline, failed
   dynamic and true gmin stepping and took minutes of source stepping at tt (``signoff sim ... quiet``
   at tt on commit ee25cf1: still in true gmin stepping 20 min into the run, 30 min time-out). Plain
   Newton steps failed at every corner even with VTH parked at 0.7 V, for two reasons. From 0 V the
   logic's delay chains drive Newton into NaN, since the kit's OSDI transistors have no step limiting:
   seven sg13g2_dlygate4sd3_1 in a row fail alone, one converges in 12 steps. And the front end needs
   a start near its rest state: nodesets from the tt state fail at ss. Nodesets on the logic's 86 nets,
   at mid-rail or at their right levels, did not help; nodesets on all 648 logic nodes did, but those
   would have to be computed for every logic netlist.

   Fix: VDDD stays at 0 V through the operating point and comes up from 20 to 120 ns with RST_N low, so
   the logic has nothing to solve and comes up into its reset state. The front end starts from its
   rest state at ss rounded to 10 mV, from which Newton converges at tt, ss and ff (18 to 122 steps,
   under 2 s, on a deck cut to its operating point). Each whole-channel deck is now one run: the
   calibration charge comes at 600 ns and is taken back at 700 ns, the run stops at 0.95 us, VTH ramps
   from its parked 0.7 V to the calibrated value from 0.96 to 1 us, and the run resumes, so there is no
   second operating point and no re-parse. Gmin and source stepping are off, and ``post.py`` refuses a
   log that shows either, or a transient operating point.

   Two things came up on the way. With a 5 ns largest step the run stopped with a time step too small
   at 56 ns (tt) and 58 ns (ss), while the logic came up, so the breakpoint comb has a window over the
   ramp. And the ramp moves chip ground by 0.5 mV and OUT by 8 mV, and OUT is within 0.5 mV of its rest
   again only after 400 ns. With the calibration charge at 200 ns the baseline read 8 mV low and VTH
   came out 4 mV low, so the charge now comes at 600 ns, and VTH agrees with the former two-run deck
   within 0.13 mV at tt. Run by ``signoff sim ... quiet`` and ``... channel`` at tt, ss and ff on this
   deck: the quiet deck counts 0 with its real hit counted at each corner, in 880, 928 and 899 s of CPU
   (33,698, 34,233 and 34,895 time points), and the channel counts 64 at each corner in 1562, 1585 and
   1667 s (59,643, 59,041 and 61,688 points). The channel deck with its step control tightened (a 5 ns
   largest step, a 0.25 ns comb and a 0.5 ns one over the ramp) also counted 64 at tt, in 2245 s and
   89,390 points.

Breakpoint combs written by the deck
   The combs were typed out as PWL lists of a hundred corners or more. They are now written by
   ``benches/breakpoint_comb.ctl`` from a list of windows and set with ``alter @source[pwl]``. That file
   must begin with ``*ng_script``: without it ``source`` loads it as a circuit of its own, and the deck's
   ``alter`` and ``tran`` then ran on an empty circuit. ngspice also takes a vector of one element as a
   scalar, so the script wants two windows or more. A pulse train with a 20 ns period, checked alone,
   does get a breakpoint at every corner in this ngspice, so the CLK edges are breakpoints; the former
   note that only the first corner of a train is one came from a 1 ns train.

Clock cycles of the quiet deck
   After the operating point was mended, a 50 MHz clock cycle still took about 240 time points, 55 in
   the nanosecond after each edge and the rest in the ring of the bonds, which the step control follows
   for some 8 ns. On a 1.45 us cut at tt (15 preload clocks), points a clock cycle:

   ==============================================================  ============================
   variant                                                         points a clock cycle
   ==============================================================  ============================
   as above                                                        237
   half of VDDD's and VDDA's decoupling behind 14 and 20 Ohm       194
   three quarters of VDDD's decoupling behind 21 Ohm               stops at 1.22 us, a CLK edge
   chgtol=1e-13                                                    stops at 1.26 us, a CLK edge
   windows of 0.2 ns corners from 0.2 to 1 ns after each CLK edge  264
   the same windows with chgtol=3e-14, 1e-13 and 1e-12             192, 158 and 90
   ==============================================================  ============================

   Once the ring no longer holds the step short, a long step lands on a clock edge, where the flops
   switch 0.1 to 0.3 ns after CLK, and the run stops, as it did at HIT edges. Damping does not lower
   chip ground's first swing (4.8 to 5.0 mV in every variant), so it buys only points and was not taken.
   The quiet deck now has the clock windows and chgtol=1e-12. The whole deck with them stopped at the SEL
   edge at 1.45 us at tt and ss, where the seven delay cells switch, so each SEL edge has a window of
   0.5 ns corners for 8 ns. The looser tolerance also moved the average of the VDDA current over the
   shifting window (15.68, 15.54 and 15.14 uW at chgtol 1e-14, 1e-13 and 1e-12 on a 2.9 us cut at tt),
   while between the hit and the shifting it reads 15.72 uW at all three, so the analog power is now
   taken there. Whole deck, ``signoff sim ... quiet`` at tt, ss and ff:

   ==========================  ==================  ==================  ==================
   chgtol                      tt                  ss                  ff
   ==========================  ==================  ==================  ==================
   1e-14, no clock window      33,698 pts, 880 s   34,233 pts, 928 s   34,895 pts, 899 s
   1e-13, clock windows        20,725 pts, 577 s   19,391 pts, 570 s   23,989 pts, 652 s
   1e-12, clock windows        11,348 pts, 352 s   10,816 pts, 343 s   12,339 pts, 369 s
   ==========================  ==================  ==================  ==================

   Every run counts 0 with the real hit counted and no pattern error. OUT's largest excursion while the
   other counter shifts reads 2.33, 2.08 and 4.53 mV at 1e-14, 2.32, 1.86 and 4.18 mV at 1e-13 and 2.17,
   1.46 and 4.24 mV at 1e-12, so the threshold margin reads up to 5 e- more at the looser tolerances
   (390 to 426 e- at 1e-14). The deck keeps 1e-12. Run again at tt with its step control tightened
   (chgtol at the default 1e-14, a 2.5 ns largest step and every comb spacing halved), it counted 0 with
   the real hit counted and no pattern error, in 887 s and 39,667 points, with OUT's largest excursion
   at 2.53 mV, chip ground's at 5.13 mV, a margin of 414 e- and the analog power at 15.95 uW (420 e- and
   15.95 uW in the deck as it stands).

Unpowered trim register at the operating point
   With the trim register in the logic, the whole channel's operating point failed Newton and the
   transient fallback at tt, with every node NaN. VDDD is 0 V there, so the register and the DAC sit at
   code 0 and not at 16, and the starting guess of the DAC's bit-4 sink (0.44 V, for code 16) no longer
   fitted. The guesses now hold code 0 (trim4_n at VDDA, sink4 at 0.31 V), and the register takes code 16
   from the reset as VDDD comes up, by 150 ns at tt, ss and ff (a 300 ns cut of the channel deck).

Model
-----

Reset law on the lagged OUT alone
   With the reset read as (IKRUM/2) tanh((OUT - VBL)/2nUT) on the lagged OUT, the model's charge gain read
   2.7%, 0.2% and 5.5% low at tt, ss and ff. The Krummenacher pair's tail node lags OUT by 82 to 92 ns in
   small signal, and the sense device's gate capacitance kicks it on fast edges. The model has the tail
   node as a state with that time constant and a kick term, both fitted to the closed-loop AC response;
   the lag without the kick read 9 to 14% high. A fit of the plain form left a 28% residual, so the fit now
   refuses any residual over 10%.

Model discriminator firing on short excursions
   A discriminator state with no input pole fired on every brief excursion above VTH, and the model's
   S-curve read 390 e- at tt. The pair's pole, solved together with the state's time constant from two
   step delays, gives 408 e-.

Model hysteresis measured after it had fallen
   With the planted hysteresis slip the model bench stopped with no figure, since its downward ramp began
   6 mV below VTH and a narrow hysteresis had already let HIT fall. The ramp now starts 6 mV above VTH.

Injection capacitance at ff and 70 C
   The model bench reads the capacitance from VCAL to IN with IN held as 3.09 fF at 100 kHz, 2.12 fF at
   1 MHz and 1.83 fF at 10 MHz at ff and 70 C, against 2.03 to 1.98 fF over the same range at tt. The
   injection's off-NMOS midpoint leaks when hot, so the charge of a VCAL step depends on its time scale.
   The model takes the 1 MHz value. Not mended yet.

Channel stop at HIT's rising edge with the trim register
   With the trim register in the logic, the channel deck counted 64 at tt and ss but stopped with a time
   step too small at 24.28 us at ff, 27.7 ns after a falling VCAL edge, inside the breakpoint window where
   HIT rises (``signoff sim ... channel`` on commit 52d18a4). The same deck with a 5 ns largest step stopped
   at 3.777 us, again as HIT began to rise, with steps of 0.12 ns just before. The register adds five
   flops and a clock gate, and the hit gates now also take CFG, so more of the logic moves on that edge.
   At ff, whole frames run by ngspice alone: a 0.25 ns comb in every window counted 64 in 2062 s and
   87,711 points, and a 0.25 ns comb only where HIT rises (after each falling VCAL edge) counted 64 in
   1762 s and 71,960 points. The deck keeps the second. Tightened (every comb spacing halved and a 5 ns
   largest step), the kept deck counted 64 at tt in 111,039 points and at ff in 112,505 points, 59.3 and
   58.6 min of CPU (``signoff sim ... channel --corner ff,tt`` on commit 16897da).

Layout
------

Core layout rules
   The kit's ntap1 PCell put a buried layer beside the one that the DRC deck derives from a wide NWell,
   which left NBL.a notches, so the taps are plain N+ diffusion. A gate run as wide as a 10 um gate
   shorted an NMOS gate to a PMOS gate across the channel, so every gate run is 0.3 um wide. The 1.141 um
   MIM of the injection cell is off the 5 nm grid and is drawn 1.145 um long (0.35%, inside LVS's 1%).
   Metal3 and Metal4 pads below the minimum area, a missing Metal4 cap over Via4, narrow TopMetal1 and pSD
   notches between narrow PMOS were mended one by one. KLayout's ``-r`` exits 0 on ``SystemExit``, so a
   failed build looked like a success; the script raises ``RuntimeError`` now.

Dummy transistors on one net
   Dummies with every terminal on one net made gmin and source stepping fail on the extracted core, and
   the transient fallback left the baseline 12 to 24 mV off. The dummies are gate poly only, tied to their
   rail, because floating dummy poly cost 2% of gain.

Gain lost to IN-OUT coupling
   Neighbouring IN and OUT tracks put 1.78 fF across the 1.30 fF Cf. IN now runs lowest, under the vss
   track, and OUT highest, and the capacitors were reordered so that OUT rises past the end of the IN
   track: 0.18 fF. The extracted core reads about 10% less gain than its schematic (70.9 against 78.7
   uV/e- at tt, core_gain deck), and the worst charge gain in the channel's pulse bench is 63.4 uV/e- at
   ss, 70 C and 1.08 V. Magic also reports 0.5 to 1.0 fF between the plates' nets of each MIM, which the
   cap_cmim model's edge term may already hold. That was not checked further.

Operating point of the extracted core
   The pulse deck found no DC solution at tt, 0 C, 1.08 V and at ss, 0 C, 1.32 V on the extracted core.
   It now carries a nodeset near the operating point on IN, OUT and the booster, and its baseline row
   refuses an OUT away from VBL.

Injection charge of the extracted core
   With the extracted core in every bench, the whole channel stopped with a time step too small at
   1.55 us at tt and ff, 50 ns after the first VCAL return edge, and failed its operating point at ss.
   Pulse 1 reached 0.82 V, 230 mV above the baseline, and HIT fell 50 ns after the return edge, outside
   the breakpoint windows. An .ac run at tt with IN held gives 2.81 fF from VCAL to IN on the extracted
   core against 2.00 fF on the schematic. The extraction puts 1.00 fF between IN and the injection
   midpoint, in parallel with the 2.13 fF MIM, mostly TopMetal1's fringe onto that MIM's bottom plate:
   its TopMetal1 landing must be 1.64 um wide over a 1.14 um MIM. It also puts 0.21 fF from the switched
   plate to IN and 6.1 fF across the 35 fF MIM. The pulse deck did not see it, because its charge meter is
   a schematic injection cell of its own. The large MIM of the pair is now 2.2 um square instead of 4.77
   um, which gives 2.02 fF from VCAL to IN on the extracted core at tt (1.91 fF at bcs and 2.12 fF at
   wcs) and 1.64 fF on the schematic alone. At that size the kit's MIM cell draws its own TopMetal1
   under the 1.64 um minimum width, so the layout script widens the TopMetal1 of every MIM under
   2.58 um.

Threshold moving with count rate
   Under 40 hits of 1656 e- at 2 MHz, all of one sign, a 450 e- probe peaked 11 mV below a 450 e- reference
   on the extracted core at tt, a threshold rise of 151 e-, and 141 and 177 e- at ss and ff (``rate_shift`` bench on
   the core of commit 16897da). The slow mirror settles to
   the sense device's mean current, and while a pulse is returned the sense current falls to nothing, so
   the pair must sit unbalanced at rest to return the mean signal current. Four changes were tried, each
   run by ``signoff sim ... rate_shift`` at tt, ss and ff on the extracted core.

   1. A switch between the mirror diode and its hold capacitor, off while HIT is high and for a stretch
      after it made in the core from HIT. HIT and the stretch node on tracks across the core put 0.1 fF
      on IN and 1.4 fF on the hold node, and the shift read -735 to -821 e-.
   2. The stretch moved into the discriminator, which sends one SAMPLE line to the core on the top
      track: 12 to 22 e-, but only because SAMPLE's 0.046 fF onto IN kicked about 340 e- into IN at each
      edge and happened to offset the rest.
   3. SAMPLE on the lowest track under a vss shield (0.001 fF onto IN): 210, 192 and 260 e-, worse than
      no switch. The diode kept drawing IKRUM/2 from its own node while cut off, and the hold capacitor
      paid that charge back on reconnection.
   4. No switch on the diode node. While SAMPLE is low the sense current is steered to a dummy diode and
      a half-tail replica feeds the mirror diode. On the schematic the shift is -12, -11 and -17 e- at tt,
      ss and ff. On the extracted core it is 66, 69 and 91 e-: the sense, replica and dummy nodes run on
      long neighbouring tracks (1.9 fF from the sense node to the diode node, 4.8 fF between dummy and
      replica, 0.5 fF from the sense node to IN), so the steering still moves charge. The row stays
      pending with these figures. The next step is to draw the steering switches beside the pair's drains
      so that these nodes stay short.

   The fourth circuit is the one built. It raised the worst ENC from 69.7 to 72.7 e- (ss, 70 C, 1.08 V,
   noise bench) and the worst charge gain stays at 62.7 uV/e-.

Operating points with the sample pulse
   With the steering switches the whole channel's operating point failed plain Newton steps at tt, and
   the rate_shift deck's second operating point at ss fell back to a transient one that left OUT at the
   supply with the mirror parked on its replica. Nodesets on the sample pulse (high, HIT low) and on the
   new mirror nodes at the slow corner's rest level cure both, and the rate_shift deck now refuses a
   baseline away from VBL before each measurement, as its first run does.

Charge meter for the injection
   The first injection bench held IN alone at its operating level. The amplifier then ran open loop, OUT
   sat away from VBL, and the unbalanced reset pair put 1.9 nA of standing current into the meter, which
   made the two VCAL edges read 1456 and 2579 e-. OUT is now held at VBL as well, and the standing current
   is under 0.07 nA. The extracted core read 1835 e- at tt with the 2.2 um MIM of the pair, and the pair is
   resized to 1.6 um: 1656 e- at tt. Below 1.9 um the bottom plate's via landed off the plate, so its
   place now follows the MIM's width.

Shorts that the layout script let through
   With the steering switches added, LVS found IN joined to the sense and replica nets. Two vertical runs
   of different nets on one x passed the script's check, which skipped runs at exactly the same place,
   and two runs of one net 0.44 um apart left a Metal3 notch under 0.21 um. The check now compares nets
   and keeps one net's runs on one line or clear of each other.

Channel stop after a rising VCAL edge with the sampled balance
   With the sampled reset balance the channel deck stopped with a time step too small at 1.547 us at ss,
   47 ns after the second rising VCAL edge, just past the breakpoint window that ended 46 ns after it
   (``signoff sim ... channel`` on commit 878deeb). The windows after rising edges now run to 56 ns, and a
   5 us cut of the frame at ss ran through nine pulses with them (544 s, 14,159 points).

Decay timing measured in the calibration segment
   To place the quiet deck's window over the real hit's falling HIT, a 1656 e- charge was tried at 200 ns
   in the calibration segment, with VTH parked at 0.85 V so that HIT stayed low. It left OUT 3.1, 2.5 and
   4.2 mV low at 590 ns, and the calibrated VTH came out 3.9, 3.2 and 5.3 mV low at tt, ss and ff, some 50
   to 70 e-. The fixture's charge at 600 ns and its take-back at 700 ns leave no room for a 200 ns decay
   before the stop at 0.95 us. The deck of commit 9e1926f stopped a second time when the real hit's OUT
   fell back through VTH and placed the window 60 to 92 ns after that crossing.

PWL corners written at a stop
   On a small RC deck, a corner at 300 ns written into a PWL source at a stop at 172 ns got no time point:
   ngspice 45 keeps each PWL source's next breakpoint from its former corners and reads the new ones only
   once the run has passed that time. The deck of commit 9e1926f therefore wrote coarse 10 ns corners over
   the real hit's decay before the run started, so that the fine window written at the second stop was
   taken up.

HIT rising during the shifting
   With 0.5 ns corners the quiet deck stopped with a time step too small at tt 0.2 ns after the real
   hit's HIT rose (2.63672 us) and, on a later try, 0.7 ns after the near-threshold hit's HIT rose
   (3.62825 us), both inside their windows, while ss and ff ran through. With 0.25 ns corners on both
   rising edges, as in the channel deck, that deck counted both hits once and no false hit at tt, ss and
   ff on the core of commit 16897da (margin 390, 415 and 351 e-, 9.3 to 10.1 min of CPU), and also with
   its step control tightened at tt (margin 389 e-, 17,657 points).

Quiet deck with self-decaying hits on the sampled balance
   In ``.ci/run`` on commit 50d16bc, with the sampled reset balance, that deck stopped with a time step
   too small at 2.828, 2.826 and 2.835 us at tt, ss and ff, about 220 ns after the real hit's charge and
   some 20 ns after its OUT fell back through VTH, before the window over its falling HIT. The deck went
   back to one hit before the shifting, taken back after 150 ns, while the cause was looked for.

   The run at tt stopped with "trouble with node bonda" at 2.82852 us while HIT was still high. The deck
   had paused the run on a node condition, OUT falling through VTH, to place that window. The pause landed
   at 2.82797 us, between breakpoints, and the first steps after the resume failed. Nothing in the
   circuit switches there: SAMPLE comes back about 97 ns after HIT falls, near 3.0 us, and a run with the
   same window but no pause near the crossing went on through HIT's fall at 2.905 us. The deck now pauses
   on time alone, every 10 ns from 150 ns after the real hit (80 ns after the near-threshold one), which
   ngspice turns into a breakpoint. The crossing is OUT's last fall through VTH before the first pause
   that finds it below, and the window runs 56 to 100 ns after it, with a corner every 0.5 ns. A crossing
   that cannot be measured stops the deck, so that the near-threshold hit never takes the real hit's.
   Run by ``signoff sim ... quiet`` at tt, ss and ff on the sampled balance, the deck counted both hits
   once and no false hit at each corner, with HIT falling 289 to 305 ns after the real hit's charge and
   166 to 194 ns after the near-threshold one's (508, 497 and 512 e-), and a least margin of 376, 404 and
   342 e- in 9.7, 8.4 and 10.0 min of CPU. With every window spacing and the largest step halved it
   counted the same at tt, margin 377 e-, in 11.1 min and 18,221 points.

Whole-channel CPU on the sampled balance
   With the trim register and the sampled reset balance the channel deck took 42.3, 41.3 and 41.5 min
   of CPU at tt, ss and ff in 76,258, 75,141 and 78,494 time points (``.ci/run`` on commit 50d16bc),
   against the plan's 20 min. The deck now takes ``chgtol=1e-12``, as the quiet deck does, so that the
   step grows again once the bonds' ring after an edge has died down. The longer steps then landed on
   the flops' switching just after the logic's own edges, so each CLK edge of the word and the read-back
   has corners every 0.2 ns from 0.2 to 1 ns after it, and RST_N, the two TEST edges and SEL have corners
   every 0.5 ns for 8 ns after them. Run by ``signoff sim signoff/kaipixelcounter.toml channel --corner
   tt,ss,ff -j 3`` (seven ngspice runs on the machine at once), the channel counted 64 of 64 at tt, ss
   and ff in 57,116, 56,744 and 57,877 points and 38.0, 37.5 and 36.8 min of CPU. A quarter of the
   points went, but each now costs 39 to 40 ms against 33 ms, so the CPU fell by a tenth only. Most of
   the points left are in the 0.5 ns combs where HIT can switch (168 corners a pulse at about 4.5 points
   each). The same deck with its step control tightened (every comb spacing halved, the clock windows
   included, and a 5 ns largest step) also counted 64 at tt, in 68.4 min and 124,725 points. The channel
   deck's CPU stays missed against 20 min. In ``.ci/run`` on a clean clone of commit ff8b731 the same
   points took 29.3, 28.7 and 27.7 min at tt, ss and ff.

Firing bench at ss on the sampled balance
   ``signoff sim ... firing`` at ss on commit c28b2b8 failed with its search's 400 e- end firing, while
   tt and ff found 488 and 492 e-. The bench had none of the rest-state nodesets that the rate_shift deck
   got with the sampled balance. With them (HIT low, SAMPLE high, the amplifier and the mirror nodes at
   their rest levels) the smallest firing charge is 488, 477 and 492 e- at tt, ss and ff, and 1656 e-
   fires 20.3, 17.5 and 23.5 ns after OUT crosses VTH. Run again with every largest step halved, tt and ss
   read the same charges and delays to 0.01 ns.

Whole-channel CPU: windows where HIT switches
   The channel deck spent 48,000 of its 57,000 time points in breakpoint combs 22 and 40 ns wide over
   every HIT edge, at 4 to 5 points a corner, and took 27.7 to 38.0 min of CPU against the plan's 20.
   Narrower windows need edges that come where the bench expects them. With each charge taken back
   250 ns after it, HIT's fall raced the reset's own decay through VTH and wandered by 8 ns from pulse to
   pulse. The charge is now taken back 150 ns after it, while OUT is still 50 to 59 mV above VTH; OUT
   falls back through VTH 8 to 10 ns later and HIT 32 to 35 ns after that. Four attempts, each run by
   ``signoff sim ... channel`` at tt, ss and ff:

   - VCAL first rose at 0.9 us, so that every pulse had the same 350 ns high. The negative 1656 e- step
     with OUT at rest and SAMPLE high drove OUT 44 mV above its baseline 340 ns later, past VTH, and HIT
     fired with no charge at 1.2375 us (tt). VCAL now first rises at 1 us, as before, and pulse 1 rides
     on that overshoot.
   - Narrow windows from pulse 2's delays, held to short steps by two step limiters (a sine across 1 nF
     whose truncation error holds the step to a tenth of its period, 10 points a ns for 0.1 to 0.15 ns
     steps against 18 a ns for a 0.25 ns comb) in place of the combs: the run stopped with a time step
     too small at 8.27, 4.44 and 5.45 us at tt, ss and ff. At tt it stopped 2.2 ns after HIT rose, inside
     the fine window, with 0.09 ns steps; at ss and ff 1.9 and 0.6 ns after its window, and the edges
     of the later pulses lay up to 7 ns from pulse 2's. With the fine period halved the tt run stopped
     at 2.269 us, before its window. Short steps alone do not carry the run over HIT's edges; a comb's
     restarts after each corner do, and the limiters were dropped.
   - A 6.3 us cut with wide combs over all ten pulses measured where HIT switches: pulses 1 to 4 settle
     (pulse 1's HIT fell 69 to 72 ns after its charge was taken back), and the edges of pulses 5 to 10
     lay within 0.5 ns of each other at each corner.
   - Wide combs over pulses 1 to 5; a stop after pulse 5 measures its two delays; every later edge gets a
     comb from 3 ns before to 6 ns after that delay (0.25 ns corners where HIT rises, 0.5 ns where it
     falls). 64 of 64 at tt, ss and ff in 28,075, 27,895 and 28,715 points and 16.8, 17.3 and 16.7 min of
     CPU (four runs on the machine at once). At ff the later edges moved by up to 2.3 ns from pulse 5's
     over the frame, leaving 0.7 ns of comb before some rising edges. Tightened at tt (every spacing
     halved, 5 ns largest step) it counted 64 in 26.5 min and 51,218 points.

   The windows now run from 4 ns before to 6 ns after pulse 5's delays, and the deck fails unless each
   HIT edge of the frame has at least 1 ns of its comb before it and 4 ns after it, where the stops of
   the second attempt came. Run so at tt, ss and ff (four runs on the machine at once, 2026-12-24), it
   counted 64 of 64 with every edge inside, in 29,666, 29,428 and 30,257 points and 19.6, 20.0 and 19.3
   min of CPU; the later edges lay 20.6 to 21.2, 18.1 to 18.7 and 23.7 to 25.6 ns after the charge and
   39.8 to 41.0, 39.2 to 40.2 and 43.7 to 46.7 ns after its return. Tightened at tt (every spacing
   halved, 5 ns largest step) it counted 64 with every edge inside, in 30.9 min and 54,327 points. In
   ``.ci/run`` on a clean clone of commit 7130585 the same points took 20.7, 21.5 and 20.8 min, about 42
   ms a point against 30 ms in the run on commit ff8b731; the points left lie where the logic switches,
   which may cost more Newton iterations a point (not counted).

   A fifth attempt measured pulses 5, 25 and 45 and placed each next 20 pulses' windows from 3 ns before to
   6 ns after their delays, with the windows of pulses 1 to 5 narrowed to where their edges had come. At
   ff the rising edges moved by 1.8 ns between pulses 5 and 25 and by 0.2 ns after it. The run counted 64
   at tt in 27,121 points and 19.3 min, but at ff one HIT edge lay outside the covered part of its window
   and the deck failed, and at ss the run stopped with a time step too small 3.6 ns after SEL rose at
   33.6 us, inside SEL's 0.5 ns comb, where the counters' modes change after SEL's seven delay cells.
   That variant was dropped; the deck keeps the windows from pulse 5, which ran through SEL at every
   corner, tightened at tt and in ``.ci/run``.
