# LAYOUT CHECKS
# Run on the filled layout before the final report extracts it. check_drc
# after extract_parasitics reported over 200 false shorts and min-area faults.
drt::check_drc -output_file $::env(REPORTS_DIR)/6_final_drc.rpt -marker_name final_drc
set ::final_drc [[[ord::get_db_block] findMarkerCategory final_drc] getMarkerCount]
set ::final_antennas [check_antennas -report_file $::env(REPORTS_DIR)/6_final_antennas.log]

# POWER ACTIVITY
# en and bias_ready are held during a search, and cmp changes at most once a
# trial of two cycles, half the time.
set_power_activity -input -activity 0.25 -duty 0.5
set_power_activity -input_ports {en bias_ready} -activity 0 -duty 1
