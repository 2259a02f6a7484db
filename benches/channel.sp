kaipixelcounter channel: 64 injected pulses of 1656 e- at 2 MHz, read back through the serial chain
.include $ROOT/cells/channel.sp
.include $ROOT/cells/front_end.sp
.include $ROOT/cells/core.sp
.include $ROOT/build/logic/pixel_logic.spice
.include $ROOT/benches/channel_pins.inc

.param qcal=450
.param ikrum_a=3n

* one 15-bit word at 50 MHz on CLK and SIN, both at 0 V before and after it
.subckt wordburst clk_p clk_n sin_p sin_n td=0 v=1.2
vclk clk_p clk_n pwl(0 0 10n 0 10.2n {v} 20n {v} 20.2n 0 30n 0 30.2n {v} 40n {v} 40.2n 0 50n 0 50.2n {v} 60n
+ {v} 60.2n 0 70n 0 70.2n {v} 80n {v} 80.2n 0 90n 0 90.2n {v} 100n {v} 100.2n 0 110n 0 110.2n {v} 120n {v}
+ 120.2n 0 130n 0 130.2n {v} 140n {v} 140.2n 0 150n 0 150.2n {v} 160n {v} 160.2n 0 170n 0 170.2n {v} 180n {v}
+ 180.2n 0 190n 0 190.2n {v} 200n {v} 200.2n 0 210n 0 210.2n {v} 220n {v} 220.2n 0 230n 0 230.2n {v} 240n {v}
+ 240.2n 0 250n 0 250.2n {v} 260n {v} 260.2n 0 270n 0 270.2n {v} 280n {v} 280.2n 0 290n 0 290.2n {v} 300n {v}
+ 300.2n 0) td={td}
vsin sin_p sin_n pwl(0 0 0.2n {v} 20n {v} 20.2n 0 40n 0 40.2n {v} 60n {v} 60.2n {v} 80n {v} 80.2n 0 100n 0
+ 100.2n 0 120n 0 120.2n {v} 140n {v} 140.2n {v} 160n {v} 160.2n {v} 180n {v} 180.2n 0 200n 0 200.2n 0 220n 0
+ 220.2n 0 240n 0 240.2n {v} 260n {v} 260.2n 0 280n 0 280.2n {v} 300n {v} 300.2n 0) td={td}
.ends wordburst

* VCAL: 64 pulses of 132.5 mV for 250 ns from 1 us, 1 ns edges through 50 Ohm
* Each falling edge injects 1656 e-. The second source holds VCAL high from the 65th rising edge on, so
* pulse 64's HIT falls at that edge, as every other pulse's does, and not by the reset's slow decay.
vcal1 vcal_a 0 pulse(0 0.1325 1u 1n 1n 249n 500n)
vcal2 vcal_a vcal_src pulse(0 -0.1325 33.25u 1n 1n 249n 500n)
rvcal vcal_src vcal 50

* TEST: high, one toggle while VCAL rests after pulse 33
vtest1 test_a 0 {vddd}
vtest2 test_a test_src pulse(0 {vddd} 17.33u 0.2n 0.2n 80n 1)
rtest test_src test 100

* CLK and SIN: the other counter shifts one word while this one counts, then 15 clocks read the
* counting counter. The word spans pulse 1's HIT rising edge and its falling edge at the next VCAL rise.
* A 50 MHz clock cycle costs about 90 time points at these tolerances (quiet deck), so the frame holds
* one word and not one on every pulse.
xword1 clk_a 0 sin_a 0 wordburst td=1.23u v={vddd}
vread clk_src clk_a pulse(0 {vddd} 33.7u 0.2n 0.2n 9.8n 20n 15)
rclk clk_src clk 100
rsin sin_a sin 100

* SEL rises with CLK low after the frame
vsel sel_src 0 pulse(0 {vddd} 33.6u 0.2n 0.2n 1 2)
rsel sel_src sel 100

* RST_N released after the VDDD ramp
vrst rst_src 0 pulse(0 {vddd} 200n 0.2n 0.2n 1 2)
rrst rst_src rst_n 100

