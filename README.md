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

The core measures 73.9 x 25.7 um. The 0.6 pF hold capacitor of the slow mirror covers the mirror and the
routing channel, the Krummenacher pair sits ABBA between dummies, and the slow mirror lies under one
thick-oxide region between dummies.

## Results

Figures are from the extracted core in the channel, over the corners tt (1.20 V, 27 C), ss (1.08 V, 0 C)
and ff (1.32 V, 70 C), each also at 0 and 70 C and at 1.08 and 1.32 V where the row asks for it. They come
from the `signoff run signoff/kaipixelcounter.toml` inside `.ci/run` on a clean clone of commit 8d319dc
(2026-12-23, 00:48 to 01:51 UTC), which ended SIGNOFF FAIL. The channel frame at tt had not finished at
its 60 min time-out, and the four SEL-swap rows were refused because their deck never uses {vdd}. The
time-out is now 90 min and the rows say that the logic deck has VDDD only, but neither change has been
rerun. The SEL-swap figures come from `signoff sim ... sel_swap` at each corner, and the figures marked as
reported from `signoff sim` runs of the same design at 00:25 to 00:45 UTC. The SEL-swap sweep was run
again at tt, ss and ff on the logic with the trim register, with the same result, and the two logic-bench
rows come from `signoff sim signoff/kaipixelcounter.toml logic`. The channel and quiet decks have not
been run with the trim register yet, so their figures are from the former TRIM pins held at code 16.

| row | limit | result | state |
|---|---|---|---|
| charge gain at 1656 e- | at least 60 uV/e- | 63.4 to 75.7 uV/e- (worst ss, 70 C, 1.08 V) | met |
| output above 10% of peak | at most 400 ns | 243 to 309 ns (worst ss, 70 C, 1.08 V) | met |
| ENC, estimated from .noise | at most 80 e- rms | 58.9 to 69.7 e- (worst ss, 70 C, 1.08 V) | met |
| ENC, stretch | at most 45 e- rms | 58.9 to 69.7 e- | missed |
| amplifier phase margin | at least 60 deg | 86.0 to 92.5 deg | met |
| booster phase margin | at least 60 deg | 73.2 to 75.0 deg | met |
| start-up to 2 mV | at most 1000 us | 49 to 118 us | met |
| 64 counts after 64 pulses, tt and every corner | exactly 64 | 64 at ss and ff; no value at tt, where the frame had not finished at the 60 min time-out (now 90 min) | open at tt |
| no false hits while the other counter shifts | 0 counts | 0 at tt, ss and ff, with the one real hit counted at each | met |
| analog power at tt | at most 20 uW | 16.1 uW | met |
| threshold dispersion after trim, 30 samples | at most 35 e- rms | 7.0, 7.7 and 7.5 e- at tt, ss and ff (30 of 30 samples each) | met |
| threshold dispersion before trim (reported) | | 83.5, 89.0 and 78.6 e- at tt, ss and ff | |
| baseline less VBL (project row) | within 5 mV | 0.33 to 2.4 mV below VBL | met |
| Krummenacher tail and reset headroom (project row) | at least 100 mV | 141 mV and 420 mV at worst | met |
| SEL swap: words corrupted, hit swept over both edges (project row) | 0 | 0 at tt, ss and ff, 62 steps each | met in `signoff sim` |
| shifts when readout starts during a hit (project row) | exactly 15 | 15 | met |
| charge gain of the core alone, `signoff/core.toml` | at least 60 uV/e- | 70.9, 65.8 and 75.6 uV/e- at tt, ss and ff | met |
| 1656 e- gain over 450 e- gain (reported) | | 0.941 to 0.972 at 1.08 V, 0.977 to 0.996 at 1.32 V | open |
| logic bench against its reference model, failures | 0 | 0 on the RTL and the netlist, zero and timed cell delays | met in `signoff sim` |
| unknown outputs after reset, Icarus | 0 | 0 on the RTL and the netlist, zero and timed cell delays | met in `signoff sim` |
| model agreement, flow | | not built yet | open |

The ENC is referred to the charge gain at 450 e-, the threshold, which is what an S-curve there measures.
The discriminator fires 17.1 to 22.9 ns after OUT crosses VTH at 1656 e-, and the smallest charge that fires
at the calibrated VTH is 479 to 496 e- (`firing` bench), so an S-curve finds its 50% point above the static
threshold that the trim search trims. The quiet deck sends one real hit before the shifting, which must
count, and reads chip ground within 2.7 to 8.4 mV of bench ground and OUT within 2.0 to 4.4 mV of its
baseline while the other counter shifts, which leaves 392 to 420 e- of the 450 e- threshold.

Each whole-channel deck carries a source of breakpoints that loads nothing, with a corner every 0.5 ns
wherever HIT can switch (doc/failures.rst gives every variant tried). CPU time of one thread, as each
deck prints it through ngspice's `rusage`:

| deck | tt | ss | ff | plan |
|---|---|---|---|---|
| channel (34 us frame, 64 pulses, one shifted word) | not finished after 53 min of frame | 31.6 min | 27.3 min | 20 min |
| quiet (4.35 us frame, 90 clocks) | 23.4 min | 13.8 min | 13.8 min | 10 min |

Both decks miss the plan's CPU budget at every corner, and `.ci/run` took 63 min on 8 cores against
about 30. `signoff/pending` lists every open row with its reason.

## Using it

```
make typ      # whole channel at typical: 64 pulses of 1656 e- at 2 MHz, count read back on SOUT
make check    # synthesis, pytest, the Icarus logic test, then signoff run on every configuration
```

`make logic-test` runs the directed Icarus test of the counter logic on the RTL and on the synthesised
netlist, both with zero delays and with 0.1 ns on every cell path. `make logic-bench` runs the
self-checking bench (a chain of two pixels against a reference model, with directed and fixed-seed random
sequences) and the reset test on the same four views, and `make logic-smoke` runs the synthesised logic
alone on transistors. `make core` draws the core, writes `build/core/core.gds` and runs
`signoff run signoff/core.toml` (DRC, LVS, extraction and the charge gain of the core alone). `make
crossings` runs the short benches at the crossings of `crossings/crossings.toml`, outside CI.

The project needs ngspice, Yosys, Icarus Verilog, KLayout, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with
numpy, scipy and pytest, and `signoff`, the sign-off tool that judges every bench against the
specification's limits (`signoff help` explains it). Only a run whose last line reads `SIGNOFF PASS` is
signed off. While rows stand in `signoff/pending` the verdict is `SIGNOFF OPEN`, and CI prints that list.
`.ci/run` installs the Python packages and runs `make check`.

## Channel pins

| pin | kind | in the benches |
|---|---|---|
| VDDA, VDDD | supplies, 1.08 to 1.32 V each, each through its own 1 nH and 2 Ohm bond | independent sources |
| GND | one shared 1 nH and 2 Ohm bond for both domains | bench ground behind the bond |
| IN | sensor node | 50 fF to bench ground and the sensor's current pulse |
| IBIAS | bias current, 1 uA into the pin | current source with 100 GOhm and 1 pF at the pin |
| IKRUM | reset current, 3 nA drawn out of the pin | current source with 100 GOhm and 1 pF at the pin |
| VBL | baseline, 0.6 V | 1 kOhm source |
| VTH | global threshold | 1 kOhm source, set at each corner from a 450 e- sensor pulse |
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

- `doc/design_review.rst`: the findings of the plan's review, each with the test or run that covers it.
- `doc/failures.rst`: design failures met so far, with cause and fix.
- `doc/crossings.rst`: each block's shortest bench at the crossings beyond the locked corners.
