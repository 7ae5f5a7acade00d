# ------------------------------------------------------------------ #
# timing.tcl  Routed slack at each Liberty corner, and antennas       #
# ------------------------------------------------------------------ #

set results $::env(PHEKEY_RESULTS)

define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    read_liberty -corner $corner $::env([string toupper $corner]_LIB_FILES)
}
read_db    $results/6_final.odb
read_spef  $results/6_final.spef
read_sdc   $::env(PHEKEY_SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# ---------------------------------------------------------------- slack
foreach corner $::env(CORNERS) {
    puts "corner $corner"
    report_checks -path_delay max -scenes $corner -digits 4
    report_checks -path_delay min -scenes $corner -digits 4
}

# ---------------------------------------------------------------- antennas
check_antennas
