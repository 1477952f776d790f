# Writes flow_route_drc_6.rpt: the detailed router stopped after its second
# iteration on the globally routed controller, which still holds violations.
#   openroad -no_init -threads 2 -exit tests/cases/flow_route_drc_case.tcl
# with GRT_ODB set to a run's results/sky130hd/sar_ctrl/base/5_1_grt.odb
read_db $::env(GRT_ODB)
detailed_route -output_drc tests/cases/flow_route_drc_6.rpt -droute_end_iter 1 -verbose 0
