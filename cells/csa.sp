* csa: regulated-cascode charge-sensitive amplifier
.subckt csa in gate out boost cascode pload pcas vdda vss

* input device
xin x gate vss vss sg13_lv_nmos w=7u l=0.35u ad=2.03e-12 as=2.03e-12 pd=14.58e-6 ps=14.58e-6 ; moderate width, its Cgd carries X noise into IN

* regulated cascode
xcasn out cascode x vss sg13_lv_nmos w=3u l=1u ad=8.7e-13 as=8.7e-13 pd=6.58e-6 ps=6.58e-6 ; long for gm/gds without the booster

* booster, level shift
* X drives a PMOS follower and then an NMOS common-source stage, so X sits at Vgs(booster) - Vsg(follower),
* about 0.16 V at ss, 1.08 V and 0 C, and not at one full Vgs.
xshsrc shift pload vdda vdda sg13_lv_pmos w=0.5u l=4.6u ad=1.45e-13 as=1.45e-13 pd=1.58e-6 ps=1.58e-6 ; copy of the load reference, 250 nA
xshift vss x shift shift sg13_lv_pmos w=2u l=0.5u ad=5.8e-13 as=5.8e-13 pd=4.58e-6 ps=4.58e-6 ; own well, small Vsg

* booster, gain stage
* The sources are copies of the load reference rather than short PMOS units: at the same current their gm is
* four times lower, and their noise reaches IN through X and the input device's Cgd.
xbsrc boost pload vdda vdda sg13_lv_pmos w=1u l=4.6u ad=2.9e-13 as=2.9e-13 pd=2.58e-6 ps=2.58e-6 ; two load-reference copies, 500 nA at low gm/Id
xboost boost shift vss vss sg13_lv_nmos w=0.3u l=10u ad=8.7e-14 as=8.7e-14 pd=1.18e-6 ps=1.18e-6 ; narrow and long, sets X
xboostcap vss boost vss vss sg13_lv_nmos w=2.2u l=2.2u ad=6.38e-13 as=6.38e-13 pd=4.98e-6 ps=4.98e-6 ; MOS capacitor, booster crossover near 5 MHz for noise

* cascoded PMOS load
xload top pload vdda vdda sg13_lv_pmos w=7u l=2u ad=2.03e-12 as=2.03e-12 pd=14.58e-6 ps=14.58e-6 ; Vov about 0.22 V, gm 0.35 of the input's
xcasp out pcas top vdda sg13_lv_pmos w=16u l=0.5u ad=4.64e-12 as=4.64e-12 pd=32.58e-6 ps=32.58e-6 ; wide, small Vdsat

* feedback capacitor, 2.15 fF in series with 3.30 fF
xcfin middle in cap_cmim w=1.14u l=1.15u ; smallest legal MIM
xcfout middle out cap_cmim w=1.43u l=1.43u ; sets Cf to 1.30 fF
xcfdc middle out out out sg13_lv_pmos w=0.15u l=4u ad=4.35e-14 as=4.35e-14 pd=0.88e-6 ps=0.88e-6 ; pseudo-resistor, midpoint DC
.ends csa
