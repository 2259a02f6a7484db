trim search of one front-end sample
* The driver writes sample.inc beside its copy of this deck: the corner or sample, the netlist, the trim
* bits at code 16 and the nodesets of the corner.
.include sample.inc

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
vthsource vth_source 0 pwl(0 0.75 1 0.75)
rth vth_source vth 1k

* sensor with a 450 e- pulse (72.1 aC in 5 ns), switched off for the ramps
csensor in 0 50f
isensor in 0 pulse(0 {450*1.602177e-19/5n} 200n 0.1n 0.1n 4.9n 1)

* test off, VCAL at rest
vcal vcal_source 0 0
rcal vcal_source vcal 50
vtest test_source 0 0
rtest test_source test 100
vtestn test_n_source 0 {vddd}
rtestn test_n_source test_n 100

xfront in vcal vth vbl ibias ikrum test test_n trim0 trim1 trim2 trim3 trim4 hit vdda vss front_end
chit hit vss 5f

* At ss the core's operating point fails gmin and source stepping and falls back to a short pseudo-transient
* that leaves OUT 30 mV off its DC value. A 1 TOhm shunt on every node (under 1 pA, against the 1.5 nA of the
* reset) and more Newton steps let it converge. With the thick-oxide slow mirror, gmin stepping at ss needs
* more than the default 100 Newton steps a stage (itl2).
.options method=gear reltol=1e-4 itl1=5000 itl2=1000 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
.endc
.end
