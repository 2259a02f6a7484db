* injection: switched 2.00 fF test-charge capacitor
.subckt injection in vcal test test_n vss

* series capacitors
* The minimum MIM alone is 2.13 fF, so it is put in series with a larger MIM. Its 1.64 um TopMetal1
* landing adds about 0.94 fF across it in the layout, so the pair is sized on the extracted core, where
* the injection bench reads 1656 e- for 132.5 mV at tt (2.00 fF), 1763 e- at ss and 1584 e- at ff.
xcsmall in middle cap_cmim w=1.14u l=1.141u
xcbig middle plate cap_cmim w=1.6u l=1.6u

* midpoint DC path
* An off NMOS (gate on vss) keeps the midpoint at the plate's DC level with a resistance of many GOhm.
xpseudo middle vss plate vss sg13_lv_nmos w=0.15u l=2u ad=5.1e-14 as=5.1e-14 pd=0.98e-6 ps=0.98e-6 ; minimum width, long to cut leakage

* plate switches
xsw_cal plate test vcal vss sg13_lv_nmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 ; about 2 kOhm, small gate feedthrough
xsw_gnd plate test_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 ; about 2 kOhm, small gate feedthrough
.ends injection
