armgap start-up on a 1 ms supply ramp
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
vsup vdd 0 pwl(0 0 1m {vdd})
vpd pdin 0 0
rpd pdin pd 1k

* MACRO AND LOAD
xdut vdd 0 pd vref armgap
cload vref 0 5p
rload vref 0 100k

.save v(vref) v(vdd)

* Gear integration, because trapezoidal ringing on the supply current swamps the power-down reading.
.option method=gear klu

.control
set num_threads=1
tran 500n 1.05m
let vref = v(vref)
let vdd = v(vdd)
write slow_ramp.raw vref vdd
.endc
.end
