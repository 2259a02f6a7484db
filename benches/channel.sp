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

* VCAL: 64 pulses of 132.5 mV at 2 MHz, 1 ns edges through 50 Ohm
* Each falling edge, at 1.25 us and every 500 ns after it, injects 1656 e-, and the rising edge 150 ns
* later takes it back while OUT is still well above VTH. HIT then falls at that edge after a steady
* delay, and not where the reset's slow decay crosses VTH, about 250 ns after the charge. VCAL first
* rises at 1 us, after the calibration, and pulse 1 rides on what follows: a negative 1656 e- step with
* OUT at rest and SAMPLE high drove OUT 44 mV above its baseline 340 ns later, past VTH, and a first
* step at 0.9 us fired HIT (doc/failures.rst). The third source holds VCAL high from pulse 64's rising
* edge on.
vcal0 vcal_b 0 pwl(0 0 1u 0 1.001u 0.1325 1.25u 0.1325 1.251u 0)
vcal1 vcal_a vcal_b pulse(0 0.1325 1.4u 1n 1n 349n 500n)
vcal2 vcal_a vcal_src pulse(0 -0.1325 33.25u 1n 1n 149n 500n)
rvcal vcal_src vcal 50

* TEST: high, one toggle while VCAL rests at 0 V with pulse 33's charge on
vtest1 test_a 0 {vddd}
vtest2 test_a test_src pulse(0 {vddd} 17.29u 0.2n 0.2n 80n 1)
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

* Step control over the HIT edges. A time step of a few ns that lands on a HIT edge never converges
* again: ngspice retries from the failed iterate, and the kit's OSDI MOS models have no predictor
* (doc/failures.rst). The corners of this source are breakpoints, where ngspice shortens the step and
* drops the order; it loads nothing but 1 GOhm and is no part of the channel. Each corner costs 4 to 5
* time points, since ngspice restarts after it with a tenth of the distance to the next one, so the
* windows are placed where HIT switches: wide over pulses 1 to 5, while the frame settles, and from
* 4 ns before to 6 ns after pulse 5's edges over every later pulse (control section).
vstep step 0 pwl(0 0 1 0)
rstep step 0 1g
.csparam hit_level={vddd/2}

* Breakpoints where the logic switches, written by the control section: corners every 1 ns over the VDDD
* ramp, every 0.5 ns for 8 ns after RST_N, SEL and each TEST edge, and every 0.2 ns from 0.2 to 1 ns
* after each CLK edge. This source drives 1 GOhm only.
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
save v(xch.xfront.out) v(ibias) v(ikrum) v(clk) v(sout) v(xch.hit)

* breakpoint windows over the HIT edges of pulses 1 to 5, from 10 to 36 ns after each charge (a corner
* every 0.25 ns) and from 10 to 56 ns after it is taken back (every 0.5 ns), and 20 ns of coarse corners
* after the stop that measures pulse 5
* Pulse 1 rides on the overshoot of VCAL's first rising edge, and its HIT fell 69 to 72 ns after its
* charge was taken back (a 6.3 us cut at tt, ss and ff), so its window runs to 80 ns. In that cut the
* edges of pulses 5 to 10 lay within 0.5 ns of each other at each corner, and those of pulses 1 to 4 up to
* 29 ns away from them. A PWL source takes its next corner as a breakpoint only when the run lands on one
* of its corners, so the windows that replace these keep them.
let first_index = vector(11)
let first_pulse = floor(first_index/2)
let first_falling = first_index - 2*first_pulse
let first_start = 1.25u + first_pulse*500n + 10n + first_falling*150n
let first_stop = first_start + 26n + first_falling*20n
let first_spacing = first_start*0 + 0.25n + first_falling*0.25n
let first_stop[1] = first_start[1] + 70n
let first_start[10] = 3.47u
let first_stop[10] = 3.49u
let first_spacing[10] = 10n
let comb_start = first_start
let comb_stop = first_stop
let comb_spacing = first_spacing
source benches/breakpoint_comb.ctl
alter @vstep[pwl] = comb

* breakpoint windows: the VDDD ramp, RST_N, each CLK edge of the word and the read-back, the two TEST
* edges and SEL
let clock_index = vector(65)
let clock_window = clock_index - 1
let in_word = (clock_window ge 1)*(clock_window le 30)
let in_read = clock_window ge 34
let in_clock = in_word + in_read
let comb_start = in_word*(1.23u + clock_window*10n + 0.2n) + in_read*(33.7u + (clock_window - 34)*10n + 0.2n)
let comb_start[1] = 200n
let comb_start[32] = 17.29u
let comb_start[33] = 17.37u
let comb_start[34] = 33.6u
let comb_spacing = 0.2n + (1 - in_clock)*0.3n
let comb_stop = comb_start + 0.8n + (1 - in_clock)*7.2n
let comb_start[0] = 20n
let comb_stop[0] = 120n
let comb_spacing[0] = 1n
source benches/breakpoint_comb.ctl
alter @vclockcomb[pwl] = comb

