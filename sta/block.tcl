# INPUTS
foreach name {ERLEAK_LIB ERLEAK_VERILOG ERLEAK_TOP} {
  if {![info exists ::env($name)]} {
    puts "erleak-error $name is not set"
    exit 1
  }
}

read_liberty $::env(ERLEAK_LIB)
read_verilog $::env(ERLEAK_VERILOG)
# The physical cells of a placed design sit beside the netlist's top in a wrapper of their own
if {[info exists ::env(ERLEAK_WRAPPER)]} {
  read_verilog $::env(ERLEAK_WRAPPER)
}
link_design $::env(ERLEAK_TOP)
puts "erleak-linked"

# Leakage only, every activity at zero and no case analysis, so each cell reads the mean of its whens,
# except a cell whose every input tie cells hold, which reads the state that they select
set_power_activity -global -density 0
set_power_activity -input -density 0

# LEAF INSTANCES, THEIR CELLS AND THE INPUTS THAT TIE CELLS HOLD CONSTANT
set leaves {}
foreach cell [get_cells -hierarchical *] {
  if {![get_property $cell is_hierarchical]} {
    lappend leaves $cell
    puts "erleak-instance [get_full_name $cell] [get_property $cell ref_name]"
    foreach pin [get_pins -of_objects $cell] {
      set level [sta::pin_sim_logic_value $pin]
      if {[get_property $pin direction] == "input" && ($level == "0" || $level == "1")} {
        puts "erleak-constant [get_full_name $cell] [get_property $pin lib_pin_name] $level"
      }
    }
  }
}

puts "erleak-power"
report_power -digits 6
puts "erleak-instances"
if {[llength $leaves]} {
  report_power -instances $leaves -digits 6 -format json
} else {
  puts {[]}
}
puts "erleak-end"
