# Slack of the routed decimator

set results $::env(FLOW_RESULTS)
set out $::env(FLOW_OUT)
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane

read_db $results/6_final.odb
set block [ord::get_db_block]
set units [[$block getTech] getDbUnitsPerMicron]

define_corners slow fast
foreach lib $::env(SLOW_LIB) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB) { read_liberty -corner fast $lib }

# Extract max RC for the slow corner and min RC for the fast one
define_process_corner -ext_model_index 0 X
foreach {corner rc} {slow max fast min} {
    puts "report: extracting $corner parasitics with $rc RC"
    extract_parasitics -ext_model_file $rules/rules.openrcx.sky130A.$rc.calibre
    write_spef $out/decimator_$corner.spef
}

# Check that each SPEF holds every net with a load
set loaded 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] > 1} { incr loaded }
}
foreach corner {slow fast} {
    set file [open $out/decimator_$corner.spef]
    set found [regexp -all -line {^\*D_NET } [read $file]]
    close $file
    if {$found < $loaded} {
        error "decimator_$corner.spef holds $found nets of the $loaded with a load"
    }
}

# Read the SPEF again after the SDC, whose loads are timed wrongly until then
foreach corner {slow fast} {
    read_spef -corner $corner $out/decimator_$corner.spef
}
set ::clock_tree_built 1
source $::env(DECIMATOR_SDC)
foreach corner {slow fast} {
    read_spef -corner $corner $out/decimator_$corner.spef
}
set_timing_derate -early 0.95
set_timing_derate -late 1.05
check_setup -verbose

# Write the worst slacks and their paths
set figures [open $out/figures.txt w]
foreach corner {slow fast} {
    foreach {check side} {setup max hold min} {
        set slack [sta::worst_slack -$side -corner $corner]
        # OpenSTA gives an infinite slack where nothing is timed
        if {![string is double -strict $slack] || abs($slack) > 1e6} {
            error "no $check path is timed at $corner ($slack)"
        }
        puts $figures "${check}_slack_${corner}_ns [format %.4f $slack]"
        report_checks -path_delay $side -corner $corner -format full_clock -digits 3 > $out/${check}_$corner.rpt
    }
}

# Count the logic cells, leaving out taps and fill
set cells 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE"} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
set die [$block getDieArea]
puts $figures "cells $cells"
puts $figures "cell_area_um2 [format %.1f $area]"
puts $figures "registers [llength [all_registers]]"
puts $figures "die_um [expr {double([$die dx]) / $units}]x[expr {double([$die dy]) / $units}]"
close $figures
