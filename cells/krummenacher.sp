* krummenacher: constant-current reset with a slow balance mirror
.subckt krummenacher in out vbl ikrum vdda vss

* tail from the IKRUM pin
xdiode ikrum ikrum vdda vdda sg13_lv_pmos w=2u l=4u ad=5.8e-13 as=5.8e-13 pd=4.58e-6 ps=4.58e-6 ; long for matching at nA
xtail tail ikrum vdda vdda sg13_lv_pmos w=2u l=4u ad=5.8e-13 as=5.8e-13 pd=4.58e-6 ps=4.58e-6 ; long for matching at nA

* PMOS pair
* xreset sources into IN from a tail on vdda. With an NMOS pair the reset device runs out of Vds,
* because IN and the tail both sit near one Vgs.
xsense slow out tail tail sg13_lv_pmos w=0.5u l=1u ad=1.45e-13 as=1.45e-13 pd=1.58e-6 ps=1.58e-6 ; small gate, light load on OUT
xreset in vbl tail tail sg13_lv_pmos w=0.5u l=1u ad=1.45e-13 as=1.45e-13 pd=1.58e-6 ps=1.58e-6 ; matches the OUT side

* slow balance mirror
* The diode node carries about 0.7 pF, which with the diode's gm of 45 nS at IKRUM = 3 nA puts the
* mirror pole near 15 us. The balance current then holds through a pulse, and only the fast half of
* the pair restores IN. We avoid a pseudo-resistor between diode and mirror gate, because its GOhm
* node gives ngspice a false operating point. The mirror is thick-oxide: a thin-oxide diode at 1.5 nA
* sat at 27 mV at ff and 70 C, under 4 kT/q, and its copy ran high enough to lift the baseline by 22 mV.
xmdiode slow slow vss vss sg13_hv_nmos w=2u l=4u ad=5.8e-13 as=5.8e-13 pd=4.58e-6 ps=4.58e-6 ; thick oxide, Vgs 0.3 V or more at 1.5 nA
xhold slow vss cap_cmim w=20u l=20u ; 0.6 pF, sets the slow pole
xholdmos vss slow vss vss sg13_lv_nmos w=4u l=4u ad=1.16e-12 as=1.16e-12 pd=8.58e-6 ps=8.58e-6 ; MOS capacitor under the MIM
xmout in slow vss vss sg13_hv_nmos w=2u l=4u ad=5.8e-13 as=5.8e-13 pd=4.58e-6 ps=4.58e-6 ; matches the diode
.ends krummenacher
