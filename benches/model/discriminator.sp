model characterisation: discriminator trip points, hysteresis and delay at the 450 e- threshold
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

* bias current, 100 GOhm and 1 pF at the pin
iibias 0 ibias 1u
ribias ibias 0 100G
cibias ibias 0 1p

* VTH through 1 kOhm
vthsource vth_source 0 <<vth>>
rth vth_source vth 1k

* OUT from an ideal source: up through the rising trip and down through the falling trip at 1 mV/us, then
* a 60 mV step across VTH and a step to just above it, for the delays
vout out 0 pwl(0 <<below>> 1u <<below>> 2u <<rise_start>> 14u <<rise_stop>> 15u <<above>> 16u <<above>>
+ 17u <<fall_start>> 41u <<fall_stop>> 42u <<below>> 46u <<below>> 46.001u <<above>> 47u <<above>>
+ 47.001u <<below>> 50u <<below>> 50.001u <<near>> 52u <<near>>)

* trim code 16
vtrimlow trim_low_source 0 0
rtrimlow trim_low_source trim_low 100
vtrimhigh trim_high_source 0 {vddd}
rtrimhigh trim_high_source trim_high 100

xbias ibias pload pcas vdda vss bias
xdisc out vth trim trimref hit sample sample_n ibias vdda vss discriminator
xdac trim_low trim_low trim_low trim_low trim_high trim trimref ibias vdda vss trim_dac
chit hit vss 5f ; logic input and wiring, estimate

.options method=gear reltol=1e-4 itl1=5000 rshunt=1e12

.control
set num_threads=1
set wr_singlescale
tran 2n 52u 0 5n
wrdata discriminator.txt v(out) v(hit) v(vdda)
.endc
.end
