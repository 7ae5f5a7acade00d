# ------------------------------------------------------------------ #
# power.tcl  Routed sequencer power over one run at typical           #
# ------------------------------------------------------------------ #

set results $::env(PHEKEY_RESULTS)

read_liberty $::env(PHEKEY_TYPICAL_LIB)
read_db      $results/6_final.odb
read_spef    $results/6_final.spef

# OpenSTA takes the activity of a clock network from its clock, not from
# the VCD, so each clock is given its mean period over the dumped phase,
# and a clock that does not run in it is left undefined.
foreach {name port variable} {clk_settle CLK_SETTLE PHEKEY_SETTLE_PERIOD
                              clk_read   CLK_READ   PHEKEY_READ_PERIOD
                              clk_start  START      PHEKEY_START_PERIOD} {
    if {$::env($variable) ne ""} {
        create_clock -name $name -period $::env($variable) [get_ports $port]
    }
}
set_propagated_clock [all_clocks]

read_vcd -scope $::env(PHEKEY_VCD_SCOPE) $::env(PHEKEY_VCD)
report_activity_annotation
report_power -digits 6
