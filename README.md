# kaipixelcounter

kaipixelcounter is a single-photon-counting pixel channel for an industrial X-ray line-scan chip on IHP
SG13G2. The charge that a 50 fF silicon sensor collects from one photon is integrated by a gain-boosted
charge-sensitive amplifier (CSA). A Krummenacher constant-current reset brings the amplifier back to its
baseline. A discriminator compares the output with a global threshold, and every hit advances one of two
15-bit LFSR counters while the other one is read out on a serial chain. A 5-bit current DAC trims each
channel's threshold from a register on the same chain, and a switched 2 fF MIM capacitor injects test
charge for the production tester.

```
            VCAL  TEST                        VTH
             |     |                           |
          [injection]                          |     [trim_dac]<---------+
             | Cinj                            |          | Itrim        | TRIM[4:0]
 sensor      v          +--[Cf]--+             v          v              |
 50 fF --IN--+---------[csa]-----+--OUT--->[discriminator]--HIT-->[pixel_logic]--SOUT
             |                   |                                  ^  ^  ^  ^  ^
             +--[krummenacher]---+   VBL, IKRUM                   CLK SEL RST_N SIN CFG
 IBIAS -->[bias]--> currents and references for every block
```

The analog blocks are hand-written SPICE in `cells/`, one block a file, built from the kit's sg13_lv and
sg13_hv MOS and cap_cmim. The counters are SystemVerilog in `rtl/`, synthesised by Yosys into
sg13g2_stdcell, and the whole channel is simulated in ngspice on the kit's transistors. The core
(amplifier, reset and injection) is drawn by `layout/core.py`, and every bench simulates its extraction
(capacitance only). The bias, discriminator and trim DAC are still simulated from their schematics with
estimated wire loads.

![core layout](doc/core_layout.png)

The core measures 91.2 x 28.7 um. The 0.6 pF hold capacitor of the slow mirror covers the mirror and the
routing channel, the Krummenacher pair sits ABBA between dummies, and the slow mirror and its dummy diode
lie under one thick-oxide region between dummies. The reset's balance is sampled: from HIT's rising edge
until about 90 ns after its falling edge the discriminator holds SAMPLE low, the sense current is parked
on the dummy diode and a half-tail replica feeds the mirror, so that the mirror does not settle to the
mean signal current. SAMPLE and its complement take the lowest tracks, under the vss track and away from
IN.

## Results

Figures are from the extracted core in the channel, with the reset's sampled balance, over the corners tt
(1.20 V, 27 C), ss (1.08 V, 0 C) and ff (1.32 V, 70 C), each also at 0 and 70 C and at 1.08 and 1.32 V where
the row asks for it. They come from `signoff sim signoff/kaipixelcounter.toml` runs on 2026-12-23 on the
design of commit c28b2b8, which this release keeps: pulse, noise and trim in `make plots` (22:38 to 22:56
UTC), stability and start-up at 21:35 to 21:48 UTC, firing at 22:01 UTC, the model at 22:27 UTC, the
quiet deck at 22:40 to 23:05 UTC; the channel deck with its present bench on 2026-12-24 at 02:50 to 03:11
UTC (count 64 at tt, ss and ff). The injection and rate_shift
rows come from `signoff sim` on commit 878deeb, with the same core. The SEL-swap rows at the crossings come
from `signoff sim crossings/crossings.toml sel_swap` (doc/crossings.rst), and the flow rows from `signoff
sim ... flow` on the RTL of commit 52d18a4.

