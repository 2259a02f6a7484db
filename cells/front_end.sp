* front_end: bias, amplifier core, discriminator and trim DAC
.subckt front_end in vcal vth vbl ibias ikrum test test_n trim0 trim1 trim2 trim3 trim4 hit vdda vss
xbias ibias pload pcas vdda vss bias
xcore in in out boost boost vcal test test_n vbl ikrum sample sample_n pload pcas vdda vss core
xdisc out vth trim trimref hit sample sample_n ibias vdda vss discriminator
xdac trim0 trim1 trim2 trim3 trim4 trim trimref ibias vdda vss trim_dac

* wire load estimates
cwire_ibias ibias vss 5f
cwire_vth vth vss 3f
cwire_trim trim vss 2f
cwire_trimref trimref vss 2f
.ends front_end
