# Typical-corner power of the routed controller
read_liberty $::env(POWER_LIBERTY)
read_db $::env(POWER_RESULTS)/6_final.odb
read_sdc $::env(POWER_RESULTS)/6_final.sdc
read_spef $::env(POWER_RESULTS)/6_final.spef

read_vcd -scope activity_tb/controller $::env(POWER_VCD)
report_activity_annotation -report_unannotated
report_power