| row | limit | result | state |
|---|---|---|---|
| charge gain at 1656 e- | at least 60 uV/e- | 62.6 to 74.6 uV/e- (worst ss, 70 C, 1.08 V) | met |
| output above 10% of peak | at most 400 ns | 246 to 315 ns (worst ss, 70 C, 1.08 V) | met |
| ENC, estimated from .noise | at most 80 e- rms | 61.6 to 72.7 e- (worst ss, 70 C, 1.08 V) | met |
| ENC, stretch | at most 45 e- rms | 61.6 to 72.7 e- | missed |
| amplifier phase margin | at least 60 deg | 84.5 to 91.1 deg | met |
| booster phase margin | at least 60 deg | 73.9 to 75.8 deg | met |
| start-up to 2 mV | at most 1000 us | 29 to 73 us | met |
| 64 counts after 64 pulses, tt and every corner | exactly 64 | 64 at tt, ss and ff | met |
| no false hits while the other counter shifts | 0 counts | 0 at tt, ss and ff, with a self-decaying 1656 e- hit and a near-threshold hit counted once each | met |
| analog power at tt | at most 20 uW | 15.9 uW | met |
| threshold dispersion after trim, 30 samples | at most 35 e- rms | 6.9 to 7.3 e- at tt, ss and ff (30 of 30 samples each), each sample at the nearest of the codes measured on it | met |
| threshold dispersion before trim (reported) | | 58.2 to 65.1 e- at tt, ss and ff | |
| baseline less VBL (project row) | within 5 mV | 0.33 to 2.4 mV below VBL | met |
| Krummenacher tail and reset headroom (project row) | at least 100 mV | 141.8 mV and 422.5 mV at worst | met |
| SEL swap: words corrupted, hit swept over both edges (project row) | 0 | 0 at tt, ss and ff and at the four crossings, 62 steps each | met |
| shifts when readout starts during a hit (project row) | exactly 15 | 15 | met |
| charge gain of the core alone, `signoff/core.toml` | at least 60 uV/e- | 70.9, 65.8 and 75.6 uV/e- at tt, ss and ff | met |
| charge of a 132.5 mV VCAL step into IN, at tt (project row) | 1656 e- within 3% | 1656 e- at tt; 1763 e- at ss and 1584 e- at ff, so 12.50, 13.31 and 11.96 e-/mV | met in `signoff sim` |
| threshold after 40 hits of 1656 e- at 2 MHz, against a lone 450 e- hit (project row) | within 35 e- | 66, 69 and 91 e- at tt, ss and ff; 151, 141 and 177 e- before the sampled balance | open |
| 1656 e- gain over 450 e- gain (reported) | | 0.963 to 0.994 at 1.08 V, 0.996 to 1.038 at 1.32 V | open |
| model charge gain against the extracted core, at 1656 e- | within 5% | 2.53, 3.92 and 1.96% at tt, ss and ff | met in `signoff sim` |
| discriminator hysteresis (project row) | at least 10 mV | 12.7, 11.1 and 14.8 mV at tt, ss and ff | met in `signoff sim` |
| model count rate against Nin*exp(-Nin*tau), stretch | within 10% | 11.3% at tt, at Nin = 1/tau (counted below the law); within 5.3% up to 0.8/tau | missed, stretch (`.ci/run` on commit 7130585) |
| S-curve on the model, threshold and noise (reported) | | 402 and 63 e- at tt, 385 and 56 e- at ss, 430 and 67 e- at ff | |
| stock OpenROAD flow, route violations | exactly 0 | 0 | met in `signoff sim` |
| setup and hold slack at the slow corner, 5% derate | at least 0 ns | 1.141 and 0.235 ns | met in `signoff sim` |
| setup and hold slack at the fast corner, 5% derate | at least 0 ns | 1.570 and 0.150 ns | met in `signoff sim` |
| logic bench against its reference model, failures | 0 | 0 on the RTL and the netlist, zero and timed cell delays | met in `signoff sim` |
| unknown outputs after reset, Icarus | 0 | 0 on the RTL and the netlist, zero and timed cell delays | met in `signoff sim` |

