kaipixelcounter sel_swap: a hit swept across each SEL edge, the words of both counters checked
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/logic/pixel_logic.spice

* supply
vsupply vddd 0 {vddd}

* SEL swaps at 3 ns and back at 303 ns. The loop below sets both levels of SEL and
* the time at which HIT rises and stays high, on 1 V sources scaled to the supply.
vrst rst_src 0 {vddd}
vsel_level sel_level 0 pwl(0 0 3n 0 3.2n 1 303n 1 303.2n 0)
vhit_level hit_level 0 pwl(0 0 3n 0 3.2n 1)
esel sel_src 0 sel_level 0 {vddd}
ehit hit_src 0 hit_level 0 {vddd}
vsin sin_src 0 0
vtest test_src 0 0
vcfg cfg_src 0 0

* Readout at 50 MHz from 6 ns after the swap, the shortest legal wait: 15 edges read the
* counter that stopped, SEL swaps back 6 ns before the 16th, and 15 more read the other.
vclk clk_src 0 pulse(0 {vddd} 9n 0.2n 0.2n 9.8n 20n 30)

* drivers
rrst rst_src rst_n 100
rsel sel_src sel 100
rhit hit_src hit 100
rclk clk_src clk 100
rsin sin_src sin 100
rtest test_src test 100
rcfg cfg_src cfg 100

xlogic hit clk sel rst_n sin test cfg sout test_p test_n trim0 trim1 trim2 trim3 trim4 vddd 0 pixel_logic

* loads: the next pixel's SIN, the injection switch gates and the trim DAC (estimates)
xnext sout_next sout vddd 0 sg13g2_buf_1
csout sout 0 20f
ctest_p test_p 0 3f
ctest_n test_n 0 3f
ctrim0 trim0 0 2f
ctrim1 trim1 0 2f
ctrim2 trim2 0 2f
ctrim3 trim3 0 2f
ctrim4 trim4 0 2f

* Both counters start at count 1 (word 0x0001), set on the slave latch of each flop for
* the operating point. From count 1 a bit clocked in from SIN (held low) in place of the
* feedback gives word 0x0002, which is no count near 1, while from reset it would give
* count 0 and pass for a lost hit. Counting the preload in with hits would cost five more
* edges at every step.
.ic v(xlogic.xa_state_0_dfrbp_1.net5)={vddd} v(xlogic.xb_state_0_dfrbp_1.net5)={vddd}
.ic v(xlogic.xa_state_1_dfrbp_1.net5)=0 v(xlogic.xb_state_1_dfrbp_1.net5)=0
.ic v(xlogic.xa_state_2_dfrbp_1.net5)=0 v(xlogic.xb_state_2_dfrbp_1.net5)=0
.ic v(xlogic.xa_state_3_dfrbp_1.net5)=0 v(xlogic.xb_state_3_dfrbp_1.net5)=0
.ic v(xlogic.xa_state_4_dfrbp_1.net5)=0 v(xlogic.xb_state_4_dfrbp_1.net5)=0
.ic v(xlogic.xa_state_5_dfrbp_1.net5)=0 v(xlogic.xb_state_5_dfrbp_1.net5)=0
.ic v(xlogic.xa_state_6_dfrbp_1.net5)=0 v(xlogic.xb_state_6_dfrbp_1.net5)=0
.ic v(xlogic.xa_state_7_dfrbp_1.net5)=0 v(xlogic.xb_state_7_dfrbp_1.net5)=0
.ic v(xlogic.xa_state_8_dfrbp_1.net5)=0 v(xlogic.xb_state_8_dfrbp_1.net5)=0
.ic v(xlogic.xa_state_9_dfrbp_1.net5)=0 v(xlogic.xb_state_9_dfrbp_1.net5)=0
.ic v(xlogic.xa_state_10_dfrbp_1.net5)=0 v(xlogic.xb_state_10_dfrbp_1.net5)=0
.ic v(xlogic.xa_state_11_dfrbp_1.net5)=0 v(xlogic.xb_state_11_dfrbp_1.net5)=0
.ic v(xlogic.xa_state_12_dfrbp_1.net5)=0 v(xlogic.xb_state_12_dfrbp_1.net5)=0
.ic v(xlogic.xa_state_13_dfrbp_1.net5)=0 v(xlogic.xb_state_13_dfrbp_1.net5)=0
.ic v(xlogic.xa_state_14_dfrbp_1.net5)=0 v(xlogic.xb_state_14_dfrbp_1.net5)=0

