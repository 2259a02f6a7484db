kaipixelcounter quiet: no charge, threshold at 450 e-, the other counter shifting at 50 MHz
.include $ROOT/cells/channel.sp
.include $ROOT/cells/front_end.sp
.include $ROOT/cells/core.sp
.include $ROOT/build/logic/pixel_logic.spice
.include $ROOT/benches/channel_pins.inc

.param qcal=450
.param ikrum_a=3n

* no injection: VCAL rests at 0 V and TEST stays low
rvcal vcal 0 50
rtest test 0 100

* two real hits while the other counter shifts, each left to the reset's own decay
* The near-threshold charge is the smallest that fires at the calibrated VTH plus 20 e-: 488, 477 and
* 492 e- fire in the firing bench at tt (1.20 V), ss (1.08 V) and ff (1.32 V).
* The near-threshold hit comes 940 ns after the real one. The real hit leaves OUT 7 to 10 mV below its
* baseline 450 to 500 ns after its charge at tt and ff, and over the 50 ns before the near-threshold hit
* OUT averages 0.5 to 1 mV above the baseline. That adds 7 to 13 e- to the near-threshold charge.
.param hit_at=2.61u near_at=3.55u
.param near_e={vdd < 1.14 ? 497 : (vdd > 1.26 ? 512 : 508)}
isensorhit in 0 pulse(0 {1656*1.602177e-19/5n} {hit_at} 0.1n 0.1n 4.9n 1)
isensornear in 0 pulse(0 {near_e*1.602177e-19/5n} {near_at} 0.1n 0.1n 4.9n 1)

* Breakpoints where the logic switches, written by the control section: corners every 2 ns over the
* VDDD ramp, every 0.5 ns for 8 ns after each SEL edge and over each HIT edge of the two hits (0.25 ns
* where HIT rises), and every 0.2 ns from 0.2 to 1 ns after each CLK edge. Without short steps there the
* whole channel stops with a time step too small (doc/failures.rst). Each source drives 1 GOhm only.
vcomb comb 0 pwl(0 0 1 0)
rcomb comb 0 1g
vclockcomb clock_comb 0 pwl(0 0 1 0)
rclockcomb clock_comb 0 1g
.csparam hit_at={hit_at}
.csparam near_at={near_at}
.csparam near_e={near_e}
.csparam hit_level={vddd/2}

* CLK: after the calibration window, 15 clocks preload the counting counter, 60 clocks (4 words) shift
* the other one while both hits come, 15 clocks read back. Each 50 MHz clock costs about 90 time points.
* The bursts are sources in series, each adding to the one below.
vclk1 clk_a 0 pulse(0 {vddd} 1.1u 0.2n 0.2n 9.8n 20n 15)
vclk2 clk_b clk_a pulse(0 {vddd} 2.6u 0.2n 0.2n 9.8n 20n 60)
vclk3 clk_src clk_b pulse(0 {vddd} 4u 0.2n 0.2n 9.8n 20n 15)
rclk clk_src clk 100

* SIN: the preload word, MSB first, then a 7-bit pattern, each bit changing on a falling CLK edge
vsin1 sin_a 0 pwl(0 {vddd} 1110n {vddd} 1110.2n 0 1130n 0 1130.2n {vddd} 1150n {vddd} 1150.2n 0 1170n 0 1170.2n 0 1190n
+ 0 1190.2n {vddd} 1210n {vddd} 1210.2n {vddd} 1230n {vddd} 1230.2n {vddd} 1250n {vddd} 1250.2n 0 1270n 0 1270.2n 0 1290n
+ 0 1290.2n {vddd} 1310n {vddd} 1310.2n 0 1330n 0 1330.2n {vddd} 1350n {vddd} 1350.2n {vddd} 1370n {vddd} 1370.2n 0 1390n
+ 0 1390.2n 0)
vsin2 sin_src sin_a pwl(0 0 20n 0 20.2n {vddd} 40n {vddd} 40.2n {vddd} 60n {vddd} 60.2n 0 80n 0 80.2n {vddd}
+ 100n {vddd} 100.2n 0 120n 0 120.2n 0 139.8n 0 140n 0) r=0 td=2590n
rsin sin_src sin 100

