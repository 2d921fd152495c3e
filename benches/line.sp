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
* The core wakes at the corner's own supply, which then moves to 1.62 V and climbs to 1.98 V
* over 3.6 ms. At 100 V/s the ramp itself lifts VREF by only a few uV.
vsup vdd 0 pwl(0 {vdd} 40u {vdd} 60u 1.62 120u 1.62 3720u 1.98 3760u 1.98)
vpd pdin 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
rpd pdin pd 1k

* MACRO AND LOAD
xdut vdd 0 pd vref armgap
cload vref 0 5p
rload vref 0 100k

.save v(vref) v(vdd)

* Gear integration, as in every transient deck.
.option method=gear

* Only the part from 120 us on is kept, so every saved point is awake and settled.
.control
set num_threads=1
tran 1u 3760u 120u
let vref = v(vref)
let vdd = v(vdd)
write line.raw vdd vref
.endc
.end
