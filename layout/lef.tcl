# LEF ABSTRACT
# Called as: magic -dnull -noconsole -rcfile RC layout/lef.tcl, with GDS, CELL and LEF in the environment.
gds readonly true
gds read $::env(GDS)
load $::env(CELL)
select top cell

# Supplies first, then the signal pins as the datasheet gives them.
foreach {pin class use} {VDD inout power VSS inout ground PD input signal VREF output signal} {
    port $pin class $class
    port $pin use $use
}
lef write $::env(LEF) -hide
quit -noprompt
