kaipixelcounter rate_shift: threshold after 40 hits of 1656 e- at 2 MHz, against a 450 e- reference
.include $ROOT/cells/core.sp
.include $ROOT/cells/front_end.sp

.param vthr=0.75
.param qref=450
.param tref=200n
.param train=0
.param probe=0
.param qc=1.602177e-19

* supplies through the bond models
vsupply supply 0 {vdd}
lvdda supply vdda_bond 1n
rvdda vdda_bond vdda 2
lgnd vss gnd_bond 1n
rgnd gnd_bond 0 2
rpvdda supply vdda_bond 1k
rpgnd vss gnd_bond 1k

* bench currents, 100 GOhm and 1 pF at each pin
iibias 0 ibias 1u
ribias ibias 0 100G
cibias ibias 0 1p
iikrum ikrum 0 3n
rikrum ikrum 0 100G
cikrum ikrum 0 1p

* bench voltages through 1 kOhm
vblsource vbl_source 0 0.6
rbl vbl_source vbl 1k
vthsource vth_source 0 {vthr}
rth vth_source vth 1k

* sensor, 50 fF, charge of one sign only
* The reference comes at tref, the train of 40 hits from 4 us at 2 MHz, and the probe in the next
* 2 MHz slot after the train. Each charge arrives in 5 ns and is never taken back.
csensor in 0 50f
iref in 0 pulse(0 {qref*qc/5n} {tref} 0.1n 0.1n 4.9n 1)
itrain in 0 pulse(0 {train*1656*qc/5n} 4u 0.1n 0.1n 4.9n 0.5u 40)
iprobe in 0 pulse(0 {probe*450*qc/5n} 24u 0.1n 0.1n 4.9n 1)

* test off, VCAL at rest
vcal vcal_source 0 0
rcal vcal_source vcal 50
vtest test_source 0 0
rtest test_source test 100
vtestn test_n_source 0 {vddd}
rtestn test_n_source test_n 100

* trim code 16
vtrim4 trim4_source 0 {vddd}
rtrim4 trim4_source trim4 100
rtrim3 trim3 0 100
rtrim2 trim2 0 100
rtrim1 trim1 0 100
rtrim0 trim0 0 100

xfront in vcal vth vbl ibias ikrum test test_n trim0 trim1 trim2 trim3 trim4 hit vdda vss front_end
chit hit vss 5f

* Each operating point at ss needs a start near the amplifier's rest state, with the sample pulse high.
* Without it the fallback to a transient operating point left OUT at the supply with the mirror parked.
.options method=gear reltol=1e-4 itl1=1000 itl2=1000 rshunt=1e12
.nodeset v(in)=0.37 v(xfront.out)=0.6 v(xfront.boost)=0.59
.nodeset v(xfront.sample)={vdd} v(xfront.sample_n)=0 v(xfront.xdisc.stretch)=0
.nodeset v(xfront.xcore.xreset_slow)=0.51 v(xfront.xcore.xreset_dump)=0.51
.nodeset v(xfront.xcore.xreset_sense)=0.51 v(xfront.xcore.xreset_half)=0.51
.control
set num_threads=1
save v(xfront.out) v(hit)

* threshold: exactly 450 e-, VTH = baseline + peak, with VTH parked high
tran 2n 0.9u 0 2n
meas tran base find v(xfront.out) at=190n
meas tran peak max v(xfront.out) from=200n to=0.9u
let base_offset = abs(base - 0.6)
if base_offset > 0.02
  echo "rate_shift bench failed: baseline at $&base V, not a DC operating point"
  quit 1
end
echo "vth_v = $&peak"
set vth_value = "$&peak"
alterparam vthr=$vth_value

* reference, train and probe at the calibrated VTH
alterparam tref=2u
alterparam train=1
alterparam probe=1
reset
tran 2n 24.6u 0 5n
meas tran base_ref avg v(xfront.out) from=1.95u to=1.99u
meas tran peak_ref max v(xfront.out) from=2u to=2.4u
meas tran peak_probe max v(xfront.out) from=24u to=24.4u
if abs(base_ref - 0.6) > 0.02
  echo "rate_shift bench failed: baseline at $&base_ref V before the reference, not a DC operating point"
  quit 1
end
let gain450 = 1e6*(peak_ref - base_ref)/450
let shift_e = 1e6*(peak_ref - peak_probe)/gain450
echo "gain_450_uv_per_e = $&gain450"
meas tran base_hit1 avg v(xfront.out) from=3.97u to=3.998u
meas tran base_hit10 avg v(xfront.out) from=8.47u to=8.498u
meas tran base_hit40 avg v(xfront.out) from=23.47u to=23.498u
let hit1_mv = 1000*(base_hit1 - base_ref)
let hit10_mv = 1000*(base_hit10 - base_ref)
let hit40_mv = 1000*(base_hit40 - base_ref)
echo "baseline_hit1_mv = $&hit1_mv"
echo "baseline_hit10_mv = $&hit10_mv"
echo "baseline_hit40_mv = $&hit40_mv"
let low_mv = 1000*(peak_ref - peak_probe)
echo "probe_low_mv = $&low_mv"
echo "threshold_shift_e = $&shift_e"

* one 1656 e- hit alone, its residual on the baseline 1 us later
alterparam qref=1656
alterparam train=0
alterparam probe=0
reset
tran 2n 3.05u 0 5n
meas tran base_before avg v(xfront.out) from=1.95u to=1.99u
meas tran base_after avg v(xfront.out) from=2.98u to=3.02u
if abs(base_before - 0.6) > 0.02
  echo "rate_shift bench failed: baseline at $&base_before V before the single hit, not a DC operating point"
  quit 1
end
let residual_mv = 1000*(base_after - base_before)
echo "single_hit_residual_mv = $&residual_mv"
.endc
.end
