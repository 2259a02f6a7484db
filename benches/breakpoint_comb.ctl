*ng_script breakpoint comb: pwl pairs for the windows in comb_start, comb_stop and comb_spacing (s)
.control
* Corners alternate between 0 and 1 V inside each window, so that every corner is a breakpoint of the
* transient. Windows must be in time order, and each must span an even number of spacings so that the
* source rests at 0 V between them. Give two windows or more, since ngspice takes a vector of one as a
* scalar.
* The first line's *ng_script makes source run this file in the deck's own circuit.
let comb_corners = floor((comb_stop - comb_start)/comb_spacing + 0.5) + 1
let comb_index = vector(2*mean(comb_corners)*length(comb_corners) + 2)
let comb_corner = floor(comb_index/2) - 1
let comb_is_value = comb_index - 2*floor(comb_index/2)
let comb = comb_index*0
let comb_first = 0
let comb_window = 0
while comb_window < length(comb_start)
  let comb_j = comb_corner - comb_first
  let comb_inside = (comb_j ge 0)*(comb_j lt comb_corners[comb_window])
  let comb_time = comb_start[comb_window] + comb_j*comb_spacing[comb_window]
  let comb_level = comb_j - 2*floor(comb_j/2)
  let comb = comb + comb_inside*((1 - comb_is_value)*comb_time + comb_is_value*comb_level)
  let comb_first = comb_first + comb_corners[comb_window]
  let comb_window = comb_window + 1
end
.endc
