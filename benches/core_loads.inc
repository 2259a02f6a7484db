* amplifier benches: the core with bias, discriminator and trim DAC as its loads
xbias ibias pload pcas vdda vss bias
xcore in in out boost boost vcal test test_n vbl ikrum pload pcas vdda vss core
xdisc out vth trim trimref hit ibias vdda vss discriminator
xdac trim_low trim_low trim_low trim_low trim_high trim trimref ibias vdda vss trim_dac
chit hit vss 5f ; logic input and wiring, estimate