The ENC is referred to the charge gain at 450 e-, the threshold, which is what an S-curve there measures.
The discriminator fires 17.5 to 23.5 ns after OUT crosses VTH at 1656 e-, and the smallest charge that
fires at the calibrated VTH is 477 to 492 e- (`firing` bench), so an S-curve of sensor charge finds its
50% point above the static threshold that the trim search trims. The quiet deck sends a 1656 e- hit and a
near-threshold hit (the smallest firing charge plus 20 e-) while the other counter shifts, both left to
the reset's own decay, and each must count exactly once. It reads chip ground within 3.9 to 7.8 mV of
bench ground and OUT within 8.1 to 11.4 mV of its baseline outside the hits, mostly the real hit's
undershoot, and the least of VTH minus OUT over the shifting window leaves 342 to 404 e- of the threshold,
measured from VTH set at the peak of a 450 e- pulse. Run with its step control tightened at tt, it counts
the same and leaves 377 e- against 376 e- (doc/failures.rst).

The flow and logic-bench rows come from `signoff sim signoff/kaipixelcounter.toml flow logic` on the RTL
of commit 52d18a4, with the trim register (2026-12-23, 12:25 UTC). The routed block is timed at the flow's
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners on the flow's own extraction. On the RTL
before the trim register the tightest setup paths started at SEL, through its seven delay cells into a
shift clock gate at the slow corner and through the SOUT mux at the fast one, and the tightest hold path
was the LFSR feedback into a counter's first flop at the fast corner.

Each whole-channel deck is one run. Its operating point comes from Newton steps alone, with VDDD held at
0 V and VTH parked 100 mV above VBL. VDDD comes up from 20 to 120 ns with RST_N low, a 450 e- charge at
600 ns calibrates the threshold, and the run stops at 0.95 us while VTH is moved to that value. Sources
that load nothing, written by each deck, put breakpoints wherever the logic switches: over the VDDD ramp,
after each CLK and SEL edge (and TEST and RST_N edge in the channel deck), and where HIT switches. In the
channel deck each charge is taken back 150 ns after it, so that HIT falls at a steady delay; the windows
over HIT are wide over pulses 1 to 5, while the frame settles, and the run stops after pulse 5 to place
one from 4 ns before to 6 ns after each later edge (0.25 ns corners where HIT rises, 0.5 ns where it
falls). The deck fails unless each HIT edge lies at least 1 ns inside the start of its window and 4 ns
inside its end. The quiet deck places the windows over its two falling HIT edges from pauses on time.
Both decks run with chgtol=1e-12, so that the step grows again once the bonds' ring after an edge has
died down (doc/failures.rst gives every variant tried). CPU time of one thread, as each deck prints it
through ngspice's `rusage`:

| deck | tt | ss | ff | plan |
|---|---|---|---|---|
| channel (34 us frame, 64 pulses, one shifted word), `.ci/run` on commit 50d16bc | 42.3 min, 76,258 points | 41.3 min, 75,141 points | 41.5 min, 78,494 points | 20 min |
| channel with chgtol and the clock windows, `.ci/run` on a clean clone of commit ff8b731 | 29.3 min, 57,116 points | 28.7 min, 56,744 points | 27.7 min, 57,877 points | 20 min |
| channel with windows placed from pulse 5, `signoff sim`, four runs at once | 19.6 min, 29,666 points | 20.0 min, 29,428 points | 19.3 min, 30,257 points | 20 min |
| the same, step control tightened | 30.9 min, 54,327 points | | | |
| the same, `.ci/run` on a clean clone of commit 7130585 | 20.7 min, 29,666 points | 21.5 min, 29,428 points | 20.8 min, 30,257 points | 20 min |
| quiet (4.35 us frame, 90 clocks, two self-decaying hits), `signoff sim` | 9.7 min, 12,601 points | 8.4 min, 11,639 points | 10.0 min, 13,526 points | 10 min |
| the same, step control tightened | 11.1 min, 18,221 points | | | |
| quiet, `.ci/run` on a clean clone of commit ff8b731 | 7.0 min, 12,601 points | 7.1 min, 11,639 points | 7.1 min, 13,526 points | 10 min |
| quiet, `.ci/run` on a clean clone of commit 7130585 | 8.5 min, 12,601 points | 8.3 min, 11,639 points | 8.5 min, 13,526 points | 10 min |

