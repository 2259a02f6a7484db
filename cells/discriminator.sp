* discriminator: NMOS pair with mirror load, gain stage, inverter and switched hysteresis
.subckt discriminator out vth trim trimref hit sample sample_n nbias vdda vss

* tail, six bias units
xtail0 tail nbias vss vss sg13_lv_nmos w=2u l=2u ad=6.8e-13 as=6.8e-13 pd=4.68e-6 ps=4.68e-6 ; bias unit
xtail1 tail nbias vss vss sg13_lv_nmos w=2u l=2u ad=6.8e-13 as=6.8e-13 pd=4.68e-6 ps=4.68e-6 ; bias unit
xtail2 tail nbias vss vss sg13_lv_nmos w=2u l=2u ad=6.8e-13 as=6.8e-13 pd=4.68e-6 ps=4.68e-6 ; bias unit
xtail3 tail nbias vss vss sg13_lv_nmos w=2u l=2u ad=6.8e-13 as=6.8e-13 pd=4.68e-6 ps=4.68e-6 ; bias unit
xtail4 tail nbias vss vss sg13_lv_nmos w=2u l=2u ad=6.8e-13 as=6.8e-13 pd=4.68e-6 ps=4.68e-6 ; bias unit
xtail5 tail nbias vss vss sg13_lv_nmos w=2u l=2u ad=6.8e-13 as=6.8e-13 pd=4.68e-6 ps=4.68e-6 ; bias unit

* input pair
* The pair runs in weak inversion so that its Vgs leaves the tail 0.15 V at ss, 1.08 V and 0 C.
xin_out trim out tail vss sg13_lv_nmos w=8u l=1u ad=2.72e-12 as=2.72e-12 pd=16.68e-6 ps=16.68e-6 ; wide for headroom, area for offset
xin_vth trimref vth tail vss sg13_lv_nmos w=8u l=1u ad=2.72e-12 as=2.72e-12 pd=16.68e-6 ps=16.68e-6 ; wide for headroom, area for offset

* mirror load, diode on the OUT side
xload_diode trim trim vdda vdda sg13_lv_pmos w=2u l=4u ad=6.8e-13 as=6.8e-13 pd=4.68e-6 ps=4.68e-6 ; long for matching
xload_out trimref trim vdda vdda sg13_lv_pmos w=2u l=4u ad=6.8e-13 as=6.8e-13 pd=4.68e-6 ps=4.68e-6 ; long for matching

* gain stage
* A PMOS common-source stage with a bias-unit sink follows the load, so its trip point tracks the load's own Vsg
* at every corner. A plain inverter there trips far from the balanced level, which gave 15 mV of offset at ff.
xgain_p hit_n trimref vdda vdda sg13_lv_pmos w=0.25u l=2u ad=8.5e-14 as=8.5e-14 pd=1.18e-6 ps=1.18e-6 ; a quarter of the load W/L, small gate on trimref
xgain_n hit_n nbias vss vss sg13_lv_nmos w=2u l=2u ad=6.8e-13 as=6.8e-13 pd=4.68e-6 ps=4.68e-6 ; bias unit

* output buffer, three inverters
* The gain stage slews its output in about 10 ns, and HIT feeds the logic's edge-to-pulse stage, which
* wants a fast edge. Three inverters sharpen it, and the middle one gives the hysteresis switch a clean
* complement.
xinv1_p sharp hit_n vdda vdda sg13_lv_pmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 ; light load on hit_n
xinv1_n sharp hit_n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 ; light load on hit_n
xinv2_p sharp_n sharp vdda vdda sg13_lv_pmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-6 ps=2.68e-6 ; drives the last stage and a switch
xinv2_n sharp_n sharp vss vss sg13_lv_nmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 ; drives the last stage and a switch
xinv3_p hit sharp_n vdda vdda sg13_lv_pmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-6 ps=2.68e-6 ; drives one stdcell input
xinv3_n hit sharp_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 ; drives one stdcell input

* hysteresis current
* While hit is high one bias unit is added to the diode side, which holds trimref high until OUT falls about
* 12 mV below VTH. While hit is low the same unit is steered to vdda, so the rising threshold is untouched.
xhys_src hys nbias vss vss sg13_lv_nmos w=2u l=2u ad=6.8e-13 as=6.8e-13 pd=4.68e-6 ps=4.68e-6 ; bias unit
xhys_on trim hit hys vss sg13_lv_nmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 ; switch
xhys_off vdda sharp_n hys vss sg13_lv_nmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 ; switch

* sample pulses for the reset's slow mirror
* STRETCH is pulled up while HIT is high and falls at a bias-copy current after it, so SAMPLE returns
* about 90 ns after HIT falls, once OUT is back within a few mV of its baseline. The inverter is long
* because its input ramps slowly through its trip point.
xstretch_up stretch sharp_n vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 ; strong against the sink
xstretch_dn stretch nbias vss vss sg13_lv_nmos w=0.5u l=2u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 ; an eighth of a bias unit, sets the stretch
xstretch_cap vss stretch vss vss sg13_lv_nmos w=0.7u l=0.7u ad=2.38e-13 as=2.38e-13 pd=2.08e-6 ps=2.08e-6 ; MOS capacitor, with the sink about 90 ns
xsample_p sample stretch vdda vdda sg13_lv_pmos w=0.15u l=1u ad=5.1e-14 as=5.1e-14 pd=0.98e-6 ps=0.98e-6 ; long, limits the crossing current
xsample_n sample stretch vss vss sg13_lv_nmos w=0.15u l=1u ad=5.1e-14 as=5.1e-14 pd=0.98e-6 ps=0.98e-6 ; long, limits the crossing current
xsamplen_p sample_n sample vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 ; complement for the steering switches
xsamplen_n sample_n sample vss vss sg13_lv_nmos w=0.3u l=0.13u ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 ; complement for the steering switches
.ends discriminator
