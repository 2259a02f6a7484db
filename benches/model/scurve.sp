model run: S-curve, VCAL stepped with TEST high and the noise source on
.include <<card>>
.include <<vcal>>
.option seed=<<seed>>

* sensor and the noise source, Gaussian values held for <<noise_step>> s
csensor in 0 50f
inoise in 0 dc 0 trrandom(2 <<noise_step>> 0 <<noise_sigma>> 0)

* references, test mode on
vbl vbl 0 0.6
vth vth 0 <<vth>>
vtest test 0 <<v_high>>

nchannel in vcal test vbl vth out hit channel

.control
set num_threads=1
set wr_singlescale
pre_osdi <<osdi>>
tran <<noise_step>> <<stop>> 0 <<noise_step>>
linearize v(hit)
wrdata scurve_hit.txt v(hit)
.endc
.end
