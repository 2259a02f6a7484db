* core: amplifier, reset and injection, the block drawn in layout
.subckt core in gate out boost cascode vcal test test_n vbl ikrum sample sample_n pload pcas vdda vss
* The level above joins gate to in and cascode to boost, so that the stability testbench can break both
* loops on the drawn core too.
xamp in gate out boost cascode pload pcas vdda vss csa
xreset in out vbl ikrum sample sample_n vdda vss krummenacher
xinject in vcal test test_n vss injection
.ends core
