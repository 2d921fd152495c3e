# LEF ABSTRACT
# Called as: magic -dnull -noconsole -rcfile RC layout/lef.tcl, with GDS, CELL and LEF in the environment.
gds readonly true
gds read $::env(GDS)
load $::env(CELL)
select top cell

# Supplies first, then the signal pins as the datasheet gives them.
set pins {VDD inout power VSS inout ground PD input signal}
if {$::env(CELL) eq "armgap_trim"} {
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend pins TRIM$bit input signal
    }
}
lappend pins VREF output signal
foreach {pin class use} $pins {
    port $pin class $class
    port $pin use $use
}
lef write $::env(LEF) -hide
quit -noprompt
