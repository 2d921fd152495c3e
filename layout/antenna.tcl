# ANTENNA CHECK
# Called as: magic -dnull -noconsole -rcfile RC layout/antenna.tcl, with GDS and CELL in the environment.
# signoff does not judge antennas, so the macro target runs Magic's check and counts its violations.
gds readonly true
gds read $::env(GDS)
load $::env(CELL)
select top cell
extract do local
extract no all
extract all
antennacheck
quit -noprompt