The same runs give the same time points in `signoff sim` and in `.ci/run`, but what a point costs moves
from run to run: 30 ms in `.ci/run` on commit ff8b731, 39 to 40 ms in `signoff sim` with several runs on
the machine, and 42 ms in `.ci/run` on commit 7130585. With the windows placed from pulse 5 the channel
deck takes half the time points of the deck before it, and 19.3 to 21.5 min of CPU a corner, against the
plan's 20 min: still missed in `.ci/run`, where it took up to 21.5 min on commit 7130585, 21.0 to 22.0
min on commit 9ffd11f and 22.1 to 22.6 min on commit 8b581e0, after the attempts recorded in
doc/failures.rst. The quiet deck takes 7.0 to 10.0 min against 10 min, and 9.7 to 10.2 min in `.ci/run`
on commit 8b581e0, with the same points as before. `.ci/run` on a clean clone passed in 28 min (1664 s,
2026-12-24, 03:24 to 03:52 UTC) on commit 7130585 and in 31 min (1856 s, 04:48 to 05:19 UTC) on commit
8b581e0, with the same decks, against the plan's 30 min; the one on commit ff8b731 took 33 min and the one
on commit 2b51864 53 min. The model's count-rate stretch row is printed by `signoff run` as a note
and gates nothing, so it stands in the results table and not in pending.
`signoff/pending` lists every open row and figure with its reason.

## Using it

```
make typ      # whole channel at typical: 64 pulses of 1656 e- at 2 MHz, count read back on SOUT
make check    # synthesis, pytest, the Icarus logic test, then signoff run on every configuration
```

`make model` compiles the channel's Verilog-A model (`model/channel.va`) with OpenVAF. The S-curve of the
model at a corner is

```
python -m kaipixelcounter.scurve --vcal 0.010:0.100:0.001 --pulses 100 --corner ss
```

which characterises the blocks at that corner through `signoff sim ... model`, steps VCAL with the
model's noise source set to the ENC estimated from .noise, and prints the fitted threshold and noise in
electrons. `doc/model.rst` gives the model's equations, how each parameter is measured and its figures.

`make logic-test` runs the directed Icarus test of the counter logic on the RTL and on the synthesised
netlist, both with zero delays and with 0.1 ns on every cell path. `make logic-bench` runs the
self-checking bench (a chain of two pixels against a reference model, with directed and fixed-seed random
sequences) and the reset test on the same four views, and `make logic-smoke` runs the synthesised logic
alone on transistors. `make core` draws the core, writes `build/core/core.gds` and runs
`signoff run signoff/core.toml` (DRC, LVS, extraction and the charge gain of the core alone). `make
crossings` runs the short benches at the crossings of `crossings/crossings.toml`, outside CI.

`make plots` runs the pulse, noise and trim benches at tt, ss and ff in one `signoff sim` run
(`build/signoff/plots`) and draws the datasheet plots from it into `doc/` with `scripts/plots.py`, also outside
CI. If a file of that run is missing or garbled, the script names it, writes no plot and exits non-zero.

`make flow` takes the counter logic of `LOGIC_RTL` (rtl/logic.mk) through the kit's stock OpenROAD flow in
`build/flow` and prints the route violations and the worst setup and hold slack at the slow and fast
corners. `flow/pixel_logic.sdc` holds the constraints, with the reason for each exception.

`python -m kaipixelcounter.trim` gives the tester each pixel's 5-bit trim code. It reads a list of untrimmed
thresholds, one pixel a line in e-, with the trim step given by `--step`, or the trim bench's output, which
carries each sample's measured step. A code that would lie outside 0 to 31 is clamped and flagged.

```
$ python -m kaipixelcounter.trim tests/cases/trim_known.txt --step 23.1
pixel  untrimmed_e  step_e  code   bits  trimmed_e
    0       519.30   23.10    19  10011     450.00
    1       450.00   23.10    16  10000     450.00
pixels = 2
clamped = 0
```

