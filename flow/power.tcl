# Power of the routed logic at typical (tt, 25 C, 1.8 V), vectorless with OpenSTA's default activity
read_liberty $::env(TYPICAL_LIBERTY)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
report_power
