armgap_trim output after a change of the trim code, awake
.include spice/bg_pdctl.spice
.include spice/bg_mirror.spice
.include spice/bg_sense.spice
.include spice/bg_core_trim.spice
.include spice/bg_amp.spice
.include spice/bg_startup.spice
.include spice/bg_curv.spice
.include spice/bg_trim.spice
.include spice/bg_buffer.spice
.include spice/bg_divider.spice
.include spice/armgap_trim_open.spice
.include spice/armgap_trim.spice

* SUPPLY AND PD
vsup vdd 0 {vdd}
vpd pdin 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
rpd pdin pd 1k

* TRIM CODE
* Every pin steps together, code 0 to 127 at 25 us and back to 0 at 45 us, each edge 10 ns.
vtrim0 trim0_in 0 pwl(0 0 25u 0 25.01u {vdd} 45u {vdd} 45.01u 0)
rtrim0 trim0_in trim0 1k
vtrim1 trim1_in 0 pwl(0 0 25u 0 25.01u {vdd} 45u {vdd} 45.01u 0)
rtrim1 trim1_in trim1 1k
vtrim2 trim2_in 0 pwl(0 0 25u 0 25.01u {vdd} 45u {vdd} 45.01u 0)
rtrim2 trim2_in trim2 1k
vtrim3 trim3_in 0 pwl(0 0 25u 0 25.01u {vdd} 45u {vdd} 45.01u 0)
rtrim3 trim3_in trim3 1k
vtrim4 trim4_in 0 pwl(0 0 25u 0 25.01u {vdd} 45u {vdd} 45.01u 0)
rtrim4 trim4_in trim4 1k
vtrim5 trim5_in 0 pwl(0 0 25u 0 25.01u {vdd} 45u {vdd} 45.01u 0)
rtrim5 trim5_in trim5 1k
vtrim6 trim6_in 0 pwl(0 0 25u 0 25.01u {vdd} 45u {vdd} 45.01u 0)
rtrim6 trim6_in trim6 1k

* MACRO AND LOAD
xdut vdd 0 pd trim0 trim1 trim2 trim3 trim4 trim5 trim6 vref armgap_trim
cload vref 0 5p
rload vref 0 100k

.save v(vref) v(trim0)

* Gear integration and KLU, as in every transient deck of the variant.
.option method=gear klu

.control
set num_threads=1
tran 10n 65u
let vref = v(vref)
let trim = v(trim0)
write code_step.raw vref trim
.endc
.end
