.subckt armgap_trim VDD VSS PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 VREF

* Both loops are closed here by wire, and the loop benches open them in armgap_trim_open.
XOPEN VDD VSS PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 VREF PG PG FB FB armgap_trim_open
.ends armgap_trim