The project needs ngspice, OpenVAF, Yosys, Icarus Verilog, KLayout, OpenROAD with its flow scripts under
`$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest, and `signoff`,
the sign-off tool that judges every bench against the specification's limits (`signoff help` explains it).
`make plots` also needs matplotlib, which CI does not install because it does not make the plots. Only a run
whose last line reads `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the verdict is
`SIGNOFF OPEN`, and CI prints that list.
`.ci/run` installs the Python packages and runs `make check`.

## Channel pins

| pin | kind | in the benches |
|---|---|---|
| VDDA, VDDD | supplies, 1.08 to 1.32 V each, each through its own 1 nH and 2 Ohm bond | independent sources, except that the whole-channel decks hold VDDD at 0 V through the operating point and bring it up from 20 to 120 ns |
| GND | one shared 1 nH and 2 Ohm bond for both domains | bench ground behind the bond |
| IN | sensor node | 50 fF to bench ground and the sensor's current pulse |
| IBIAS | bias current, 1 uA into the pin | current source with 100 GOhm and 1 pF at the pin |
| IKRUM | reset current, 3 nA drawn out of the pin | current source with 100 GOhm and 1 pF at the pin |
| VBL | baseline, 0.6 V | 1 kOhm source |
| VTH | global threshold | 1 kOhm source, parked at 0.7 V through the operating point, then set at each corner to the peak of a 450 e- sensor pulse |
| VCAL | injection step, rests at 0 V, 132.5 mV for 1656 e- | 50 Ohm, 1 ns edges |
| TEST, CLK, SEL, CFG, RST_N, SIN | logic inputs on VDDD | 100 Ohm, 0.2 ns edges, CLK up to 50 MHz |
| SOUT | serial output, most significant bit first | next pixel's input (a stdcell buffer) and 20 fF |

With SEL low, counter A counts hits and counter B shifts from SIN to SOUT on the rising edges of CLK, and
SEL high swaps them. RST_N low clears both counters to count 0. The counters follow the 15-bit XNOR LFSR
x^15 + x^14 + 1, so the word read back is decoded by `kaipixelcounter.lfsr`. SEL may change only while CLK
is low, at least 6 ns before the next rising CLK edge, because a counter turns from counting to shifting
only once SEL has held for seven delay cells (2.2 to 3.6 ns over the corners, `make logic-smoke`). A hit
that rises in that time after a SEL edge is lost, and one that rises before the edge is counted by the
counter that stops, so each word reads back as N or N + 1 of its hits. TEST may change only while VCAL
rests at 0 V.

The trim DAC takes its code from a 5-bit register on the same chain. While CFG is high, both counters
hold and take no hits, every rising CLK edge shifts SIN into the register (the code most significant
bit first), and SOUT shows the register's last bit. A column is therefore written in one pass of 5 bits a pixel, and the codes that were in it come
out on SOUT at the same time. The first code shifted in ends up in the pixel nearest the chain's output.
RST_N low sets code 16, the untrimmed middle, so a pixel that was never written sits untrimmed, and a
higher code lowers the threshold. CFG may change only while CLK is low, at least 2 ns before the next
rising CLK edge, and `make logic-smoke` moves it at exactly that wait on both edges. A hit that rises
at a CFG edge is counted or lost.

| register | bits | reset | shifts on rising CLK when | on SOUT when |
|---|---|---|---|---|
| counter A | 15 | 0 (count 0) | SEL high, CFG low | SEL high, CFG low |
| counter B | 15 | 0 (count 0) | SEL low, CFG low | SEL low, CFG low |
| trim | 5 | 10000 (code 16) | CFG high | CFG high |

## Documents

- `doc/datasheet.rst`: the channel's datasheet, with its pins, modes, figures at each corner and the tester's procedures.
- `doc/design_review.rst`: the findings of the plan's review, each with the test or run that covers it.
- `doc/failures.rst`: design failures met so far, with cause and fix.
- `doc/crossings.rst`: each block's shortest bench at the crossings beyond the locked corners.
- `doc/model.rst`: the Verilog-A model, its characterisation and figures.
- `doc/plots.rst`: datasheet plots of the amplifier output, the ENC and the threshold before and after trim.
