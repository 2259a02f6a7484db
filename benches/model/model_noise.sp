model run: OUT noise of the model with a unit noise current at IN, no charge
.include <<card>>

* sensor and the noise source, Gaussian values held for <<noise_step>> s
.option seed=<<seed>>
csensor in 0 50f
inoise in 0 dc 0 trrandom(2 <<noise_step>> 0 <<noise_sigma>> 0)

* references and test inputs at rest
vbl vbl 0 0.6
vth vth 0 1
vtest test 0 0
vcal vcal 0 0

nchannel in vcal test vbl vth out hit channel

.control
set num_threads=1
set wr_singlescale
pre_osdi <<osdi>>
tran <<noise_step>> <<noise_stop>> 0 <<noise_step>>
linearize v(out)
wrdata model_noise.txt v(out)
.endc
.end
