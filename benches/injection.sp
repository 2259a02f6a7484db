* injection: charge that a 132.5 mV VCAL step puts into IN through the drawn core's injection capacitors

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

* sensor, and the charge meter on IN
* The meter is a source at IN's own operating level, joined through 1 Ohm once the operating point is
* known, so that IN stays put while VCAL steps and every charge that the step moves flows through it.
* OUT is held at VBL the same way, so that the reset's pair stays balanced and adds no current to IN.
csensor in 0 50f
vheld held 0 0.4
rheld held in 1e15
vouthold out_held 0 0.6
routhold out_held out 1e15

* test pulse: TEST high from 0.5 us, VCAL at 132.5 mV from 1 us to 1.25 us, 1 ns edges through 50 Ohm
vtest test_source 0 pulse(0 {vddd} 0.5u 0.2n 0.2n 2u 1)
rtest test_source test 100
vtestn test_n_source 0 pulse({vddd} 0 0.5u 0.2n 0.2n 2u 1)
rtestn test_n_source test_n 100
vcal vcal_source 0 pulse(0 0.1325 1u 1n 1n 249n 1)
rcal vcal_source vcal 50

* trim code 16
vtrimlow trim_low_source 0 0
rtrimlow trim_low_source trim_low 100
vtrimhigh trim_high_source 0 {vddd}
rtrimhigh trim_high_source trim_high 100

.include $ROOT/cells/core.sp
.include $ROOT/benches/core_loads.inc

.options method=gear reltol=1e-4 itl1=5000 itl2=1000 rshunt=1e12
.nodeset v(in)=0.37 v(out)=0.6 v(boost)=0.59
.control
set num_threads=1

* IN's operating level, then IN held there
op
let in_level = v(in)
echo "in_level_v = $&in_level"
alter vheld dc = in_level
alter rheld = 1
alter routhold = 1
save i(vheld) v(vcal)
tran 0.2n 1.6u 0 1n

* charge of each VCAL edge, less the meter's standing current over the same time
meas tran i_rest avg i(vheld) from=0.8u to=0.99u
meas tran q_rise integ i(vheld) from=0.99u to=1.24u
meas tran q_fall integ i(vheld) from=1.24u to=1.49u
meas tran vcal_high avg v(vcal) from=1.2u to=1.24u
let rise_e = abs(q_rise - i_rest*0.25u)/1.602177e-19
let fall_e = abs(q_fall - i_rest*0.25u)/1.602177e-19
let step_mv = 1000*vcal_high
let e_per_mv = fall_e/step_mv
let rest_na = 1e9*i_rest
echo "meter_rest_na = $&rest_na"
echo "vcal_step_mv = $&step_mv"
echo "injected_rise_e = $&rise_e"
echo "injected_e = $&fall_e"
echo "injection_e_per_mv = $&e_per_mv"
.endc
.end
