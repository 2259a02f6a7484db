model run: count rate under Poisson arrivals of 1656 e-, noise source off
.include <<card>>
.include <<sensor>>

* sensor, references and test inputs at rest
csensor in 0 50f
vbl vbl 0 0.6
vth vth 0 <<vth>>
vtest test 0 0
vcal vcal 0 0

nchannel in vcal test vbl vth out hit channel

.control
set num_threads=1
set wr_singlescale
pre_osdi <<osdi>>
save v(hit)
tran 1n <<stop>> 0 <<max_step>>
wrdata rate_hit.txt v(hit)
.endc
.end