.save v(vddd) v(clk) v(sout)
+ v(xlogic.a_state_0) v(xlogic.a_state_1) v(xlogic.a_state_2) v(xlogic.a_state_3) v(xlogic.a_state_4)
+ v(xlogic.a_state_5) v(xlogic.a_state_6) v(xlogic.a_state_7) v(xlogic.a_state_8) v(xlogic.a_state_9)
+ v(xlogic.a_state_10) v(xlogic.a_state_11) v(xlogic.a_state_12) v(xlogic.a_state_13) v(xlogic.a_state_14)
+ v(xlogic.b_state_0) v(xlogic.b_state_1) v(xlogic.b_state_2) v(xlogic.b_state_3) v(xlogic.b_state_4)
+ v(xlogic.b_state_5) v(xlogic.b_state_6) v(xlogic.b_state_7) v(xlogic.b_state_8) v(xlogic.b_state_9)
+ v(xlogic.b_state_10) v(xlogic.b_state_11) v(xlogic.b_state_12) v(xlogic.b_state_13) v(xlogic.b_state_14)
.options method=gear reltol=1e-3 klu

.control
set num_threads=1

* words of counts 1 and 2, stepped from reset as in kaipixelcounter.lfsr
let state = 0
let word_of_count = vector(3)
let count = 0
while count < 3
  let word_of_count[count] = state
  let bit14 = floor(state / 16384)
  let bit13 = floor(state / 8192) - 2 * bit14
  let state = 2 * (state - 16384 * bit14) + 1 - abs(bit14 - bit13)
  let count = count + 1
end

* Totals stay in the constants plot, because every tran makes a plot of its own.
let steps = 0
let corrupted = 0
let double_counts = 0
let lost = 0
let readout_errors = 0
let readouts = 0

* One step for each hit offset from -300 to +300 ps, SEL rising and then falling. A step
* ends before the first CLK edge and takes both words from the flops. The first step also
* reads both words on SOUT, A from 6 ns after SEL rises and B from 6 ns after it falls,
* which checks the shift path and the wait from SEL to CLK against the flops.
let tswap = 3n
let tcheck = tswap + 5.5n
let direction = 0
while direction < 2
  let sel_before = direction
  let sel_after = 1 - direction
  let swap_end = tswap + 0.2n
  let back = tswap + 300n
  let back_end = back + 0.2n
  alter @vsel_level[pwl] = [ 0 $&sel_before $&tswap $&sel_before $&swap_end $&sel_after $&back $&sel_after $&back_end $&sel_before ]
  let offset = -300
  while offset < 301
    let hit_start = tswap + offset * 1p
    let hit_end = hit_start + 0.2n
    alter @vhit_level[pwl] = [ 0 0 $&hit_start 0 $&hit_end 1 ]
    let readout = (direction eq 0) * (offset eq -300)
    if readout
      tran 1n 615n
    else
      tran 1n 8.8n 0 0.5n
    end

    * words in the flops at the last point before 5.5 ns after the swap, counter A first
    let vhalf = v(vddd)[0] / 2
    let point = floor(length(time) * mean(time lt tcheck) + 0.5) - 1
    let words = vector(2) * 0
    let bit = 14
    while bit >= 0
      let words[0] = 2 * words[0] + (v(xlogic.a_state_$&bit)[point] gt vhalf)
      let words[1] = 2 * words[1] + (v(xlogic.b_state_$&bit)[point] gt vhalf)
      let bit = bit - 1
    end
    let stopped = words[direction]
    let started = words[1 - direction]

    * each word N or N + 1, and the hit in one counter at most
    let added = 0
    let index = 0
    while index < 2
      if words[index] = word_of_count[2]
        let added = added + 1
      else
        if words[index] <> word_of_count[1]
          let corrupted = corrupted + 1
        end
      end
      let index = index + 1
    end
    if added > 1
      let double_counts = double_counts + 1
    end
    if added = 0
      let lost = lost + 1
    end

    * SOUT at the last point 1 ns before each rising CLK edge, most significant bit first
    if readout
      let read = vector(2) * 0
      let edge = 0
      while edge < 30
        let point = floor(length(time) * mean(time lt (tswap + 5n + 20n * edge)) + 0.5) - 1
        let word_index = floor(edge / 15)
        let read[word_index] = 2 * read[word_index] + (v(sout)[point] gt vhalf)
        let edge = edge + 1
      end
      if read[0] <> stopped
        let readout_errors = readout_errors + 1
      end
      if read[1] <> started
        let readout_errors = readout_errors + 1
      end
      let readouts = readouts + 2
      let stopped_read = read[0]
      let started_read = read[1]
      echo "readout from $&direction: stopped $&stopped_read started $&started_read"
    end

    echo "step from $&direction offset $&offset ps: stopped $&stopped started $&started"
    let steps = steps + 1
    destroy $curplot
    let offset = offset + 20
  end
  let direction = direction + 1
end

echo "corrupted_words = $&corrupted"
echo "double_counts = $&double_counts"
echo "lost_hits = $&lost"
echo "sweep_steps = $&steps"
echo "readout_errors = $&readout_errors"
echo "readout_words = $&readouts"
.endc

.end
