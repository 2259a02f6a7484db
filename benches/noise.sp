* noise: ENC estimated from .noise at OUT, scaled by the transient charge gain

* supplies through the bond models
* Each bond inductor has 1 kOhm across it. Its corner is 160 GHz, far above every edge here, and
* without it ngspice stopped at the bond nodes with a time step too small.
vsupply supply 0 {vdd}
lvdda supply vdda_bond 1n
rvdda vdda_bond vdda 2
lgnd vss gnd_bond 1n
rgnd gnd_bond 0 2
rpvdda supply vdda_bond 1k
rpgnd vss gnd_bond 1k

.include $ROOT/benches/core_sources.inc

* sensor and a 450 e- pulse at the threshold charge (72.1 aC in 5 ns)
csensor in 0 50f
isensor in 0 dc 0 ac 1 pulse(0 14.42n 1u 0.5n 0.5n 4.5n 1)

* test inputs at rest
vtest test_source 0 0
rtest test_source test 100
vtestn test_n_source 0 {vddd}
rtestn test_n_source test_n 100
vcal vcal_source 0 0
rcal vcal_source vcal 50

* trim code 16
vtrimlow trim_low_source 0 0
rtrimlow trim_low_source trim_low 100
vtrimhigh trim_high_source 0 {vddd}
rtrimhigh trim_high_source trim_high 100

* device under test and its loads
.include $ROOT/cells/core.sp
.include $ROOT/benches/core_loads.inc


* The 1 pS shunt on every node gives the floating capacitor midpoints a defined DC level, without
* which the operating point fails at some ss crossings. It adds under 1.5 pA anywhere. With the
* thick-oxide slow mirror, gmin stepping at ss, 1.08 V and 0 C needs more than the default 100 Newton
* steps a stage (itl2), or the transient fallback leaves OUT near ground.
.options method=gear reltol=1e-4 itl1=5000 itl2=1000 rshunt=1e12

.control
set num_threads=1

* operating point, which must be a DC solution with OUT at VBL
op
let out_op = v(out)
set out_op_value = "$&out_op"

* output noise, 10 kHz to 1 GHz
* This is an estimate from .noise, because the transistors are silent in the transient.
noise v(out) isensor dec 20 10k 1G 1
let vnoise = onoise_total
let vnoise_uv = onoise_total*1e6
echo "noise_out_uv = $&vnoise_uv"
set noise_rms = "$&vnoise"

* largest contributors, listed as text
print all > noise_totals.txt
echo
shell grep -e "nsg13_[lh]v_.mos [=]" -e "nr1 [=]" noise_totals.txt | grep onoise | sort -k 3 -g -r | head -8 | sed -e "s/^onoise_total_n./contributor /" -e "s/ [=] / /" -e "s/$/ V rms/"

* charge gain at the threshold charge
* Noise is a small-signal figure, so it is divided by the gain near threshold. At 1656 e- the peak
* is compressed at 1.08 V, which would overstate the ENC.
save v(out)
tran 0.5n 2u 0 2n
meas tran base avg v(out) from=0.8u to=0.99u
meas tran top max v(out) from=1u to=1.8u
let gain = (top - base)/450
let gain_uv = gain*1e6
let enc = $noise_rms/gain
let out_dc = $out_op_value
echo "gain_450_uv_per_e = $&gain_uv"
if abs(base - 0.6) < 0.05 and abs(out_dc - 0.6) < 0.01 and gain > 10e-6
  echo "enc_e = $&enc"
else
  echo "operating point or gain out of range"
end
.endc
.end
