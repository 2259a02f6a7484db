* core_gain: charge gain of the drawn core at 1656 e- with the 50 fF sensor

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

* sensor and its 1656 e- pulse (265.3 aC in 5 ns)
csensor in 0 50f
isensor in 0 pulse(0 53.06n 1u 0.5n 0.5n 4.5n 1)

* test inputs at rest
vtest test_source 0 0
rtest test_source test 100
vtestn test_n_source 0 {vddd}
rtestn test_n_source test_n 100
vcal vcal_source 0 0
rcal vcal_source vcal 50

* trim code 16
vtrimlow trim_low_source 0 0
rtrimlow trim_low_source trim_low 100
vtrimhigh trim_high_source 0 {vddd}
rtrimhigh trim_high_source trim_high 100

* core, joined at its gate and cascode pins, with bias, discriminator and trim DAC as loads
.include $ROOT/cells/core.sp
.include $ROOT/cells/bias.sp
.include $ROOT/cells/discriminator.sp
.include $ROOT/cells/trim_dac.sp
.include $ROOT/benches/core_loads.inc

* The 1 pS shunt on every node gives the floating capacitor midpoints a defined DC level, without
* which the operating point fails at some ss crossings. It adds under 1.5 pA anywhere.
.options method=gear reltol=1e-4 itl1=5000 rshunt=1e12

* Starting guesses for the operating point, from the ss run. Without them the extracted core's
* operating point failed in gmin and source stepping at ss with reltol=1e-5, and the transient
* operating point that ngspice then used left the baseline 12 mV below VBL.
.nodeset v(in)=0.37 v(out)=0.6 v(boost)=0.59
.tran 0.5n 1.8u 0 2n

.control
set num_threads=1
save v(out)
run

meas tran base avg v(out) from=0.8u to=0.99u
meas tran top max v(out) from=1u to=1.8u
let amp = top - base
let level90 = base + 0.9*amp
let t90 = -1
meas tran t90 when v(out)=level90 rise=1 from=1u

* The peak must come from a rising pulse on a baseline within 5 mV of VBL. A baseline further off
* means that ngspice fell back to a transient operating point, which leaves the hold node unsettled.
if t90 > 0 and abs(base - 0.6) < 0.005
  let gain = amp/1656*1e6
  echo "baseline_v = $&base"
  echo "gain_uv_per_e = $&gain"
else
  echo "pulse peak not found or baseline off VBL"
end
.endc
.end
