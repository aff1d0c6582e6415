# SESSION FOR ONE CORNER
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# PARASITICS CHECK
# The tree's dummy loads drive no net, so only drivers of a net must be annotated.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set missing {}
foreach line [split $annotation \n] {
    if {[regexp {^ (\S+)$} $line -> name] && [[get_pins $name] net] ne "NULL"} {
        lappend missing $name
    }
}
if {[llength $missing] || ![regexp {Found 0 partially} $annotation]} {
    error "SPEF leaves nets unannotated:\n$annotation"
}

# DERATE AS APPLIED
# The SDC is written back and its global derates read, so the figure shows
# what the timer holds rather than what the source file says.
set written $::env(RUN_DIR)/$::env(CORNER)_applied.sdc
write_sdc -no_timestamp $written
set channel [open $written]
set percents {}
foreach line [split [read $channel] \n] {
    if {![regexp {^set_timing_derate(.*) (-early|-late) ([0-9.]+)$} $line -> options side value]} continue
    if {[regexp {cell_check|\[} $options]} continue
    set percent [expr {$side eq "-late" ? $value - 1 : 1 - $value}]
    foreach kind {cell_delay net_delay} {
        if {[string trim $options] eq "" || [string match *$kind* $options]} {
            dict lappend percents $kind$side [expr {round($percent * 1000) / 10.0}]
        }
    }
}
close $channel
set applied [lsort -unique [concat {*}[dict values $percents]]]
if {[dict size $percents] != 4 || [llength $applied] != 1} {
    error "derates are not one early and late value on cells and nets: $percents"
}

# WORST SLACKS
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach slack [list $setup $hold] {
    if {![string is double -strict $slack] || abs($slack) > 1e6} { error "no timed paths" }
}
puts "figures $::env(CORNER) $setup $hold $applied"
