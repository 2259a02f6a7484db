* krummenacher: constant-current reset with a sampled slow balance mirror
.subckt krummenacher in out vbl ikrum sample sample_n vdda vss

* tail from the IKRUM pin
xdiode ikrum ikrum vdda vdda sg13_lv_pmos w=2u l=4u ad=5.8e-13 as=5.8e-13 pd=4.58e-6 ps=4.58e-6 ; long for matching at nA
xtail tail ikrum vdda vdda sg13_lv_pmos w=2u l=4u ad=5.8e-13 as=5.8e-13 pd=4.58e-6 ps=4.58e-6 ; long for matching at nA

* PMOS pair
* xreset sources into IN from a tail on vdda. With an NMOS pair the reset device runs out of Vds,
* because IN and the tail both sit near one Vgs.
xsense sense out tail tail sg13_lv_pmos w=0.5u l=1u ad=1.45e-13 as=1.45e-13 pd=1.58e-6 ps=1.58e-6 ; small gate, light load on OUT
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

* sampled balance
* Hits bring charge of one sign, and while a pulse is returned the sense current falls to nothing. A
* mirror that averaged it would settle to the mean signal current and pull the baseline down with the
* count rate, by about 150 e- of threshold at 2 MHz. So while SAMPLE is low (from HIT's rising edge until
* OUT is back within a few mV) the sense current goes to a dummy diode and a half-tail replica feeds the
* mirror diode instead. Only switching the diode node off its hold capacitor did not help: the diode
* kept drawing IKRUM/2 from its own node, and the hold capacitor paid it back on reconnection.
xhalf half ikrum vdda vdda sg13_lv_pmos w=1u l=4u ad=2.9e-13 as=2.9e-13 pd=2.58e-6 ps=2.58e-6 ; half the tail, IKRUM/2
xdump dump dump vss vss sg13_hv_nmos w=2u l=4u ad=5.8e-13 as=5.8e-13 pd=4.58e-6 ps=4.58e-6 ; as the mirror diode, so the parked branch sits at its level
xsense_on slow sample sense vss sg13_lv_nmos w=0.3u l=0.13u ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 ; small, little charge onto the diode node
xsense_off dump sample_n sense vss sg13_lv_nmos w=0.3u l=0.13u ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 ; small, little charge onto the diode node
xhalf_on slow sample_n half vss sg13_lv_nmos w=0.3u l=0.13u ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 ; small, little charge onto the diode node
xhalf_off dump sample half vss sg13_lv_nmos w=0.3u l=0.13u ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 ; small, little charge onto the diode node
.ends krummenacher
