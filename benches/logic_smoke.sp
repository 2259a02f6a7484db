* pixel_logic smoke run on the kit transistors: power-up, trim register, preload, three hits, swap, readout

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/logic/pixel_logic.spice

.param vdd=1.2
.temp 27
.param tswap=655n
.param tsel=1120n

* supply, brought up with RST_N low as in the whole-channel fixture
vsupply vddd 0 pwl(0 0 20n 0 120n {vdd})

* reset, and SEL high for the preload, low to count, high to read A
vrst rst_src 0 pwl(0 0 200n 0 200.1n {vdd})
vsel sel_src 0 pwl(0 0 150n 0 150.1n {vdd} {tswap} {vdd} {tswap+0.1n} 0 {tsel} 0 {tsel+0.1n} {vdd})

* CLK runs at 50 MHz in bursts: the preload of counter A with 0x5555 through SIN in 8 and
* 7 edges, a first configuration of 5 edges between them, a second one while A counts, and
* 15 edges that read A from 6 ns after the SEL edge at tsel, the shortest legal wait. CFG
* rises and falls 2 ns before a rising CLK edge, its shortest legal wait, and the windows
* open and close while CLK is low.
vburst burst 0 pwl(0 0 215n 0 215.1n 1 475n 1 475.1n 0 495n 0 495.1n 1 635n 1 635.1n 0
+ 815n 0 815.1n 1 915n 1 915.1n 0)
vpreload_window preload 0 pwl(0 0 215n 0 215.1n 1 635n 1 635.1n 0)
vread_window read 0 pwl(0 0 {tsel+1n} 0 {tsel+1.1n} 1)
vburst_clock burst_clock 0 pulse(0 1 0 0.1n 0.1n 9.9n 20n)
vread_clock read_clock 0 pulse(0 1 6n 0.1n 0.1n 9.9n 20n)
vcfg_level cfg_level 0 pwl(0 0 378n 0 378.1n 1 498n 1 498.1n 0 818n 0 818.1n 1 918n 1 918.1n 0)
vsin_wave sin_wave 0 pulse(0 1 212n 0.1n 0.1n 19.9n 40n)
bclk clk_src 0 v = vdd * (v(burst_clock) * v(burst) + v(read_clock) * v(read))
bcfg cfg_src 0 v = vdd * v(cfg_level)

* Trim codes, most significant bit first: 01011 in the first configuration and 10100 in
* the second, each bit set 2 ns after a falling CLK edge.
vcode code 0 pwl(0 0 392n 0 392.1n 1 412n 1 412.1n 0 432n 0 432.1n 1 832n 1 832.1n 0 852n 0
+ 852.1n 1 872n 1 872.1n 0)
bsin sin_src 0 v = vdd * (v(sin_wave) * v(preload) * (1 - v(cfg_level)) + v(code) * v(cfg_level))

* Hits hold HIT high for 150 ns. One comes in the second configuration and must not
* count. The last rises 1 ns before SEL and stays high through half the readout.
vhit hit_src 0 pwl(0 0 680n 0 680.5n {vdd} 830n {vdd} 830.5n 0
+ 850n 0 850.5n {vdd} 890n {vdd} 890.5n 0
+ 940n 0 940.5n {vdd} 1090n {vdd} 1090.5n 0
+ {tsel-1n} 0 {tsel-0.5n} {vdd} {tsel+149.5n} {vdd} {tsel+150n} 0)

vtest test_src 0 pwl(0 0 700n 0 700.1n {vdd} 900n {vdd} 900.1n 0)

* source impedance of the drivers
rrst rst_src rst_n 1k
rsel sel_src sel 1k
rclk clk_src clk 1k
rsin sin_src sin 1k
rcfg cfg_src cfg 1k
rhit hit_src hit 1k
rtest test_src test 1k

xlogic hit clk sel rst_n sin test cfg sout test_p test_n trim0 trim1 trim2 trim3 trim4 vddd 0 pixel_logic

* loads: the next pixel's SIN, the injection switch gates and the trim DAC (estimates)
xnext sout_next sout vddd 0 sg13g2_inv_1
ctest_p test_p 0 3f
ctest_n test_n 0 3f
ctrim0 trim0 0 2f
ctrim1 trim1 0 2f
ctrim2 trim2 0 2f
ctrim3 trim3 0 2f
ctrim4 trim4 0 2f

.save v(vddd) v(clk) v(sout) v(test_p) v(test_n) v(xlogic.hit_pulse) v(xlogic.a_clock) v(xlogic.b_clock) v(sel)
+ v(xlogic.sel_high) v(xlogic.sel_low) v(cfg) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 1415n

let half = maximum(v(vddd)) / 2
let failures = 0

