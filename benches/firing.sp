kaipixelcounter firing: discriminator delay and smallest firing charge at the calibrated threshold
.include $ROOT/cells/core.sp
.include $ROOT/cells/front_end.sp

.param qe=450
.param vthr=0.75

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

* sensor, qe electrons in 5 ns from 200 ns
csensor in 0 50f
isensor in 0 pulse(0 {qe*1.602177e-19/5n} 200n 0.1n 0.1n 4.9n 1)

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

* rest state of the amplifier and the sampled reset balance, HIT low
* Without these the search's 400 e- end fired at ss on the sampled balance, so the bench failed there.
.nodeset v(in)=0.37 v(xfront.out)=0.6 v(xfront.boost)=0.59
.nodeset v(xfront.sample)={vdd} v(xfront.sample_n)=0 v(xfront.xdisc.stretch)=0
.nodeset v(xfront.xcore.xreset_slow)=0.51 v(xfront.xcore.xreset_dump)=0.51
.nodeset v(xfront.xcore.xreset_sense)=0.51 v(xfront.xcore.xreset_half)=0.51

* The 1 TOhm shunt on every node (under 1 pA anywhere) and the raised Newton limit let the operating point
* at ss converge. A fallback to a transient operating point leaves OUT far from VBL, so the calibration
* checks the baseline. Raising itl2 as well doubled the CPU time, to 66 s at ff, with the same results.
.options method=gear reltol=1e-4 itl1=1000 rshunt=1e12
.control
set num_threads=1
save v(xfront.out) v(hit) v(vdda)

* Every run of tran starts a new plot, so the values carried from one run to the next are kept as
* variables with set.

* threshold: exactly 450 e-, VTH = baseline + peak, with VTH parked high
tran 2n 0.9u 0 2n
meas tran base find v(xfront.out) at=190n
meas tran peak max v(xfront.out) from=200n to=0.9u
meas tran supply find v(vdda) at=190n
let hit_level = supply/2
let base_offset = abs(base - 0.6)
if base_offset > 0.02
  echo "firing bench failed: baseline at $&base V, not a DC operating point"
  quit 1
end
let cal_peak_mv = 1000*(peak - base)
echo "vth_v = $&peak"
echo "cal_peak_mv = $&cal_peak_mv"
set vth_value = "$&peak"
set hit_value = "$&hit_level"
alterparam vthr=$vth_value

* smallest firing charge, 9 halvings of 400 to 912 e- down to 1 e-
* Both ends are tried first. A quiet high end or a firing low end ends the run with exit code 1 and no
* figure, because the bracket would not hold the answer.
set q_low = 400
set q_high = 912
alterparam qe=$q_low
reset
tran 2n 0.9u 0 2n
meas tran hit_peak max v(hit) from=200n to=0.9u
if hit_peak > $hit_value
  echo "firing bench failed: $q_low e- fires"
  quit 1
end
alterparam qe=$q_high
reset
tran 2n 0.9u 0 2n
meas tran hit_peak max v(hit) from=200n to=0.9u
if hit_peak < $hit_value
  echo "firing bench failed: $q_high e- stays quiet"
  quit 1
end

repeat 9
  let q = ($q_low + $q_high)/2
  set q_try = "$&q"
  alterparam qe=$q_try
  reset
  tran 2n 0.9u 0 2n
  meas tran hit_peak max v(hit) from=200n to=0.9u
  if hit_peak > $hit_value
    set q_high = "$q_try"
  else
    set q_low = "$q_try"
  end
end
echo "min_firing_e = $q_high"

* delay from OUT crossing VTH to HIT at half supply, 1656 e- and 550 e-
* The largest step is 0.25 ns here, so both crossings are resolved far below the delay. The smaller charge
* is 550 e-, because 500 e- did not fire at ff (smallest firing charge 505 e- in the first runs of this deck).
alterparam qe=1656
reset
tran 0.1n 0.6u 0 0.25n
meas tran cross_large when v(xfront.out)=$vth_value rise=1 from=200n
meas tran hit_large when v(hit)=$hit_value rise=1 from=200n
let delay_1656_ns = 1e9*(hit_large - cross_large)
echo "delay_1656_ns = $&delay_1656_ns"

alterparam qe=550
reset
tran 0.1n 0.9u 0 0.25n
meas tran cross_small when v(xfront.out)=$vth_value rise=1 from=200n
meas tran hit_small when v(hit)=$hit_value rise=1 from=200n
let delay_550_ns = 1e9*(hit_small - cross_small)
echo "delay_550_ns = $&delay_550_ns"

.endc
.end
