# Timing of the routed lc_seq at one corner, one corner loaded per session:
#   LC_CORNER=slow|fast LC_ODB=.../6_final.odb LC_SDC=flow/lc_seq.sdc LC_OUT=REPORT \
#     openroad -no_init -exit flow/sta.tcl
# (flow/run.sh runs it once for each corner). It extracts the routed wires afresh with the
# kit's reference OpenRCX rules (nominal), scales their capacitance to the corner (+12 % at
# slow, -12 % at fast: the spread of the kit's min and max extraction sets about their
# nominal one, 11 to 12 % in total wire capacitance on this block), reads one Liberty,
# the SDC (flow/lc_seq.sdc, with its 5 % derates), propagates the clock and writes REPORT:
# "name = value" lines for flow/figures.py, then the worst paths for a reader.
#   slow: sg13g2_stdcell_slow_1p08V_125C, capacitance x 1.12
#   fast: sg13g2_stdcell_fast_1p32V_m40C, capacitance x 0.88

set corner $::env(LC_CORNER)
set libs [dict create slow slow_1p08V_125C fast fast_1p32V_m40C]
set c_scale [dict create slow 1.12 fast 0.88]
if {![dict exists $libs $corner]} { error "sta.tcl: unknown corner '$corner' (slow or fast)" }
set lib $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_[dict get $libs $corner].lib
set rules $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules
set out $::env(LC_OUT)

# The Liberty's own operating point, so that the report names the corner it was timed at.
set fh [open $lib]
set head [read $fh 20000]
close $fh
if {![regexp {nom_voltage\s*:\s*([-0-9.eE]+)} $head -> volts]
    || ![regexp {nom_temperature\s*:\s*([-0-9.eE]+)} $head -> celsius]} {
  error "sta.tcl: no nominal voltage or temperature in $lib"
}

read_liberty $lib
read_db $::env(LC_ODB)

# Parasitics: nominal extraction, then the corner's capacitance by the SPEF's unit.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules
set spef [file rootname $out].spef
write_spef $spef.raw
set fh [open $spef.raw]
set text [read $fh]
close $fh
if {[string first "*C_UNIT 1 PF" $text] < 0 || [string first "*D_NET" $text] < 0} {
  error "sta.tcl: the extraction wrote no routed net or an unexpected unit ($spef.raw)"
}
set text [string map [list "*C_UNIT 1 PF" "*C_UNIT [dict get $c_scale $corner] PF"] $text]
set fh [open $spef w]
puts -nonewline $fh $text
close $fh
file delete $spef.raw
read_spef $spef

source $::env(LC_SDC)
set_propagated_clock [all_clocks]
set_operating_conditions -analysis_type on_chip_variation
set sta_recovery_removal_checks_enabled 1

# Drivers of a real net that the SPEF left without parasitics (the tree builder's dummy
# loads drive no net and are left out).
set unannotated 0
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} continue
  set pins [get_pins -quiet $name]
  if {$pins eq "" } { set pins [get_ports -quiet $name] }
  if {$pins ne "" && [get_nets -quiet -of_objects $pins] ni {"" NULL}} { incr unannotated }
}
with_output_to_variable setup_check { check_setup -verbose }
set unconstrained [llength [regexp -all -inline -line {^Warning} $setup_check]]

# Slew, capacitance and fanout limits (Liberty's, fanout 8 on the clock too): a break would
# leave the delays above extrapolated from the cells' tables. (The counts crash openroad
# 26Q2 unless the report has run first.)
with_output_to_variable limits { report_check_types -max_slew -max_capacitance -max_fanout -violators }
set drv [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
  + [sta::max_fanout_violation_count]}]

set fh [open $out w]
puts $fh "corner = $corner"
puts $fh "liberty = [get_name [lindex [get_libs *] 0]]"
puts $fh "voltage_v = $volts"
puts $fh "temperature_c = $celsius"
puts $fh "c_scale = [dict get $c_scale $corner]"
puts $fh "unannotated_nets = $unannotated"
puts $fh "check_setup_warnings = $unconstrained"
puts $fh "drv_violations = $drv"
puts $fh "setup_ns = [format %.4f [worst_slack -max]]"
puts $fh "hold_ns = [format %.4f [worst_slack -min]]"
puts $fh "end"
puts $fh ""
puts $fh $setup_check
puts $fh $limits
foreach side {max min} {
  # The body runs in the helper's own scope: pass the side as a value.
  with_output_to_variable paths [list report_checks -path_delay $side -group_path_count 3 \
    -format full_clock_expanded -digits 3]
  puts $fh $paths
}
close $fh
puts "sta.tcl: $corner written to $out"
