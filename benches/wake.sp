armgap wake from power-down, two releases
.include spice/bg_pdctl.spice
.include spice/bg_mirror.spice
.include spice/bg_sense.spice
.include spice/bg_core.spice
.include spice/bg_amp.spice
.include spice/bg_startup.spice
.include spice/bg_buffer.spice
.include spice/armgap_open.spice
.include spice/armgap.spice

* SUPPLY AND PD
vsup vdd 0 {vdd}
vpd pdin 0 pwl(0 {vdd} 8u {vdd} 8.01u 0 27u 0 27.01u {vdd} 33u {vdd} 33.01u 0)
rpd pdin pd 1k

* MACRO AND LOAD
xdut vdd 0 pd vref armgap
vload vref load 0
cload load 0 5p
rload load 0 100k

.save v(vref) v(pd) v(vdd) i(vsup) i(vload) v(xdut.pg) v(xdut.xopen.xbuffer.d1) v(xdut.xopen.xbuffer.tail)

* Gear integration, because trapezoidal ringing on the supply current swamps the power-down reading.
* KLU takes a fifth off the time of a step.
.option method=gear klu

.control
set num_threads=1
tran 10n 52u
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
