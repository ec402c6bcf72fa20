# one corner on the routed design
read_liberty $::env(JUDGE_LIB)
read_db $::env(JUDGE_ODB)
set ::clock_tree_built 1
read_sdc $::env(JUDGE_SDC)
read_spef $::env(JUDGE_SPEF)
report_parasitic_annotation

# on by default in OpenSTA, set here so that a changed default cannot drop them
sta::set_recovery_removal_checks_enabled 1
puts "judge recovery_removal_enabled [sta::recovery_removal_checks_enabled]"

# worst slack of each check
set worst {}
set count {}
foreach end [find_timing_paths -path_delay min_max -group_path_count 100000 -endpoint_path_count 1] {
  set role [$end check_role]
  if {[$end is_path_delay]} {
    set role "[$end min_max]_delay $role"
  }
  set slack [sta::time_sta_ui [$end slack]]
  dict incr count $role
  if {![dict exists $worst $role] || $slack < [dict get $worst $role]} {
    dict set worst $role $slack
    dict set worst_end $role $end
  }
}

# worst path of each check
sta::redirect_file_begin $::env(JUDGE_REPORT)
sta::report_line "recovery and removal checks enabled: [sta::recovery_removal_checks_enabled]"
dict for {role end} $worst_end {
  sta::report_line "\nworst $role check of [dict get $count $role] endpoints"
  sta::report_path_end $end
}
sta::redirect_file_end
dict for {role slack} $worst {
  puts "judge check {$role} [dict get $count $role] $slack"
}

puts "judge antenna_nets [check_antennas]"

# areas
report_design_area
set block [[[ord::get_db] getChip] getBlock]
set micron [[[ord::get_db] getTech] getDbUnitsPerMicron]
set die [$block getDieArea]
puts "judge die_um [expr {double([$die dx]) / $micron}] [expr {double([$die dy]) / $micron}]"
