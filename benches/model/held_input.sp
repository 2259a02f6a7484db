model characterisation: IN held at its operating point, injection capacitance and the reset's return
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

* IN held where the closed loop puts it, so its source takes every current into the node
vin in 0 dc <<in_v>> ac 0

* OUT forced from its operating point to +-<<step>> V, long enough for the tail to settle
vout out 0 pwl(0 <<out_v>> 1u <<out_v>> 1.002u <<out_high>> 1.4u <<out_high>> 1.402u <<out_v>>
+ 2u <<out_v>> 2.002u <<out_low>> 2.4u <<out_low>> 2.402u <<out_v>>)

* injection switched on, a unit AC signal on VCAL
vtest test_source 0 {vddd}
rtest test_source test 100
vtestn test_n_source 0 0
rtestn test_n_source test_n 100
vcal vcal_source 0 dc 0 ac 1
rcal vcal_source vcal 50

* trim code 16
vtrimlow trim_low_source 0 0
rtrimlow trim_low_source trim_low 100
vtrimhigh trim_high_source 0 {vddd}
rtrimhigh trim_high_source trim_high 100

.include <<root>>/benches/core_loads.inc

.options method=gear reltol=1e-4 itl1=5000 itl2=1000 rshunt=1e12
.nodeset v(boost)=0.59

.control
set num_threads=1
set wr_singlescale
ac dec 10 100k 10meg
wrdata injection.txt i(vin)
tran 1n 2.8u 0 2n
wrdata return.txt i(vin) v(out)
.endc
.end
