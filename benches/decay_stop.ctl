*ng_script stops the run until a hit's OUT is back below VTH, gives that crossing in decay_cross (s) and
*places breakpoint window decay_window of vcomb over HIT's falling edge, 56 to 100 ns after it
.control
* The run stops on time alone, every 10 ns after decay_from. ngspice sets a breakpoint at such a stop,
* and the run resumes from just after it. A stop on a condition of a node lands between breakpoints: at
* tt the run stopped with a time step too small 0.55 ns after such a stop on OUT's crossing. The crossing
* is OUT's last fall through VTH before the stop that finds it below, since the clock's ripple on OUT
* crosses it a few times.
let decay_watch = decay_from
let decay_out = 1
let decay_stops = 0
while decay_out ge $vth_value
  if decay_stops ge 30
    echo "quiet bench failed: OUT still above VTH at $&decay_watch s"
    quit 1
  end
  let decay_watch = decay_watch + 10n
  delete all
  stop when time > $&decay_watch
  resume
  meas tran decay_out find v(xch.xfront.out) at=$&decay_watch
  let decay_stops = decay_stops + 1
end

* A failed measure keeps the former hit's crossing, so it is cleared first.
let decay_cross = 0
meas tran decay_cross when v(xch.xfront.out)=$vth_value fall=last from=$&decay_from to=$&decay_watch
if decay_cross eq 0
  echo "quiet bench failed: OUT was below VTH already at $&decay_from s"
  quit 1
end

* window over HIT's falling edge
let window_start[decay_window] = decay_cross + 56n
let window_stop[decay_window] = decay_cross + 100n
let window_spacing[decay_window] = 0.5n
let comb_start = window_start
let comb_stop = window_stop
let comb_spacing = window_spacing
source benches/breakpoint_comb.ctl
alter @vcomb[pwl] = comb
.endc
