armgap wake with a short power-down pulse during settling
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
* A 0.5 us power-down pulse arrives 2 us into the first wake.
vpd pdin 0 pwl(0 {vdd} 20u {vdd} 20.01u 0 22u 0 22.01u {vdd} 22.5u {vdd} 22.51u 0)
rpd pdin pd 1k

* MACRO AND LOAD
xdut vdd 0 pd vref armgap
cload vref 0 5p
rload vref 0 100k

.save v(vref) v(pd) v(vdd) v(xdut.pg)

* Gear integration, as in every transient deck.
.option method=gear

.control
set num_threads=1
tran 10n 60u
let vref = v(vref)
let pd = v(pd)
let vdd = v(vdd)
let pg = v(xdut.pg)
write pulse.raw vref pd vdd pg
.endc
.end