* Step control over the HIT edges. With the extracted core, HIT rose 26.5 to 27.3 ns after a VCAL falling
* edge and fell 26.9 to 40.1 ns after a rising one at ff (a 2.1 us cut with a 0.2 ns largest step). A time
* step of a few ns that lands on a HIT edge never converges again: ngspice retries from the failed
* iterate, and the kit's OSDI MOS models have no predictor (doc/failures.rst). The corners of this
* source, written by the control section every 0.5 ns from 16 to 56 ns after each rising VCAL edge,
* every 0.25 ns from 14 to 36 ns after each falling one and every 1 ns over the VDDD ramp, are
* breakpoints, where ngspice shortens the step and drops the order. It loads nothing but 1 GOhm and is
* no part of the channel. With the trim register in the logic, 0.5 ns corners on HIT's rising edge let
* the run stop there at ff, and with the sampled reset balance the run stopped 47 ns after a rising edge at ss
* (doc/failures.rst).
vstep step 0 pwl(0 0 1 0)
rstep step 0 1g
vclockcomb clock_comb 0 pwl(0 0 1 0)
rclockcomb clock_comb 0 1g

* The operating point comes from plain Newton steps from the fixture's starting guesses, so gmin and
* source stepping are off, and the post-processing refuses a log that shows any.
* chgtol=1e-12 lets the step grow once the bonds' ring after an edge has died down, as in the quiet
* deck. A long step can then land on a flop's switching just after a CLK, SEL, TEST or RST_N edge, so
* each of those has a short window of its own.
.options method=gear reltol=1e-3 chgtol=1e-12 itl1=500 gminsteps=0 srcsteps=0
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(xch.xfront.out) v(ibias) v(ikrum) v(clk) v(sout)

* breakpoint windows: the VDDD ramp, then after each of 65 rising and 64 falling VCAL edges
let comb_window = vector(130)
let comb_pulse = floor((comb_window - 1)/2)
let comb_falling = comb_window - 1 - 2*comb_pulse
let comb_start = 1u + comb_pulse*500n + comb_falling*264n + (1 - comb_falling)*16n
let comb_stop = comb_start + 40n - comb_falling*18n
let comb_spacing = comb_start*0 + 0.5n - comb_falling*0.25n
let comb_start[0] = 20n
let comb_stop[0] = 120n
let comb_spacing[0] = 1n
source benches/breakpoint_comb.ctl
alter @vstep[pwl] = comb

* breakpoint windows after the logic's own edges: RST_N, each CLK edge of the word and the read-back,
* the two TEST edges and SEL
let clock_window = vector(64)
let in_word = (clock_window ge 1)*(clock_window le 30)
let in_read = clock_window ge 34
let in_clock = in_word + in_read
let comb_start = in_word*(1.23u + clock_window*10n + 0.2n) + in_read*(33.7u + (clock_window - 34)*10n + 0.2n)
let comb_start[0] = 200n
let comb_start[31] = 17.33u
let comb_start[32] = 17.41u
let comb_start[33] = 33.6u
let comb_spacing = 0.2n + (1 - in_clock)*0.3n
let comb_stop = comb_start + 0.8n + (1 - in_clock)*7.2n
source benches/breakpoint_comb.ctl
alter @vclockcomb[pwl] = comb

* one run, 10 ns largest step outside the windows of vstep, stopped while the threshold is set
stop when time > 0.95u
tran 10n 34.05u
source benches/threshold_calibration.ctl
delete all
resume

* operating point and frame
meas tran ib0 find v(ibias) at=0
meas tran ib1 find v(ibias) at=1u
meas tran ik0 find v(ikrum) at=0
meas tran ik1 find v(ikrum) at=1u
let op_ibias_mv = 1000*abs(ib1 - ib0)
let op_ikrum_mv = 1000*abs(ik1 - ik0)
echo "op_ibias_mv = $&op_ibias_mv"
echo "op_ikrum_mv = $&op_ikrum_mv"

meas tran out_min min v(xch.xfront.out) from=1u to=33.5u
meas tran out_max max v(xch.xfront.out) from=1u to=33.5u
echo "out_min_v = $&out_min"
echo "out_max_v = $&out_max"

* peaks of pulses 2 to 64 against pulse 1
let k = 0
let peak_first = 0
let peak_low = 10
let peak_high = 0
while k < 64
  let t_from = 1.25u + k*500n
  let t_to = t_from + 245n
  meas tran pk max v(xch.xfront.out) from=$&t_from to=$&t_to
  if k = 0
    let peak_first = pk
  else
    if pk < peak_low
      let peak_low = pk
    end
    if pk > peak_high
      let peak_high = pk
    end
  end
  let k = k + 1
end
echo "peak_first_v = $&peak_first"
echo "peak_low_v = $&peak_low"
echo "peak_high_v = $&peak_high"

wrdata readout.txt v(clk) v(sout)
rusage time
rusage tranpoints
.endc
.end
