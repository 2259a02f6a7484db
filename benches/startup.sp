* startup: settling of the amplifier output after the supplies ramp up

* supplies through the bond models, ramped from 0 in 10 us
* Each bond inductor has 1 kOhm across it. Its corner is 160 GHz, far above every edge here, and
* without it ngspice stopped at the bond nodes with a time step too small.
* The ramp ends are rounded, because a sharp corner into the 1 nH bond stops the time step at some crossings.
vsupply supply 0 pwl(0 0 1u {0.02*vdd} 9u {0.98*vdd} 10u {vdd})
lvdda supply vdda_bond 1n
rvdda vdda_bond vdda 2
lgnd vss gnd_bond 1n
rgnd gnd_bond 0 2
rpvdda supply vdda_bond 1k
rpgnd vss gnd_bond 1k

.include $ROOT/benches/core_sources.inc

* sensor
csensor in 0 50f


* test inputs at rest
vtest test_source 0 0
rtest test_source test 100
vtestn test_n_source 0 pwl(0 0 1u {0.02*vddd} 9u {0.98*vddd} 10u {vddd})
rtestn test_n_source test_n 100
vcal vcal_source 0 0
rcal vcal_source vcal 50

* trim code 16
vtrimlow trim_low_source 0 0
rtrimlow trim_low_source trim_low 100
vtrimhigh trim_high_source 0 pwl(0 0 1u {0.02*vddd} 9u {0.98*vddd} 10u {vddd})
rtrimhigh trim_high_source trim_high 100

* device under test and its loads
.include $ROOT/cells/core.sp
.include $ROOT/benches/core_loads.inc

* Backward Euler: with second-order gear some crossings stopped at the bond node during the ramp.
.options method=gear maxord=1 reltol=1e-4
.tran 100n 1.2m 0 5u uic

.control
set num_threads=1
save v(out) v(supply)
run

* supply at 90%
meas tran vsupply_end find v(supply) at=1.1m
let supply90 = 0.9*vsupply_end
meas tran t90 when v(supply)=supply90 rise=1

* operating point from the end of the run, then the last exit from a 2 mV band
meas tran final avg v(out) from=1.1m to=1.2m
meas tran drift pp v(out) from=1.1m to=1.2m
let upper = final + 0.002
let lower = final - 0.002
let tup = 0
let tdown = 0
meas tran tup when v(out)=upper cross=last
meas tran tdown when v(out)=lower cross=last
let tlast = tup
if tdown > tup
  let tlast = tdown
end
let settle = (tlast - t90)*1e6
echo "out_final_v = $&final"
if drift < 0.001 and abs(final - 0.6) < 0.05
  echo "settle_us = $&settle"
else
  echo "output not settled at the end of the run"
end
.endc
.end
