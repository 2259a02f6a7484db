# The delay cells set the hit pulse width and the SEL settling time. The flow would take them for
# buffers and remove them, so they are kept as synthesised. global_connect skips cells marked so, and
# we connect their supplies first.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

foreach instance [[ord::get_db_block] getInsts] {
  if {[string match sg13g2_dlygate* [[$instance getMaster] getName]]} {
    $instance setDoNotTouch 1
  }
}
