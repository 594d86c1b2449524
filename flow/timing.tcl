# ----------------------------------------------------------------------------
# timing.tcl    derated timing of the routed encoder at one corner
# ----------------------------------------------------------------------------

foreach name {TIMING_TAG TIMING_LIBERTY TIMING_RESULTS TIMING_SDC TIMING_REPORTS TIMING_SCOPE} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}

set tag     $::env(TIMING_TAG)
set results $::env(TIMING_RESULTS)
set reports $::env(TIMING_REPORTS)
set scope   $::env(TIMING_SCOPE)

if {$scope ni {all registers}} {
    error "unknown scope $scope"
}

proc figure {name value} {
    puts [format "figure %s %.4f" $name $value]
}

proc tally {name value} {
    puts [format "figure %s %d" $name $value]
}

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

read_liberty $::env(TIMING_LIBERTY)
read_db      $results/6_final.odb
read_sdc     $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# Set again here, so the figures carry the 5 % derate whatever the SDC says
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Parasitics
# ----------------------------------------------------------------------------

# The flow extracts the routed layout with OpenRCX and writes a SPEF. Without
# it the figures would be estimates, so a missing file stops the run.
set spef $results/6_final.spef
if {![file exists $spef]} {
    error "no SPEF from the flow's extraction: $spef"
}
read_spef $spef
puts "note: parasitics from the flow's OpenRCX extraction (6_final.spef), one RC corner for both"

# CTS leaves dummy loads whose outputs have no net. Any other driver must be
# annotated.
set block [ord::get_db_block]
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set section ""
set missing {}
foreach line [split $annotation "\n"] {
    if {[string trim $line] eq ""} {
        continue
    } elseif {[regexp {^Found (\d+) unannotated drivers\.$} $line -> count]} {
        set section whole
    } elseif {[regexp {^Found (\d+) partially unannotated drivers\.$} $line -> count]} {
        set section partial
    } elseif {[regexp {^\s+(\S+)$} $line -> pin] && $section ne ""} {
        set iterm [$block findITerm $pin]
        if {$section eq "partial" || $iterm eq "NULL" || [$iterm getNet] ne "NULL"} {
            lappend missing $pin
        }
    } else {
        error "unexpected line in the annotation report: $line"
    }
}
if {[llength $missing] > 0} {
    error "drivers without parasitics: [join $missing { }]"
}

# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------

with_output_to_variable problems { check_setup -verbose }
if {[string trim $problems] ne ""} {
    puts $problems
    error "check_setup found unconstrained or unclocked paths"
}

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

# Path ends die with the next search, so only their slack and names are kept.
proc worst_path {delay args} {
    set ends [find_timing_paths -path_delay $delay -sort_by_slack -group_path_count 1 {*}$args]
    if {[llength $ends] == 0} {
        error "no constrained $delay path $args"
    }
    set worst {}
    foreach end $ends {
        set slack [get_property $end slack]
        if {$worst eq "" || $slack < [dict get $worst slack]} {
            set from  [get_full_name [get_property $end startpoint]]
            set to    [get_full_name [get_property $end endpoint]]
            set worst [dict create slack $slack path "$from to $to"]
        }
    }
    return $worst
}

# Scope 'registers' leaves out the paths from ports. At 500 MS/s the therm
# window belongs to the samplers, whose latches settle after the falling edge.
if {$scope eq "all"} {
    set paths {}

    set setup [worst_path max]
    figure setup_slack [dict get $setup slack]
    puts "note: $tag worst setup path [dict get $setup path]"

    set hold [worst_path min]
    figure hold_slack [dict get $hold slack]
    puts "note: $tag worst hold path [dict get $hold path]"
} else {
    set paths [list -from [all_registers -clock_pins]]

    set internal [worst_path max {*}$paths -to [all_registers -data_pins]]
    figure setup_slack_internal [dict get $internal slack]
    puts "note: $tag worst register path [dict get $internal path]"

    set output [worst_path max {*}$paths -to [all_outputs]]
    figure setup_slack_output [dict get $output slack]
    puts "note: $tag worst output path [dict get $output path]"

    figure setup_slack [expr {min([dict get $internal slack], [dict get $output slack])}]
}

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

file mkdir $reports
set fields {slew cap input_pins fanout}
report_checks -path_delay max {*}$paths -group_path_count 10 -fields $fields -digits 3 > $reports/$tag.setup.rpt
report_checks -path_delay min {*}$paths -group_path_count 10 -fields $fields -digits 3 > $reports/$tag.hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 3 > $reports/$tag.electrical.rpt
report_clock_latency -digits 3 > $reports/$tag.clock.rpt

# ----------------------------------------------------------------------------
# Electrical limits
# ----------------------------------------------------------------------------

# Counted after report_check_types, because the fanout count crashes
# OpenROAD when it runs first.
tally electrical_violations [expr {[sta::max_slew_violation_count]
                                  + [sta::max_capacitance_violation_count]
                                  + [sta::max_fanout_violation_count]}]

# ----------------------------------------------------------------------------
# Cells and area
# ----------------------------------------------------------------------------

set units     [$block getDefUnits]
set cells     0
set registers 0
set area      0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller]} {
        continue
    }
    incr cells
    if {[$master isSequential]} {
        incr registers
    }
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
set core [$block getCoreArea]

tally  cell_count     $cells
tally  register_count $registers
figure cell_area_um2  $area
figure core_area_um2  [expr {double([$core dx]) * [$core dy] / $units / $units}]
