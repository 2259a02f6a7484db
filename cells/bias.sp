* bias: mirror bank from IBIAS for the amplifier and the shared units
.subckt bias ibias pload pcas vdda vss

* IBIAS diode, four units
* The sinks here and the discriminator and DAC tails share the diode gate.
xdiode0 ibias ibias vss vss sg13_lv_nmos w=2u l=2u ad=6.8e-13 as=6.8e-13 pd=4.68e-6 ps=4.68e-6 ; bias unit
xdiode1 ibias ibias vss vss sg13_lv_nmos w=2u l=2u ad=6.8e-13 as=6.8e-13 pd=4.68e-6 ps=4.68e-6 ; bias unit
xdiode2 ibias ibias vss vss sg13_lv_nmos w=2u l=2u ad=6.8e-13 as=6.8e-13 pd=4.68e-6 ps=4.68e-6 ; bias unit
xdiode3 ibias ibias vss vss sg13_lv_nmos w=2u l=2u ad=6.8e-13 as=6.8e-13 pd=4.68e-6 ps=4.68e-6 ; bias unit

* csa load reference
* The load copies this diode 32 times, so the diode's noise is filtered below a few 100 kHz.
xlsink pload ibias vss vss sg13_lv_nmos w=2u l=2u ad=6.8e-13 as=6.8e-13 pd=4.68e-6 ps=4.68e-6 ; bias unit
xldiode pload pload vdda vdda sg13_lv_pmos w=0.5u l=4.6u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 ; same density as the load
xlfilter vdda pload vdda vdda sg13_lv_pmos w=10u l=10u ad=2.9e-12 as=2.9e-12 pd=20.58e-6 ps=20.58e-6 ; 1.7 pF MOS capacitor, reference noise filter

* csa PMOS cascode reference
xcsink pcas ibias vss vss sg13_lv_nmos w=2u l=2u ad=6.8e-13 as=6.8e-13 pd=4.68e-6 ps=4.68e-6 ; bias unit
xcdiode pcas pcas vdda vdda sg13_lv_pmos w=0.3u l=8u ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 ; weak diode, load drain near vdda - 0.25 V
.ends bias