* one run, 10 ns largest step outside the windows, stopped while the threshold is set
stop when time > 0.95u
tran 10n 34.05u
source benches/threshold_calibration.ctl
delete all

* stopped again after pulse 5, to place the windows over the HIT edges of pulses 6 to 64 from its delays
stop when time > 3.46u
resume
delete all
let hit_rise = 0
let hit_fall = 0
meas tran hit_rise when v(xch.hit)=$&hit_level rise=1 from=3.25u to=3.4u
meas tran hit_fall when v(xch.hit)=$&hit_level fall=1 from=3.4u to=3.46u
if hit_rise eq 0
  echo "channel bench failed: pulse 5's HIT did not rise"
  quit 1
end
if hit_fall eq 0
  echo "channel bench failed: pulse 5's HIT did not fall"
  quit 1
end
let rise_delay = hit_rise - 3.25u
let fall_delay = hit_fall - 3.4u
let rise_ns = 1e9*rise_delay
let fall_ns = 1e9*fall_delay
echo "hit_rise_delay_ns = $&rise_ns"
echo "hit_fall_delay_ns = $&fall_ns"

* windows over the HIT edges of pulses 6 to 64, after the 11 above
let hit_index = vector(129)
let hit_window = hit_index - 11
let later = floor(hit_window/2) + 5
let falling = hit_window - 2*floor(hit_window/2)
let edge_at = 1.25u + later*500n + (1 - falling)*rise_delay + falling*(150n + fall_delay)
let comb_start = edge_at - 4n
let comb_stop = edge_at + 6n
let comb_spacing = comb_start*0 + 0.25n + falling*0.25n
let k = 0
while k < 11
  let comb_start[k] = first_start[k]
  let comb_stop[k] = first_stop[k]
  let comb_spacing[k] = first_spacing[k]
  let later[k] = first_pulse[k]
  let falling[k] = first_falling[k]
  let k = k + 1
end
let hit_start = comb_start
let hit_stop = comb_stop
source benches/breakpoint_comb.ctl
alter @vstep[pwl] = comb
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
  let t_to = t_from + 145n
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

* Each HIT edge must have at least 1 ns of its window before it and 4 ns after it, where the flops and the
* edge-to-pulse stage switch, or the run went through it with steps that the bench did not control. At ff
* the edges of pulses 6 to 64 moved by up to 2.3 ns from pulse 5's over the frame. Delays are from the VCAL
* edge that makes the edge; the figures are of pulses 6 to 64.
let outside = 0
let rise_low = 1000
let rise_high = 0
let fall_low = 1000
let fall_high = 0
let k = 0
while k < 129
  if k ne 10
    let t_from = 1.25u + later[k]*500n + falling[k]*150n
    let t_to = t_from + 100n
    let edge = 0
    if falling[k] = 0
      meas tran edge when v(xch.hit)=$&hit_level rise=1 from=$&t_from to=$&t_to
    else
      meas tran edge when v(xch.hit)=$&hit_level fall=1 from=$&t_from to=$&t_to
    end
    if edge < hit_start[k] + 1n
      let outside = outside + 1
    end
    if edge > hit_stop[k] - 4n
      let outside = outside + 1
    end
    let delay = 1e9*(edge - t_from)
    if k > 10
      if falling[k] = 0
        if delay < rise_low
          let rise_low = delay
        end
        if delay > rise_high
          let rise_high = delay
        end
      else
        if delay < fall_low
          let fall_low = delay
        end
        if delay > fall_high
          let fall_high = delay
        end
      end
    end
  end
  let k = k + 1
end
echo "hit_rise_delay_min_ns = $&rise_low"
echo "hit_rise_delay_max_ns = $&rise_high"
echo "hit_fall_delay_min_ns = $&fall_low"
echo "hit_fall_delay_max_ns = $&fall_high"
echo "hit_edges_outside_windows = $&outside"
if outside > 0
  echo "channel bench failed: $&outside HIT edges lie outside the part of their windows that covers them"
  quit 1
end

wrdata readout.txt v(clk) v(sout)
rusage time
rusage tranpoints
.endc
.end
