armgap line regulation over the supply range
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
vsup vdd 0 dc {vdd}
vpd pdin 0 0
rpd pdin pd 1k

* MACRO AND LOAD
xdut vdd 0 pd vref armgap
cload vref 0 5p
rload vref 0 100k

.control
set num_threads=1
dc vsup 1.62 1.98 0.01
let vref = v(vref)
let vdd = v(vdd)
write line.raw vdd vref
.endc
.end
