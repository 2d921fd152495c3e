armgap_trim wake from power-down, two releases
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
vpd pdin 0 pwl(0 {vdd} 8u {vdd} 8.01u 0 27u 0 27.01u {vdd} 33u {vdd} 33.01u 0)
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
vload vref load 0
cload load 0 5p
rload load 0 100k

.save v(vref) v(pd) v(vdd) i(vsup) i(vload) v(xdut.pg) v(xdut.xopen.xbuffer.d1) v(xdut.xopen.xbuffer.tail)

* Gear integration, because trapezoidal ringing on the supply current swamps the power-down reading.
* KLU halves the time of a step with the 254 switches of the tree. Steps of up to 40 ns took a third
* off the run and moved the settling by under 0.1 us, where the print step alone would hold them to 10 ns.
.option method=gear klu

.control
set num_threads=1
tran 10n 52u 0 40n
let vref = v(vref)
let pd = v(pd)
let vdd = v(vdd)
let idd = -i(vsup)
let iload = i(vload)
let pg = v(xdut.pg)
let pair_vds = v(xdut.xopen.xbuffer.d1) - v(xdut.xopen.xbuffer.tail)
write wake.raw vref pd vdd idd iload pg pair_vds
.endc
.end
