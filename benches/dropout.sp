armgap dropout on a slow supply ramp down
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
* The core wakes at the corner's own supply, which then moves to 1.98 V and falls to 1.3 V
* over 2 ms. At 340 V/s the ramp itself moves VREF by a few uV.
vsup vdd 0 pwl(0 {vdd} 40u {vdd} 60u 1.98 100u 1.98 2100u 1.3)
vpd pdin 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
rpd pdin pd 1k

* MACRO AND LOAD
xdut vdd 0 pd vref armgap
cload vref 0 5p
rload vref 0 100k

.save v(vref) v(vdd)

* Gear integration, as in every transient deck.
.option method=gear

* Only the ramp from 100 us on is kept, so the first saved point is awake and settled at 1.98 V.
.control
set num_threads=1
tran 1u 2100u 100u
let vref = v(vref)
let vdd = v(vdd)
write dropout.raw vdd vref
.endc
.end
