# INPUTS
foreach name {ERLEAK_LIB ERLEAK_VERILOG ERLEAK_TOP ERLEAK_VECTORS} {
  if {![info exists ::env($name)]} {
    puts "erleak-error $name is not set"
    exit 1
  }
}

read_liberty $::env(ERLEAK_LIB)
read_verilog $::env(ERLEAK_VERILOG)
link_design $::env(ERLEAK_TOP)
puts "erleak-linked"

# Outputs of cells without timing arcs keep OpenSTA's default activity even under case
# analysis, so the check reads the Leakage column and the inputs get no activity either.
set_power_activity -input -density 0

# VECTORS, ONE A LINE: ITS NUMBER, THEN PORT=LEVEL PAIRS
set file [open $::env(ERLEAK_VECTORS)]
while {[gets $file line] >= 0} {
  set words [split [string trim $line]]
  set vector [lindex $words 0]
  foreach pair [lrange $words 1 end] {
    lassign [split $pair =] port level
    set_case_analysis $level [get_ports $port]
  }
  puts "erleak-vector $vector"
  report_power -digits 6
  puts "erleak-instances $vector"
  report_power -instances [get_cells *] -digits 6 -format json
  puts "erleak-end $vector"
}
close $file
