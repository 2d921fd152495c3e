armgap settling from a 10 us supply ramp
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
vsup vdd 0 pwl(0 0 1u 0 11u {vdd})
vpd pdin 0 0
rpd pdin pd 1k

* MACRO AND LOAD
xdut vdd 0 pd vref armgap
cload vref 0 5p
rload vref 0 100k

.save v(vref) v(vdd) v(xdut.pg)

* Gear integration, because trapezoidal ringing on the supply current swamps the power-down reading.
.option method=gear

.control
set num_threads=1
tran 10n 41u
let vref = v(vref)
let vdd = v(vdd)
let pg = v(xdut.pg)
write ramp.raw vref vdd pg
.endc
.end
