# Power of the routed sequencer at 1 MHz, typical Liberty (1.2 V, 25 C), with the
# parasitics extracted by the final report.
set results $::env(RESULTS_DIR)
read_liberty $::env(TYP_LIB)
read_db [file join $results 6_final.odb]
read_spef [file join $results 6_final.spef]
read_sdc $::env(SDC_PATH)

# One OSC edge per microsecond. ref4 changes every 2 us, so half the clock cycles
# see a change, and rst_n is static once the tag has started.
create_clock -name osc -period 1000 [get_ports osc]
set_propagated_clock [all_clocks]
set_power_activity -input_ports ref4 -activity 0.5
set_power_activity -input_ports rst_n -activity 0

report_power -digits 6 > [file join $::env(REPORTS_DIR) 6_power_1mhz.rpt]
