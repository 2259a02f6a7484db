* pixel_logic smoke run on the kit transistors: preload, three hits, swap, readout

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/logic/pixel_logic.spice

.param vdd=1.2
.temp 27
.param tswap=335n
.param tsel=720n

* supply
vsupply vddd 0 {vdd}

* reset, and SEL high for the preload, low to count, high to read A
vrst rst_src 0 pwl(0 0 20n 0 20.1n {vdd})
vsel sel_src 0 pwl(0 {vdd} {tswap} {vdd} {tswap+0.1n} 0 {tsel} 0 {tsel+0.1n} {vdd})

* Counter A is preloaded with 0x5555 through SIN, so every flop toggles on every hit.
* CLK runs at 50 MHz in two bursts of 15 edges: from 40 ns and from 6 ns after the
* SEL edge at tsel, the shortest legal wait. The windows open and close while CLK is low.
vpreload_window preload 0 pwl(0 0 35n 0 35.1n 1 {tswap} 1 {tswap+0.1n} 0)
vread_window read 0 pwl(0 0 {tsel+1n} 0 {tsel+1.1n} 1)
vpreload_clock preload_clock 0 pulse(0 1 0 0.1n 0.1n 9.9n 20n)
vread_clock read_clock 0 pulse(0 1 6n 0.1n 0.1n 9.9n 20n)
vsin_wave sin_wave 0 pulse(0 1 32n 0.1n 0.1n 19.9n 40n)
bclk clk_src 0 v = vdd * (v(preload_clock) * v(preload) + v(read_clock) * v(read))
bsin sin_src 0 v = vdd * v(sin_wave) * v(preload)

* Hits hold HIT high for 150 ns. The third rises 1 ns before SEL and stays high
* through half the readout.
vhit hit_src 0 pwl(0 0 360n 0 360.5n {vdd} 510n {vdd} 510.5n 0
+ 540n 0 540.5n {vdd} 690n {vdd} 690.5n 0
+ {tsel-1n} 0 {tsel-0.5n} {vdd} {tsel+149.5n} {vdd} {tsel+150n} 0)

vtest test_src 0 pwl(0 0 100n 0 100.1n {vdd} 300n {vdd} 300.1n 0)

* source impedance of the drivers
rrst rst_src rst_n 1k
rsel sel_src sel 1k
rclk clk_src clk 1k
rsin sin_src sin 1k
rhit hit_src hit 1k
rtest test_src test 1k

xlogic hit clk sel rst_n sin test sout test_p test_n vddd 0 pixel_logic

* loads: the next pixel's SIN and the injection switch gates (estimates)
xnext sout_next sout vddd 0 sg13g2_inv_1
ctest_p test_p 0 3f
ctest_n test_n 0 3f

.save v(vddd) v(clk) v(sout) v(test_p) v(test_n) v(xlogic.hit_pulse) v(xlogic.a_clock) v(xlogic.b_clock) v(sel)
+ v(xlogic.sel_high) v(xlogic.sel_low)
.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 1015n

let half = maximum(v(vddd)) / 2
let failures = 0

* hit pulse width, at the gate output and at the counter clock
let pulse_width = -1
let clock_width = -1
meas tran pulse_width trig v(xlogic.hit_pulse) val=$&half rise=1 targ v(xlogic.hit_pulse) val=$&half fall=1
meas tran clock_width trig v(xlogic.a_clock) val=$&half rise=1 td=340n targ v(xlogic.a_clock) val=$&half fall=1 td=340n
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
meas tran settle_fall trig v(sel) val=$&half fall=1 targ v(xlogic.sel_low) val=$&half rise=1
meas tran settle_rise trig v(sel) val=$&half rise=1 td=700n targ v(xlogic.sel_high) val=$&half rise=1 td=700n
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
meas tran a_edge15 when v(xlogic.a_clock)=$&half rise=15 td=721n
meas tran a_edge16 when v(xlogic.a_clock)=$&half rise=16 td=721n
meas tran b_edge1 when v(xlogic.b_clock)=$&half rise=1 td=721n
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
  let sample_time = 725n + 20n * bit_index
  meas tran sample find v(sout) at=$&sample_time
  let word = word * 2
  if sample > half
    let word = word + 1
  end
  let bit_index = bit_index + 1
end
echo "sout_word = $&word"
* 0x5555 and three hits give 0x2aa8
if word <> 10920
  let failures = failures + 1
end

* injection switch gates with TEST high
meas tran test_p_high find v(test_p) at=200n
meas tran test_n_high find v(test_n) at=200n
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
