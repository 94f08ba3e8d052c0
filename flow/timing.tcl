foreach name {LIBERTY ODB SDC RC CORNER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "timing: $name not set"
        exit 1
    }
}

read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
source $::env(RC)
set_propagated_clock [all_clocks]

# The routed design brings its extracted parasitics, the clock tree its placement.
if {[info exists ::env(SPEF)] && $::env(SPEF) ne ""} {
    read_spef $::env(SPEF)
} else {
    estimate_parasitics -placement
}

# GROUPS
# A clock's group holds the paths that it captures, the register port's among
# them; crossings are held by their max delay, and resets by recovery and removal.
set groups {ref ck4 div {path delay} asynchronous}
set labels {ref ck4 div crossings reset}

set negative 0
foreach group $groups label $labels {
    foreach {delay check} {max setup min hold} {
        if {$label eq "crossings" && $check eq "hold"} continue
        set paths [find_timing_paths -path_group [list $group] -path_delay $delay -group_path_count 1]
        if {[llength $paths] == 0} {
            puts stderr "timing: no $check path in group $label at $::env(CORNER)"
            exit 1
        }
        set path [lindex $paths 0]
        set slack [get_property $path slack]
        set endpoint [get_full_name [get_property $path endpoint]]
        puts [format "slack %s %s %s %.3f %s" $::env(CORNER) $label $check $slack $endpoint]
        if {$slack < 0} { incr negative }
    }
}

# The sampling flop's decision into its capture register, on the falling edge
foreach {delay check} {max setup min hold} {
    set paths [find_timing_paths -from [get_ports early] -path_delay $delay -group_path_count 1]
    if {[llength $paths] == 0} {
        puts stderr "timing: no $check path from early at $::env(CORNER)"
        exit 1
    }
    set path [lindex $paths 0]
    set slack [get_property $path slack]
    puts [format "slack %s early %s %.3f %s" $::env(CORNER) $check $slack [get_full_name [get_property $path endpoint]]]
    if {$slack < 0} { incr negative }
}
report_checks -from [get_ports early] -path_delay min_max -format full_clock_expanded > $::env(CORNER).early.rpt

report_checks -path_delay max -group_path_count 1 -format full_clock_expanded > $::env(CORNER).setup.rpt
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded > $::env(CORNER).hold.rpt

if {$negative} {
    puts stderr "timing: $negative negative slack(s) at $::env(CORNER)"
    exit 1
}
