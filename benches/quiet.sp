kaipixelcounter quiet: no charge, threshold at 450 e-, the other counter shifting at 50 MHz
.include $ROOT/cells/channel.sp
.include $ROOT/cells/front_end.sp
.include $ROOT/cells/core.sp
.include $ROOT/build/logic/pixel_logic.spice
.include $ROOT/benches/channel_pins.inc

.param qcal=450
.param vthr=0.7
.param ikrum_a=3n

* no injection: VCAL rests at 0 V and TEST stays low
rvcal vcal 0 50
rtest test 0 100

* one real hit of 1656 e- at 1.5 us, while the counting counter is enabled and before any shifting
* The same charge of the other sign follows 150 ns later, as a VCAL return edge would, so that HIT falls
* at a placed time at every corner and not on the reset's slow decay, which at ss ends it 237 ns after.
isensorhit in 0 pulse(0 53.06n 1.5u 0.1n 0.1n 4.9n 1)
isensorback 0 in pulse(0 53.06n 1.65u 0.1n 0.1n 4.9n 1)

* Breakpoints where HIT can switch: corners every 0.5 ns from 14 to 46 ns after each charge. Without short
* steps on the HIT edges the whole channel stops with a time step too small (doc/failures.rst). A pulse
* train does not serve here, since ngspice sets a breakpoint only at its first corner. The source
* drives 1 GOhm only.
vcomb comb 0 pwl(0 0 1514n 0 1514.5n 1 1515n 0 1515.5n 1 1516n 0 1516.5n 1 1517n 0 1517.5n 1 1518n 0
+ 1518.5n 1 1519n 0 1519.5n 1 1520n 0 1520.5n 1 1521n 0 1521.5n 1 1522n 0 1522.5n 1 1523n 0 1523.5n 1
+ 1524n 0 1524.5n 1 1525n 0 1525.5n 1 1526n 0 1526.5n 1 1527n 0 1527.5n 1 1528n 0 1528.5n 1 1529n 0
+ 1529.5n 1 1530n 0 1530.5n 1 1531n 0 1531.5n 1 1532n 0 1532.5n 1 1533n 0 1533.5n 1 1534n 0 1534.5n 1
+ 1535n 0 1535.5n 1 1536n 0 1536.5n 1 1537n 0 1537.5n 1 1538n 0 1538.5n 1 1539n 0 1539.5n 1 1540n 0
+ 1540.5n 1 1541n 0 1541.5n 1 1542n 0 1542.5n 1 1543n 0 1543.5n 1 1544n 0 1544.5n 1 1545n 0 1545.5n 1
+ 1546n 0 1664n 0 1664.5n 1 1665n 0 1665.5n 1 1666n 0 1666.5n 1 1667n 0 1667.5n 1 1668n 0 1668.5n 1
+ 1669n 0 1669.5n 1 1670n 0 1670.5n 1 1671n 0 1671.5n 1 1672n 0 1672.5n 1 1673n 0 1673.5n 1 1674n 0
+ 1674.5n 1 1675n 0 1675.5n 1 1676n 0 1676.5n 1 1677n 0 1677.5n 1 1678n 0 1678.5n 1 1679n 0 1679.5n 1
+ 1680n 0 1680.5n 1 1681n 0 1681.5n 1 1682n 0 1682.5n 1 1683n 0 1683.5n 1 1684n 0 1684.5n 1 1685n 0
+ 1685.5n 1 1686n 0 1686.5n 1 1687n 0 1687.5n 1 1688n 0 1688.5n 1 1689n 0 1689.5n 1 1690n 0 1690.5n 1
+ 1691n 0 1691.5n 1 1692n 0 1692.5n 1 1693n 0 1693.5n 1 1694n 0 1694.5n 1 1695n 0 1695.5n 1 1696n 0)
rcomb comb 0 1g

* CLK: after the calibration window, 15 clocks preload the counting counter, 60 clocks (4 words) shift
* the other one once OUT has settled from the hit, 15 clocks read back. Each 50 MHz clock costs about 6 s of CPU on the kit's cells.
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

* With the extracted core, the operating point at ss failed gmin and source stepping and then the transient
* fallback. Gmin stepping from the start (noopiter) with up to 1000 Newton steps a stage (itl2) finds it.
.options method=gear reltol=1e-3 itl1=5000 itl2=1000 noopiter
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(xch.xfront.out) v(ibias) v(ikrum) v(supa) i(vsupa) v(clk) v(sout) v(sin) v(vth) v(vss)

* threshold at the corner: exactly 450 e- from the sensor, VTH = baseline + peak
tran 2n 0.9u
meas tran base find v(xch.xfront.out) at=190n
meas tran peak max v(xch.xfront.out) from=200n to=0.9u
let vth_cal = peak
let cal_peak_mv = 1000*(peak - base)
echo "vth_v = $&vth_cal"
echo "cal_peak_mv = $&cal_peak_mv"
set vth_value = "$&vth_cal"
set base_value = "$&base"

alterparam qcal=0
alterparam vthr=$vth_value
reset

* frame
tran 5n 4.35u
meas tran ib0 find v(ibias) at=0
meas tran ib1 find v(ibias) at=1u
meas tran ik0 find v(ikrum) at=0
meas tran ik1 find v(ikrum) at=1u
let op_ibias_mv = 1000*abs(ib1 - ib0)
let op_ikrum_mv = 1000*abs(ik1 - ik0)
echo "op_ibias_mv = $&op_ibias_mv"
echo "op_ikrum_mv = $&op_ikrum_mv"

* analog power: VDDA at the bench source plus each bench current at its pin
let p_vdda = -i(vsupa)*v(supa)
meas tran pa avg p_vdda from=2.6u to=3.8u
meas tran vib avg v(ibias) from=2.6u to=3.8u
meas tran vik avg v(ikrum) from=2.6u to=3.8u
let analog_uw = 1e6*(pa + 1u*vib + 3n*vik)
echo "analog_uw = $&analog_uw"

* VTH in the frame against its calibration
meas tran vth_frame avg v(vth) from=2.6u to=3.8u
let vth_error_mv = 1000*(vth_frame - $vth_value)
echo "vth_error_mv = $&vth_error_mv"

* chip ground and OUT while the other counter shifts, against the calibration's baseline, and the margin
* left to the threshold
let base_cal = $base_value
meas tran out_settled avg v(xch.xfront.out) from=2.5u to=2.6u
meas tran gnd_max max v(vss) from=2.6u to=3.8u
meas tran gnd_min min v(vss) from=2.6u to=3.8u
meas tran out_min min v(xch.xfront.out) from=2.6u to=3.8u
meas tran out_max max v(xch.xfront.out) from=2.6u to=3.8u
let settle_mv = 1000*(out_settled - base_cal)
let gnd_excursion_mv = 1000*max(abs(gnd_max), abs(gnd_min))
let out_excursion_mv = 1000*max(abs(out_max - base_cal), abs(out_min - base_cal))
let margin_mv = 1000*(vth_frame - out_max)
let margin_e = 450*(vth_frame - out_max)/(vth_frame - base_cal)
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
