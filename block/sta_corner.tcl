# OpenSTA run of the routed seal_block at one corner (sta -no_init -exit)
set corner $env(TIMING_CORNER)
set folder $env(TIMING_FOLDER)

read_liberty [format $env(TIMING_KIT_LIBERTY) $corner]
read_liberty [format $env(TIMING_LIBERTY) $corner]
read_verilog $folder/6_final.v
link_design seal_block
read_sdc $folder/6_final.sdc

# The flow extracts one typical RC corner, so every corner reads the same SPEF.
read_spef $folder/6_final.spef
report_parasitic_annotation -report_unannotated

if {![check_setup -verbose]} {
  error "check_setup found unclocked, unconstrained or looping timing"
}

# design rule limits, printed only where violated
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 3

puts "worst $corner setup [sta::worst_slack -max] hold [sta::worst_slack -min]"
report_checks -path_delay max -format full_clock -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock -fields {slew cap fanout} -digits 3
