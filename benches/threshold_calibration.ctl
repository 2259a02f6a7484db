*ng_script threshold at the corner from the fixture's calibration charge, VTH = baseline + peak
.control
* The deck stops its run after the charge has been taken back, and VTH ramps from where it is parked
* to the peak of exactly 450 e- from 0.96 to 1 us.
meas tran base find v(xch.xfront.out) at=590n
meas tran peak max v(xch.xfront.out) from=600n to=695n
let vth_cal = peak
let cal_peak_mv = 1000*(peak - base)
echo "vth_v = $&vth_cal"
echo "cal_peak_mv = $&cal_peak_mv"
set vth_value = "$&vth_cal"
set base_value = "$&base"
let vth_ramp = vector(6)
let vth_ramp[1] = 0.7
let vth_ramp[2] = 0.96u
let vth_ramp[3] = 0.7
let vth_ramp[4] = 1u
let vth_ramp[5] = vth_cal
alter @vvth[pwl] = vth_ramp
.endc
