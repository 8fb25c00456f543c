# nwf_logic timing and routing after the stock flow

read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# worst paths, for the log
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded

# worst slack both ways, recovery and removal included
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4

# antenna rule on the routed wires
check_antennas

# signal nets with two pins or more and no wire
set routed 0
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    if {[$net getITermCount] + [$net getBTermCount] < 2} {
        continue
    }
    if {[$net getWire] eq "NULL"} {
        incr unrouted
        puts "unrouted net: [$net getName]"
    } else {
        incr routed
    }
}
puts "routed nets: $routed"
puts "unrouted nets: $unrouted"
