# one Liberty corner a session, as signoff reads it
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(SDC)

# an infinite slack means that no path was timed
foreach {name side} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "no $name path was timed at $::env(CORNER)"
    }
    puts [format "%s_slack_%s_ns = %.4f" $name $::env(CORNER) $slack]
}

# antennas once, on the slow session
if {$::env(CORNER) eq "slow"} {
    set violations [check_antennas -report_file $::env(REPORTS)/final_antennas.log]
    puts "antenna_violations = $violations"
}
