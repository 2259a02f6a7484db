* kaipixelcounter channel bench fixture: bonds, sensor, bench currents and references

* supplies, each through its own bond; both domains return through one ground bond
vsupa supa 0 {vdd}
rbonda supa bonda 2
lbonda bonda vdda 1n
* VDDD is held at 0 V through the operating point and comes up from 20 to 120 ns, with RST_N low.
* Newton from 0 V on the powered logic runs into NaN down the delay chains (the kit's OSDI
* transistors have no step limiting), and only minutes of gmin or source stepping then found a
* solution. Unpowered, the logic has nothing to solve, and it comes up into its reset state.
vsupd supd 0 pwl(0 0 20n 0 120n {vddd})
rbondd supd bondd 2
lbondd bondd vddd 1n
rbondg vss bondg 2
lbondg bondg 0 1n

* Each bond inductor has 1 kOhm across it. Its corner is 160 GHz, far above every edge here, and
* without it ngspice stopped at the bond nodes with a time step too small.
rpbonda bonda vdda 1k
rpbondd bondd vddd 1k
rpbondg bondg 0 1k

* sensor, 50 fF to bench ground, and the calibration charge
* The current leaves IN, so it brings qcal electrons in 5 ns. The charge comes at 600 ns, since the
* VDDD ramp moves chip ground by 0.5 mV and OUT by 8 mV, and OUT is back within 0.5 mV only by 400 ns.
csensor in 0 50f
isensor in 0 pulse(0 {qcal*1.602177e-19/5n} 600n 0.1n 0.1n 4.9n 1)

* the calibration charge taken back at 700 ns, after its peak
* The slow mirror settles to the mean signal current, so a charge left in would move the baseline of
* the frame.
isensorback 0 in pulse(0 {qcal*1.602177e-19/5n} 700n 0.1n 0.1n 4.9n 1)

* bench currents, 100 GOhm and 1 pF at each pin
iibias 0 ibias 1u
ribias ibias 0 100g
cibias ibias 0 1p
iikrum ikrum 0 {ikrum_a}
rikrum ikrum 0 100g
cikrum ikrum 0 1p

* references through 1 kOhm
vvbl vbl_src 0 0.6
rvbl vbl_src vbl 1k
rvth vth_src vth 1k

* VTH parked 100 mV above VBL through the operating point and the calibration
* benches/threshold_calibration.ctl ramps it to its calibrated value in the transient. With VTH a few mV
* above the baseline the operating point sat at the discriminator's trip point, and gmin stepping failed.
vvth vth_src 0 pwl(0 0.7 1 0.7)

* CFG low, so the trim register keeps code 16 from the reset at power-up
vcfg cfg_src 0 0
rcfg cfg_src cfg 100

* next pixel's serial input
xnext next_sin sout vddd vss sg13g2_buf_1
cnext sout 0 20f

xch in vcal vth vbl ibias ikrum test clk sel rst_n sin cfg sout vdda vddd vss channel

* front end at rest, starting guesses from its operating point at ss rounded to 10 mV
* From these plain Newton finds the operating point at tt, ss and ff in under 130 iterations. From the
* tt or ff state it fails at ss, so the guesses are the slow corner's. The core's inner nodes carry
* the names of its extraction. The trim register is unpowered at the operating point, so the DAC
* sits at code 0 there and takes code 16 from the reset as VDDD comes up.
.nodeset v(in)=0.37 v(ibias)=0.28 v(ikrum)=0.76 v(xch.xfront.out)=0.6 v(xch.xfront.boost)=0.59
.nodeset v(xch.xfront.pload)=0.46 v(xch.xfront.pcas)=0.32
.nodeset v(xch.xfront.xcore.xamp_x)=0.16 v(xch.xfront.xcore.xamp_shift)=0.57
.nodeset v(xch.xfront.xcore.xamp_top)=0.84 v(xch.xfront.xcore.xamp_middle)=0.6
.nodeset v(xch.xfront.xcore.xreset_tail)=0.91 v(xch.xfront.xcore.xreset_slow)=0.51
.nodeset v(xch.xfront.xcore.xreset_dump)=0.51 v(xch.xfront.xcore.xreset_sense)=0.51 v(xch.xfront.xcore.xreset_half)=0.51
.nodeset v(xch.xfront.sample)={vdd} v(xch.xfront.sample_n)=0
.nodeset v(xch.xfront.xdisc.stretch)=0
.nodeset v(xch.xfront.xdisc.tail)=0.31 v(xch.xfront.trim)=0.46 v(xch.xfront.trimref)=0.31
.nodeset v(xch.xfront.xdisc.hit_n)=1.01 v(xch.xfront.xdisc.sharp_n)={vdd} v(xch.xfront.xdisc.hys)=0.53
.nodeset v(xch.xfront.xdac.trim0_n)={vdd} v(xch.xfront.xdac.trim1_n)={vdd}
.nodeset v(xch.xfront.xdac.trim2_n)={vdd} v(xch.xfront.xdac.trim3_n)={vdd} v(xch.xfront.xdac.trim4_n)={vdd}
.nodeset v(xch.xfront.xdac.sink0)=0.31 v(xch.xfront.xdac.sink1)=0.31
.nodeset v(xch.xfront.xdac.sink2)=0.31 v(xch.xfront.xdac.sink3)=0.31 v(xch.xfront.xdac.sink4)=0.31
