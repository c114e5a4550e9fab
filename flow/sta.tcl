# one Liberty corner of the routed logic, with the flow's extracted parasitics
read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)

set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_timing_derate -late 1.05 -cell_delay -net_delay
set_timing_derate -early 0.95 -cell_delay -net_delay

# worst slack over every path group, recovery and removal included
proc worst_slack_of {delay} {
    set worst {}
    foreach path_end [find_timing_paths -path_delay $delay] {
        set slack [get_property $path_end slack]
        if {$worst eq {} || $slack < $worst} {
            set worst $slack
        }
    }
    if {$worst eq {}} {
        error "no $delay paths found"
    }
    return $worst
}

puts [format "setup_slack = %.3f" [worst_slack_of max]]
puts [format "hold_slack = %.3f" [worst_slack_of min]]

# Clock-to-output counts from the launching edge at the clk pin, so the tree is
# included. Fall-launched arrivals are taken back by the half period.
set period [get_property [get_clocks clk] period]
set groups {sample sample eq eq up {up[*] uph} dn {dn[*] dnh} valid valid dcds dcds[*]}
foreach {name pattern} $groups {
    set worst {}
    foreach {edge edge_time} [list rise 0.0 fall [expr {$period / 2.0}]] {
        foreach path_end [find_timing_paths -${edge}_from [get_clocks clk] \
                              -to [get_ports $pattern] -path_delay max \
                              -group_path_count 100 -endpoint_path_count 1] {
            set delay [expr {[$path_end data_arrival_time] * 1e9 - $edge_time}]
            if {$delay <= 0.0 || $delay >= $period / 2.0} {
                error "clk to $name: $delay ns is outside the half period"
            }
            if {$worst eq {} || $delay > $worst} {
                set worst $delay
            }
        }
    }
    if {$worst eq {}} {
        error "no path from clk to $name"
    }
    puts [format "clk_to_%s = %.3f" $name $worst]
}
puts "sta: done"