* SEL: high to preload, low while the other counter shifts, high to read back; each edge with CLK low
vsel1 sel_a 0 {vddd}
vsel2 sel_a sel_src pulse(0 {vddd} 1.45u 0.2n 0.2n 2.45u 1)
rsel sel_src sel 100

* RST_N released before the preload
vrst rst_src 0 pulse(0 {vddd} 1u 0.2n 0.2n 1 2)
rrst rst_src rst_n 100

* The operating point comes from plain Newton steps from the fixture's starting guesses, so gmin and
* source stepping are off, and the post-processing refuses a log that shows any.
* chgtol=1e-12 lets the step grow once the bond's ring after a clock edge has died down. With the
* default 1e-14 a clock cycle took 240 time points, two thirds of them in that ring, against 90 now.
* The count and the calibration do not move with it; OUT's largest excursion reads up to 0.6 mV
* lower than at the default (doc/failures.rst).
.options method=gear reltol=1e-3 chgtol=1e-12 itl1=500 gminsteps=0 srcsteps=0
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(xch.xfront.out) v(ibias) v(ikrum) v(supa) i(vsupa) v(clk) v(sout) v(sin) v(vth) v(vss) v(xch.hit)

* breakpoint windows: the VDDD ramp, the SEL edges and the HIT edges of both hits
* Windows 3 and 5 hold coarse corners until each hit's OUT has fallen back through VTH, and are then
* replaced by the window over its HIT falling edge. A PWL source takes a new corner as a breakpoint only
* once the run has passed its former next corner, so those coarse corners must come first.
let window_start = vector(7)
let window_start[0] = 20n
let window_start[1] = 1450n
let window_start[2] = hit_at + 16n
let window_start[3] = hit_at + 150n
let window_start[4] = near_at + 58n
let window_start[5] = near_at + 120n
let window_start[6] = 3900n
let window_stop = window_start + 8n
let window_stop[0] = 120n
let window_stop[2] = hit_at + 40n
let window_stop[3] = hit_at + 350n
let window_stop[4] = near_at + 110n
let window_stop[5] = near_at + 320n
let window_spacing = window_start*0 + 0.5n
let window_spacing[0] = 2n
let window_spacing[2] = 0.25n
let window_spacing[3] = 10n
let window_spacing[4] = 0.25n
let window_spacing[5] = 10n
let comb_start = window_start
let comb_stop = window_stop
let comb_spacing = window_spacing
source benches/breakpoint_comb.ctl
alter @vcomb[pwl] = comb

* breakpoint windows after each edge of the 15, 60 and 15 clocks from 1.1, 2.6 and 4 us
let clock_edge = vector(180)
let clock = floor(clock_edge/2)
let comb_start = 1.1u + clock*20n + (clock ge 15)*1.2u + (clock ge 75)*0.2u
let comb_start = comb_start + (clock_edge - 2*clock)*10n + 0.2n
let comb_stop = comb_start + 0.8n
let comb_spacing = comb_start*0 + 0.2n
source benches/breakpoint_comb.ctl
alter @vclockcomb[pwl] = comb

* one run, stopped while the threshold is set
stop when time > 0.95u
tran 5n 4.35u
source benches/threshold_calibration.ctl
delete all

* stopped again once each hit's OUT is back below VTH, to place the window over its HIT falling edge
* HIT fell 73 to 89 ns after that crossing at tt, ss and ff, and each window runs from 56 to 100 ns after
* it. The delay is taken on the hits themselves, not on a 1656 e- charge in the calibration segment: such
* a charge at 200 ns left OUT 2.5 to 4.2 mV low at 590 ns, and VTH came out 3.2 to 5.3 mV low. SAMPLE
* returned 97 ns after HIT fell at tt and ff, outside the windows, and the runs went through it.
let decay_from = hit_at + 150n
let decay_window = 3
source benches/decay_stop.ctl
let decay_ns = 1e9*(decay_cross - hit_at)
echo "decay_ns = $&decay_ns"

