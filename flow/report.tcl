# ------------------------------------------------------------------------------
# report.tcl   slack and routing checks of the routed sar_logic
# ------------------------------------------------------------------------------

# Run by zansar/flow.py as `openroad -exit -no_init flow/report.tcl`, with
# FLOW_ODB, FLOW_SDC, FLOW_RULES (extraction rules) and FLOW_WORK set. With
# FLOW_LIBERTY it times one corner, without it it checks the routing. Every
# figure is printed as "name = number".

foreach name {FLOW_ODB FLOW_SDC FLOW_RULES FLOW_WORK} {
    if {![info exists ::env($name)]} { error "report.tcl: $name is not set" }
}
foreach name {FLOW_ODB FLOW_SDC} {
    if {![file isfile $::env($name)]} { error "report.tcl: no file $::env($name)" }
}

proc routed_nets {block} {
    set nets {}
    foreach net [$block getNets] {
        if {[$net getSigType] ni {SIGNAL CLOCK}} continue
        if {[$net getTermCount] < 2} continue
        lappend nets $net
    }
    return $nets
}

proc extract {spef} {
    if {![file isfile $::env(FLOW_RULES)]} { error "report.tcl: no extraction rules $::env(FLOW_RULES)" }
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $::env(FLOW_RULES)
    write_spef [file join $::env(FLOW_WORK) $spef]
    return [file join $::env(FLOW_WORK) $spef]
}

# ------------------------------------------------------------------------------
# Timing at one corner
# ------------------------------------------------------------------------------

if {[info exists ::env(FLOW_LIBERTY)]} {
    if {![file isfile $::env(FLOW_LIBERTY)]} { error "report.tcl: no Liberty $::env(FLOW_LIBERTY)" }
    read_liberty $::env(FLOW_LIBERTY)
    read_db $::env(FLOW_ODB)
    set block [ord::get_db_block]

    # Parasitics from the routed wires with this corner's rules
    set spef [extract [file rootname [file tail $::env(FLOW_LIBERTY)]].spef]
    set unannotated 0
    foreach net [routed_nets $block] {
        if {[$net getRSegCount] == 0} { incr unannotated }
    }
    read_spef $spef

    set ::clock_tree_built 1
    source $::env(FLOW_SDC)

    report_checks -path_delay max -group_path_count 3 -format end
    report_checks -path_delay min -group_path_count 3 -format end
    report_checks -path_delay min_max

    puts "unannotated = $unannotated"
    puts "setup_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
    puts "hold_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
    exit
}

# ------------------------------------------------------------------------------
# Routing checks
# ------------------------------------------------------------------------------

read_db $::env(FLOW_ODB)
set block [ord::get_db_block]

# The checks come before extraction, after which check_drc reports hundreds
# of violations that the routed design does not have.
drt::check_drc -output_file [file join $::env(FLOW_WORK) drc.rpt]
set markers [$block findMarkerCategory DRC]
if {$markers eq "NULL"} { error "report.tcl: check_drc left no DRC markers" }
set drc_count [$markers getMarkerCount]

set antenna_count [check_antennas -report_file [file join $::env(FLOW_WORK) antenna.rpt]]

# A net is unrouted if it has no wire, or a wire whose extracted network
# leaves a pin apart.
set unrouted_count 0
foreach net [routed_nets $block] {
    if {[$net getWire] eq "NULL"} { incr unrouted_count }
}
extract routing.spef
foreach net [routed_nets $block] {
    if {[$net getWire] ne "NULL" && ([$net isRCDisconnected] || [$net getRSegCount] == 0)} {
        incr unrouted_count
    }
}

puts "drc_count = $drc_count"
puts "antenna_count = $antenna_count"
puts "unrouted_count = $unrouted_count"
