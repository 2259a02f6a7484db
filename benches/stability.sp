* stability: loop gain of the amplifier and of its gain booster by Tian probes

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
.include $ROOT/cells/core.sp

* sensor, test inputs at rest, trim code 16
csensor in 0 50f
vtest test_source 0 0
rtest test_source test 100
vtestn test_n_source 0 {vddd}
rtestn test_n_source test_n 100
vcal vcal_source 0 0
rcal vcal_source vcal 50
vtrimlow trim_low_source 0 0
rtrimlow trim_low_source trim_low 100
vtrimhigh trim_high_source 0 {vddd}
rtrimhigh trim_high_source trim_high 100

* core with both loops opened at a probe
* Each probe is a series source from the driving node into the driven one and a current source into the
* driven node. The loop gain is T = -(i2 + v1)/(1 + i2 + v1), with v1 the driven node in the voltage run
* and i2 the probe current toward the driven node in the current run.
xbias ibias pload pcas vdda vss bias
xcore in gate out boost cascode vcal test test_n vbl ikrum sample sample_n pload pcas vdda vss core
vcsa gate in dc 0 ac 0
icsa 0 gate dc 0 ac 0
vboost cascode boost dc 0 ac 0
iboost 0 cascode dc 0 ac 0

* loads on OUT
xdisc out vth trim trimref hit sample sample_n ibias vdda vss discriminator
xdac trim_low trim_low trim_low trim_low trim_high trim trimref ibias vdda vss trim_dac
chit hit vss 5f ; logic input and wiring, estimate

* The 1 pS shunt on every node gives the floating capacitor midpoints a defined DC level, without
* which the operating point fails at some ss crossings. It adds under 1.5 pA anywhere.
.options method=gear reltol=1e-4 itl1=5000 itl2=1000 rshunt=1e12

.control
set num_threads=1
save v(gate) v(cascode) i(vcsa) i(vboost) v(out)

* amplifier loop
alter @vcsa[acmag]=1
ac dec 20 1k 10G
let vy1 = v(gate)
alter @vcsa[acmag]=0
alter @icsa[acmag]=1
ac dec 20 1k 10G
let i2 = -i(vcsa)
let tcsa = -(i2 + ac1.vy1)/(1 + i2 + ac1.vy1)
let tcsa_mag = mag(tcsa)
let tcsa_phase = cph(tcsa)*180/pi
let fcsa = -1
meas ac fcsa when tcsa_mag=1 fall=last
meas ac phcsa find tcsa_phase at=fcsa
if fcsa > 0
  let pmcsa = 180 + phcsa
  let fcsa_mhz = fcsa/1e6
  echo "csa_pm_deg = $&pmcsa"
  echo "csa_crossover_mhz = $&fcsa_mhz"
else
  echo "amplifier loop crossover not found"
end
alter @icsa[acmag]=0

* booster loop
alter @vboost[acmag]=1
ac dec 20 1k 10G
let vy1 = v(cascode)
alter @vboost[acmag]=0
alter @iboost[acmag]=1
ac dec 20 1k 10G
let i2 = -i(vboost)
let tb = -(i2 + ac3.vy1)/(1 + i2 + ac3.vy1)
let tb_mag = mag(tb)
let tb_phase = cph(tb)*180/pi
let fboost = -1
meas ac fboost when tb_mag=1 fall=last
meas ac phboost find tb_phase at=fboost
if fboost > 0
  let pmboost = 180 + phboost
  let fboost_mhz = fboost/1e6
  echo "boost_pm_deg = $&pmboost"
  echo "boost_crossover_mhz = $&fboost_mhz"
else
  echo "booster loop crossover not found"
end
.endc
.end
