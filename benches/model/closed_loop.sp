model characterisation: closed-loop transfer from the sensor current to OUT, extracted core
.include <<header>>
.include <<netlist>>

* supplies through the bond models
vsupply supply 0 {vdd}
lvdda supply vdda_bond 1n
rvdda vdda_bond vdda 2
lgnd vss gnd_bond 1n
rgnd gnd_bond 0 2
rpvdda supply vdda_bond 1k
rpgnd vss gnd_bond 1k

.include <<root>>/benches/core_sources.inc

* sensor with a unit AC current drawn out of IN
csensor in 0 50f
isensor in 0 dc 0 ac 1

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

.include <<root>>/benches/core_loads.inc

* as in the pulse deck: a 1 TOhm shunt for the floating capacitor midpoints and a start near the solution
.options method=gear reltol=1e-4 itl1=5000 itl2=1000 rshunt=1e12
.nodeset v(in)=0.37 v(out)=0.6 v(boost)=0.59

.control
set num_threads=1
set wr_singlescale
op
let in_v = v(in)
let out_v = v(out)
let vbl_v = v(vbl)
echo "in_v = $&in_v"
echo "out_v = $&out_v"
echo "vbl_v = $&vbl_v"
ac dec 20 100 300meg
wrdata closed_loop.txt v(out)
.endc
.end
