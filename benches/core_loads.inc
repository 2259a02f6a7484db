* amplifier benches: the core with bias, discriminator and trim DAC as its loads
xbias ibias pload pcas vdda vss bias
xcore in in out boost boost vcal test test_n vbl ikrum sample sample_n pload pcas vdda vss core
xdisc out vth trim trimref hit sample sample_n ibias vdda vss discriminator
xdac trim_low trim_low trim_low trim_low trim_high trim trimref ibias vdda vss trim_dac
chit hit vss 5f ; logic input and wiring, estimate

* The sample pulse rests high with HIT low. Without that start the operating point at ss fell to a
* transient one, with the mirror parked and OUT near the supply.
.nodeset v(sample)={vdd} v(sample_n)=0 v(xdisc.stretch)=0