* The near-threshold hit's crossing is searched from 80 ns after its charge. OUT was above VTH from 30 ns
* on at tt and ff, and fell back through it 83 to 105 ns after the charge at ss, tt and ff.
let decay_from = near_at + 80n
let decay_window = 5
source benches/decay_stop.ctl
let near_decay_ns = 1e9*(decay_cross - near_at)
echo "near_decay_ns = $&near_decay_ns"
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

* analog power: VDDA at the bench source plus each bench current at its pin, with no clock running
* While the counter shifts, the average of the VDDA current moves by up to 3% with the solver's charge
* tolerance, since it holds the bond's ring after each clock edge. Between the preload and the shifting
* it stays within 0.01%, and it lies within 0.3% of the shifting window's figure at the default tolerance.
let p_vdda = -i(vsupa)*v(supa)
meas tran pa avg p_vdda from=1.9u to=2.55u
meas tran vib avg v(ibias) from=1.9u to=2.55u
meas tran vik avg v(ikrum) from=1.9u to=2.55u
let analog_uw = 1e6*(pa + @iibias[dc]*vib + @iikrum[dc]*vik)
echo "analog_uw = $&analog_uw"

* VTH in the frame against its calibration
meas tran vth_frame avg v(vth) from=2.6u to=3.8u
let vth_error_mv = 1000*(vth_frame - $vth_value)
echo "vth_error_mv = $&vth_error_mv"

* HIT edges of both hits
echo "near_e = $&near_e"
meas tran hit_rise when v(xch.hit)=$&hit_level rise=1 from=$&hit_at
meas tran hit_fall when v(xch.hit)=$&hit_level fall=1 from=$&hit_at
meas tran near_rise when v(xch.hit)=$&hit_level rise=1 from=$&near_at
meas tran near_fall when v(xch.hit)=$&hit_level fall=1 from=$&near_at
let hit_rise_ns = 1e9*(hit_rise - hit_at)
let hit_fall_ns = 1e9*(hit_fall - hit_at)
let near_rise_ns = 1e9*(near_rise - near_at)
let near_fall_ns = 1e9*(near_fall - near_at)
echo "hit_rise_ns = $&hit_rise_ns"
echo "hit_fall_ns = $&hit_fall_ns"
echo "near_rise_ns = $&near_rise_ns"
echo "near_fall_ns = $&near_fall_ns"

* chip ground and OUT while the other counter shifts, against the calibration's baseline, and the margin
* left to the threshold
* OUT and the margin leave out each hit from its charge until 150 ns after its HIT falls. VTH moves with
* chip ground at the clock edges, so the margin is taken point by point. OUT's lowest point is the real
* hit's undershoot, 8 to 11 mV below the baseline.
let base_cal = $base_value
meas tran out_settled avg v(xch.xfront.out) from=2.5u to=2.6u
meas tran gnd_max max v(vss) from=2.6u to=3.8u
meas tran gnd_min min v(vss) from=2.6u to=3.8u
let kept = (time ge 2.6u)*(time le 3.8u)
let kept = kept*((time lt hit_at) + (time gt hit_fall + 150n))
let kept = kept*((time lt near_at) + (time gt near_fall + 150n))
let out_kept = v(xch.xfront.out)*kept + base_cal*(1 - kept)
let out_min = vecmin(out_kept)
let out_max = vecmax(out_kept)
let margin_v = vecmin(v(vth) - v(xch.xfront.out) + 1 - kept)
let settle_mv = 1000*(out_settled - base_cal)
let gnd_excursion_mv = 1000*max(abs(gnd_max), abs(gnd_min))
let out_excursion_mv = 1000*max(abs(out_max - base_cal), abs(out_min - base_cal))
let margin_mv = 1000*margin_v
let margin_e = 450*margin_v/(vth_frame - base_cal)
echo "out_settle_mv = $&settle_mv"
echo "gnd_excursion_mv = $&gnd_excursion_mv"
echo "out_excursion_mv = $&out_excursion_mv"
echo "threshold_margin_mv = $&margin_mv"
echo "threshold_margin_e = $&margin_e"
echo "out_min_v = $&out_min"
echo "out_max_v = $&out_max"

wrdata readout.txt v(clk) v(sout) v(sin)
rusage time
rusage tranpoints
.endc
.end
