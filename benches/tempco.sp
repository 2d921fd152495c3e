armgap output against temperature, -40 to 125 C, by a DC sweep from a woken state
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
* The transient starts in power-down, and the DC sweep takes the dc value, awake.
vpd pdin 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
rpd pdin pd 1k

* MACRO AND LOAD
xdut vdd 0 pd vref armgap
cload vref 0 5p
rload vref 0 100k

.save v(vref) v(xdut.xopen.d1) v(xdut.xopen.d2)

* Gear integration, as in every transient deck.
.option method=gear klu

.control
set num_threads=1
* Two sweeps leave 25 C, one up and one down, each point from the operating point of the last,
* every 5 C as the transients of each point were before. The default reltol leaves steps of
* 0.3 mV between points, so it is tightened here.
option reltol=1e-5
dc temp 25 125 5
let vref = v(vref)
let d1_d2 = v(xdut.xopen.d1) - v(xdut.xopen.d2)
write tempco_up.raw vref d1_d2
dc temp 25 -40 -5
let vref = v(vref)
let d1_d2 = v(xdut.xopen.d1) - v(xdut.xopen.d2)
write tempco_down.raw vref d1_d2

* A transient from power-down then wakes the macro at the corner's temperature, and the post
* holds both sweeps to it. It runs last, because an operating point taken after it can find a false state.
tran 20n 30u
let vref = v(vref)
write tempco_wake.raw vref
.endc
.end
