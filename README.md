# kaipixelcounter

kaipixelcounter is a single-photon-counting pixel channel for an industrial X-ray line-scan chip on IHP
SG13G2. The charge that a 50 fF silicon sensor collects from one photon is integrated by a gain-boosted
charge-sensitive amplifier (CSA). A Krummenacher constant-current reset brings the amplifier back to its
baseline. A discriminator compares the output with a global threshold, and every hit advances one of two
15-bit LFSR counters while the other one is read out on a serial chain. A 5-bit current DAC trims each
channel's threshold, and a switched 2 fF MIM capacitor injects test charge for the production tester.

```
            VCAL  TEST                        VTH     TRIM[4:0]
             |     |                           |          |
          [injection]                          |     [trim_dac]
             | Cinj                            |          | Itrim
 sensor      v          +--[Cf]--+             v          v
 50 fF --IN--+---------[csa]-----+--OUT--->[discriminator]--HIT-->[pixel_logic]--SOUT
             |                   |                                  ^  ^  ^  ^
             +--[krummenacher]---+   VBL, IKRUM                   CLK SEL RST_N SIN
 IBIAS -->[bias]--> currents and references for every block
```

The analog blocks are hand-written SPICE in `cells/`, one block a file, built from the kit's sg13_lv MOS,
cap_cmim and rppd. The counters are SystemVerilog in `rtl/`, synthesised by Yosys into sg13g2_stdcell, and
the whole channel is simulated in ngspice on the kit's transistors. No block is drawn yet, so every figure
below is from the schematic.

## Results

Figures are from the schematic, over the corners tt (1.20 V, 27 C), ss (1.08 V, 0 C) and ff (1.32 V,
70 C), each also at 0 and 70 C and at 1.08 and 1.32 V where the row asks for it. They come from the
`signoff run signoff/kaipixelcounter.toml` of 2026-12-22 02:10 UTC on commit 59a8220, except the trim
figures, which come from `signoff sim signoff/kaipixelcounter.toml trim --corner ss --samples 30` of
02:40 UTC on the bench as committed now, and the counts of the whole channel, which come from
`signoff sim signoff/kaipixelcounter.toml channel --corner tt` (and `ss`, `ff`) of 18:52 UTC on the
deck as committed now.

| row | limit | result | state |
|---|---|---|---|
| charge gain at 1656 e- | at least 60 uV/e- | 69.7 to 83.8 uV/e- (worst ss, 70 C, 1.08 V) | met |
| output above 10% of peak | at most 400 ns | 227 to 342 ns (worst ff, 70 C, 1.08 V) | met |
| ENC, estimated from .noise | at most 80 e- rms | 58.0 to 71.1 e- (worst ff, 70 C, 1.08 V) | met |
| ENC, stretch | at most 45 e- rms | 58.0 to 71.1 e- | missed |
| amplifier phase margin | at least 60 deg | 76.5 to 89.7 deg | met |
| booster phase margin | at least 60 deg | 75.7 to 77.1 deg | met |
| start-up to 2 mV | at most 1000 us | 40 to 62 us | met |
| 64 counts after 64 pulses, tt and every corner | exactly 64 | 64 at tt, ss and ff | met |
| no false hits while shifting | 0 counts | 0 at tt; no value at ss and ff | open |
| analog power at tt | at most 20 uW | 16.2 uW | met |
| threshold dispersion after trim | at most 35 e- rms | 7.7 e- at ss over 28 of 30 samples | open |
| threshold dispersion before trim (reported) | | 85.5 e- at ss over the same samples | |
| Krummenacher tail and reset headroom (project row) | at least 100 mV | 144 mV and 404 mV at worst | met |
| shifts when readout starts during a hit (project row) | exactly 15 | 15 | met |
| model agreement, logic bench, flow | | not built yet | open |

The ENC is referred to the charge gain at 450 e-, the threshold, which is what an S-curve there measures.
Referred to the 1656 e- gain, the worst crossing read 81.1 e- in the first runs of the amplifier. The
whole-channel frame needs short time steps wherever HIT can switch, so the channel deck carries a
source of breakpoints that loads nothing, with a corner every 0.5 ns in windows 15 to 28.5 ns after each
VCAL edge. With it the frame takes 25 to 39 min at a corner against the plan's 15 min (`doc/failures.rst`
gives every variant tried). `signoff/pending` lists every open row with its reason.

## Using it

```
make typ      # whole channel at typical: 64 pulses of 1656 e- at 2 MHz, count read back on SOUT
make check    # synthesis, pytest, the Icarus logic test, then signoff run on every configuration
```

`make logic-test` runs the directed Icarus test of the counter logic on the RTL and on the synthesised
netlist, and `make logic-smoke` runs the synthesised logic alone on transistors.

The project needs ngspice, Yosys, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with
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
| TEST, CLK, SEL, RST_N, SIN, TRIM[4:0] | logic inputs on VDDD | 100 Ohm, 0.2 ns edges, CLK up to 50 MHz |
| SOUT | serial output, most significant bit first | next pixel's input (a stdcell buffer) and 20 fF |

With SEL low, counter A counts hits and counter B shifts from SIN to SOUT on the rising edges of CLK, and
SEL high swaps them. RST_N low clears both counters to count 0. The counters follow the 15-bit XNOR LFSR
x^15 + x^14 + 1, so the word read back is decoded by `kaipixelcounter.lfsr`. SEL may change only while CLK
is low, at least 6 ns before the next rising CLK edge, because each hit clocks its counter with a pulse of
up to 2.4 ns. TEST may change only while VCAL rests at 0 V. TRIM code 16 is the untrimmed middle, and a
higher code lowers the threshold.

## Documents

- `doc/design_review.rst`: the findings of the plan's review, each with the test or run that covers it.
- `doc/failures.rst`: design failures met so far, with cause and fix.
