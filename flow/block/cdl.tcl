# Block LVS schematic, top level: the routed block with fillers, instance pin order taken
# from the masters' CDL (kit stdcell CDL + the slices' transistor-level CDL).
# Env: CDL_ODB, CDL_MASTERS (space-separated), CDL_OUT.
read_db $::env(CDL_ODB)
write_cdl -include_fillers -masters $::env(CDL_MASTERS) $::env(CDL_OUT)
exit
