# The parasitics are the flow's 6_final.spef, extracted by OpenRCX from the routed wires with the
# platform's single (nominal) rule set. The derate comes with the SDC.

foreach name {CTRL_ODB CTRL_SPEF CTRL_LIBS CTRL_SDC CTRL_CHECK CTRL_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
}
set check $::env(CTRL_CHECK)
if {$check ni {max min}} { error "CTRL_CHECK is '$check', not max or min" }

read_db $::env(CTRL_ODB)
foreach lib $::env(CTRL_LIBS) { read_liberty $lib }
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CTRL_SPEF)
report_parasitic_annotation

# the worst path to each endpoint, then the worst of all, which dabris/ctrl_flow.py reads
sta::redirect_file_begin $::env(CTRL_REPORT)
report_checks -path_delay $check -group_path_count 1000 -endpoint_path_count 1 -digits 4
report_worst_slack -$check -digits 4
sta::redirect_file_end
