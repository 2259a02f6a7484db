* pulse: charge gain, width and baseline of the amplifier core

* supplies through the bond models
* Each bond inductor has 1 kOhm across it. Its corner is 160 GHz, far above every edge here, and
* without it ngspice stopped at the bond nodes with a time step too small.
vsupply supply 0 {vdd}
lvdda supply vdda_bond 1n
rvdda vdda_bond vdda 2
lgnd vss gnd_bond 1n
rgnd gnd_bond 0 2
rpvdda supply vdda_bond 1k
rpgnd vss gnd_bond 1k

.include $ROOT/benches/core_sources.inc

* sensor, its 1656 e- pulse (265.3 aC in 5 ns) and a 450 e- pulse (72.1 aC) for the linearity
csensor in 0 50f
isensor in 0 pulse(0 53.06n 1u 0.5n 0.5n 4.5n 1)
isensor450 in 0 pulse(0 14.42n 4.5u 0.5n 0.5n 4.5n 1)

* test pulse: TEST high from 2 us to 4 us, VCAL at 132.5 mV from 2.5 us to 2.75 us
vtest test_source 0 pulse(0 {vddd} 2u 0.2n 0.2n 2u 1)
rtest test_source test 100
vtestn test_n_source 0 pulse({vddd} 0 2u 0.2n 0.2n 2u 1)
rtestn test_n_source test_n 100
vcal vcal_source 0 pulse(0 0.1325 2.5u 1n 1n 249n 1)
rcal vcal_source vcal 50

* trim code 16
vtrimlow trim_low_source 0 0
rtrimlow trim_low_source trim_low 100
vtrimhigh trim_high_source 0 {vddd}
rtrimhigh trim_high_source trim_high 100

* device under test and its loads
.include $ROOT/cells/core.sp
.include $ROOT/benches/core_loads.inc

* The 1 pS shunt on every node gives the floating capacitor midpoints a defined DC level, without
* which the operating point fails at some ss crossings. It adds under 1.5 pA anywhere. With the
* thick-oxide slow mirror, gmin stepping at ss, 1.08 V and 0 C needs more than the default 100 Newton
* steps a stage (itl2), or the transient fallback leaves OUT near ground.
.options method=gear reltol=1e-4 itl1=5000 itl2=1000 rshunt=1e12

* On the extracted core, gmin and source stepping failed at tt, 0 C, 1.08 V and at ss, 0 C, 1.32 V
* without a start near the operating point.
.nodeset v(in)=0.37 v(out)=0.6 v(boost)=0.59
.tran 0.5n 5.5u 0 2n

.control
set num_threads=1
save v(out) v(vdda) v(in) v(xcore.xreset.tail)
run

* OUT against time for the datasheet plots
wrdata pulse_out.txt v(out)

* baseline, peak and edges of the sensor pulse
meas tran base avg v(out) from=0.8u to=0.99u
meas tran top max v(out) from=1u to=1.8u
let amp = top - base
let level10 = base + 0.1*amp
let level90 = base + 0.9*amp
let t10 = -1
let t90 = -1
let tfall = -1
meas tran t10 when v(out)=level10 rise=1 from=1u
meas tran t90 when v(out)=level90 rise=1 from=1u
meas tran tfall when v(out)=level10 fall=1 from=1u
meas tran bottom min v(out) from=1u to=2u

* OUT swing below the baseline on the rising VCAL edge
meas tran vcal_low min v(out) from=2.5u to=2.75u

* Krummenacher headroom through both pulses: tail source and reset device
let tail_vsd = v(vdda) - v(xcore.xreset.tail)
let reset_vsd = v(xcore.xreset.tail) - v(in)
meas tran tail_low min tail_vsd from=1u to=3.2u
meas tran reset_low min reset_vsd from=1u to=3.2u

* gain at 450 e- against the gain at 1656 e-
meas tran base450 avg v(out) from=4.3u to=4.49u
meas tran top450 max v(out) from=4.5u to=5.3u

if t10 > 0 and t90 > 0 and tfall > 0 and abs(base - 0.6) < 0.05
  let gain = amp/1656*1e6
  let width = (tfall - t10)*1e9
  let rise = (t90 - t10)*1e9
  let under = (base - bottom)*1e3
  let gain450 = (top450 - base450)/450*1e6
  let ratio = gain/gain450
  let offset = 1000*(base - 0.6)
  echo "baseline_v = $&base"
  echo "baseline_offset_mv = $&offset"
  echo "gain_450_uv_per_e = $&gain450"
  echo "gain_ratio = $&ratio"
  echo "gain_uv_per_e = $&gain"
  echo "width_ns = $&width"
  echo "rise_ns = $&rise"
  echo "undershoot_mv = $&under"
  echo "out_min_v = $&vcal_low"
  let tail_mv = 1000*tail_low
  let reset_mv = 1000*reset_low
  echo "krum_tail_vsd_mv = $&tail_mv"
  echo "krum_reset_vsd_mv = $&reset_mv"
else
  echo "pulse edges not found or baseline away from VBL"
end
.endc
.end
