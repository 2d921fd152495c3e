armgap_trim settling from a 10 us supply ramp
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
vsup vdd 0 pwl(0 0 1u 0 11u {vdd})
vpd pdin 0 0
rpd pdin pd 1k

* TRIM CODE
* The host holds each pin static at a rail, through 1 kohm. code is a deck parameter.
.param code = 64
vtrim0 trim0_in 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
rtrim0 trim0_in trim0 1k
vtrim1 trim1_in 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
rtrim1 trim1_in trim1 1k
vtrim2 trim2_in 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
rtrim2 trim2_in trim2 1k
vtrim3 trim3_in 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
rtrim3 trim3_in trim3 1k
vtrim4 trim4_in 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
rtrim4 trim4_in trim4 1k
vtrim5 trim5_in 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
rtrim5 trim5_in trim5 1k
vtrim6 trim6_in 0 {vdd * (floor(code / 64) - 2 * floor(code / 128))}
rtrim6 trim6_in trim6 1k

* MACRO AND LOAD
xdut vdd 0 pd trim0 trim1 trim2 trim3 trim4 trim5 trim6 vref armgap_trim
cload vref 0 5p
rload vref 0 100k

.save v(vref) v(vdd) v(xdut.pg)

* Gear integration, because trapezoidal ringing on the supply current swamps the power-down reading.
.option method=gear klu

.control
set num_threads=1
tran 10n 41u
let vref = v(vref)
let vdd = v(vdd)
let pg = v(xdut.pg)
write ramp.raw vref vdd pg
.endc
.end
