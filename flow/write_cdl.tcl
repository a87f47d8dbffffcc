# Routed controller as kit cells, for the macro's LVS schematic
read_db $::env(GROCA_ODB)
write_cdl -masters $::env(GROCA_MASTERS) $::env(GROCA_CDL)
