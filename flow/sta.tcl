# One corner of the routed sequencer in OpenSTA (openroad), for
# benches/flow.py: that corner's Liberty alone, the flow's final database,
# its final SDC (the clock propagated through the tree, the 5% derate of
# flow/constraint.sdc) and its extracted parasitics (6_final.spef, OpenRCX
# with the platform's rules: one RC corner for both kit corners).
#   STA_LIB STA_ODB STA_SDC STA_SPEF=... openroad -no_init -no_splash -exit flow/sta.tcl
read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
report_units
# every constrained endpoint with its worst path (benches/flow.py takes the
# worst and checks it against report_worst_slack)
report_checks -path_delay max -format end -group_path_count 100000 -endpoint_path_count 1 -digits 4
report_checks -path_delay min -format end -group_path_count 100000 -endpoint_path_count 1 -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