* hit pulse width, at the gate output and at the counter clock
let pulse_width = -1
let clock_width = -1
meas tran pulse_width trig v(xlogic.hit_pulse) val=$&half rise=1 td=600n targ v(xlogic.hit_pulse) val=$&half fall=1 td=600n
meas tran clock_width trig v(xlogic.a_clock) val=$&half rise=1 td=660n targ v(xlogic.a_clock) val=$&half fall=1 td=660n
let pulse_ns = pulse_width * 1e9
let clock_ns = clock_width * 1e9
echo "hit_pulse_ns = $&pulse_ns"
echo "count_clock_ns = $&clock_ns"
if pulse_ns < 0.5
  let failures = failures + 1
end
if clock_ns < 0.5
  let failures = failures + 1
end

* Each SEL edge changes the counters' mode only after the longest hit pulse has ended,
* and early enough for the first CLK edge 6 ns later.
let settle_fall = -1
let settle_rise = -1
meas tran settle_fall trig v(sel) val=$&half fall=1 td=600n targ v(xlogic.sel_low) val=$&half rise=1 td=600n
meas tran settle_rise trig v(sel) val=$&half rise=1 td=1100n targ v(xlogic.sel_high) val=$&half rise=1 td=1100n
let settle_ns = settle_fall * 1e9
let settle_least_ns = settle_rise * 1e9
if settle_rise > settle_fall
  let settle_ns = settle_rise * 1e9
  let settle_least_ns = settle_fall * 1e9
end
echo "select_settle_ns = $&settle_ns"
if settle_least_ns <= pulse_ns
  let failures = failures + 1
end
if settle_ns > 5
  let failures = failures + 1
end

* Counter A takes exactly 15 edges after SEL and counter B none. The two
* measures that must find nothing print errors.
let a_edge15 = -1
let a_edge16 = -1
let b_edge1 = -1
meas tran a_edge15 when v(xlogic.a_clock)=$&half rise=15 td=1121n
meas tran a_edge16 when v(xlogic.a_clock)=$&half rise=16 td=1121n
meas tran b_edge1 when v(xlogic.b_clock)=$&half rise=1 td=1121n
let a_shifts = 15
if a_edge15 < 0
  let a_shifts = 0
  let failures = failures + 1
end
if a_edge16 > 0
  let a_shifts = 16
  let failures = failures + 1
end
if b_edge1 > 0
  let failures = failures + 1
end
echo "a_shifts = $&a_shifts"

* SOUT 1 ns before each readout edge, most significant bit first
let word = 0
let bit_index = 0
while bit_index < 15
  let sample_time = 1125n + 20n * bit_index
  meas tran sample find v(sout) at=$&sample_time
  let word = word * 2
  if sample > half
    let word = word + 1
  end
  let bit_index = bit_index + 1
end
echo "sout_word = $&word"
* 0x5555 and three hits give 0x2aa8, and the hit in configuration is not counted
if word <> 10920
  let failures = failures + 1
end

* Trim code on the outputs: 16 once VDDD is up with RST_N low, then each written code
let code_times = vector(3)
let code_times[0] = 195n
let code_times[1] = 490n
let code_times[2] = 1410n
let codes = vector(3) * 0
let index = 0
while index < 3
  let code_time = code_times[index]
  let bit_index = 4
  while bit_index >= 0
    meas tran level find v(trim$&bit_index) at=$&code_time
    let codes[index] = 2 * codes[index]
    if level > half
      let codes[index] = codes[index] + 1
    end
    let bit_index = bit_index - 1
  end
  let index = index + 1
end
let trim_reset_code = codes[0]
let trim_first_code = codes[1]
let trim_second_code = codes[2]
echo "trim_reset_code = $&trim_reset_code"
echo "trim_first_code = $&trim_first_code"
echo "trim_second_code = $&trim_second_code"
if trim_reset_code <> 16
  let failures = failures + 1
end
if trim_first_code <> 11
  let failures = failures + 1
end
if trim_second_code <> 20
  let failures = failures + 1
end

* SOUT 1 ns before each configuration edge: the reset code, then the first written code
let read_starts = vector(2)
let read_starts[0] = 379n
let read_starts[1] = 819n
let reads = vector(2) * 0
let index = 0
while index < 2
  let bit_index = 0
  while bit_index < 5
    let sample_time = read_starts[index] + 20n * bit_index
    meas tran sample find v(sout) at=$&sample_time
    let reads[index] = 2 * reads[index]
    if sample > half
      let reads[index] = reads[index] + 1
    end
    let bit_index = bit_index + 1
  end
  let index = index + 1
end
let trim_read_reset = reads[0]
let trim_read_first = reads[1]
echo "trim_read_reset = $&trim_read_reset"
echo "trim_read_first = $&trim_read_first"
if trim_read_reset <> 16
  let failures = failures + 1
end
if trim_read_first <> 11
  let failures = failures + 1
end

* injection switch gates with TEST high
meas tran test_p_high find v(test_p) at=800n
meas tran test_n_high find v(test_n) at=800n
if test_p_high < half
  let failures = failures + 1
end
if test_n_high > half
  let failures = failures + 1
end

echo "smoke_failures = $&failures"
wrdata logic_smoke.txt v(clk) v(sout)
.endc

.end
