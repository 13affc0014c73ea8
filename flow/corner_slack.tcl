# Worst slack at each corner

# load the routed block with both corners
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(FINAL_ODB)
read_sdc $::env(FINAL_SDC)
read_spef $::env(FINAL_SPEF)

# print the worst setup and hold slack of each scene
foreach scene {slow fast} {
    foreach {delay check} {max setup min hold} {
        set ends [find_timing_paths -scenes $scene -path_delay $delay -group_path_count 1 -sort_by_slack]
        if {![llength $ends]} {
            error "no $check path at the $scene corner"
        }
        set worst ""
        foreach end $ends {
            set slack [sta::time_sta_ui [$end slack]]
            if {$worst eq "" || $slack < $worst} { set worst $slack }
        }
        puts [format "%s_slack_%s_ns = %.4f" $check $scene $worst]
    }
}
