* kaipixelcounter channel: front end, counter logic and on-chip decoupling
.subckt channel in vcal vth vbl ibias ikrum test clk sel rst_n sin cfg sout vdda vddd vss

* analog front end
xfront in vcal vth vbl ibias ikrum test_p test_n trim0 trim1 trim2 trim3 trim4 hit vdda vss front_end

* counters, trim register and serial chain
xlogic hit clk sel rst_n sin test cfg sout test_p test_n trim0 trim1 trim2 trim3 trim4 vddd vss pixel_logic

* logic supply decoupling, 4 x 5 pF
* Each 50 MHz clock edge draws about 0.3 pC from VDDD, so the cap holds the local supply while the bond
* catches up. Series poly to damp the bond was tried and stopped the transient at the bond node.
xdecd0 vddd vss cap_cmim w=57.7u l=57.7u
xdecd1 vddd vss cap_cmim w=57.7u l=57.7u
xdecd2 vddd vss cap_cmim w=57.7u l=57.7u
xdecd3 vddd vss cap_cmim w=57.7u l=57.7u

* analog supply decoupling, 2 x 5 pF
xdeca0 vdda vss cap_cmim w=57.7u l=57.7u
xdeca1 vdda vss cap_cmim w=57.7u l=57.7u

* reference decoupling, 1 pF each
* VTH and VBL come from 1 kOhm bench sources, so these caps hold them through ground steps.
xdecth vth vss cap_cmim w=25.8u l=25.8u
xdecbl vbl vss cap_cmim w=25.8u l=25.8u

* routing estimates
chit hit vss 5f
csout sout vss 5f
ctrim0 trim0 vss 2f
ctrim1 trim1 vss 2f
ctrim2 trim2 vss 2f
ctrim3 trim3 vss 2f
ctrim4 trim4 vss 2f
.ends channel
