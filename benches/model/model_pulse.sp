model run: charge gain at 1656 e- and 450 e- with the 50 fF sensor, noise source off
.include <<card>>

* sensor and its pulses: 1656 e- (265.3 aC in 5 ns) at 1 us, 450 e- (72.1 aC) at 3 us
csensor in 0 50f
isensor in 0 pulse(0 53.06n 1u 0.5n 0.5n 4.5n 1)
isensor450 in 0 pulse(0 14.42n 3u 0.5n 0.5n 4.5n 1)

* references and test inputs at rest
vbl vbl 0 0.6
vth vth 0 1
vtest test 0 0
vcal vcal 0 0

nchannel in vcal test vbl vth out hit channel

.control
set num_threads=1
pre_osdi <<osdi>>
tran 0.1n 4u 0 0.5n
meas tran base find v(out) at=0.99u
meas tran top max v(out) from=1u to=2u
meas tran base450 find v(out) at=2.99u
meas tran top450 max v(out) from=3u to=4u
let model_gain = (top - base)/1656*1e6
let model_gain_450 = (top450 - base450)/450*1e6
echo "model_gain_uv_per_e = $&model_gain"
echo "model_gain_450_uv_per_e = $&model_gain_450"
echo "model_baseline_v = $&base"
.endc
.end
