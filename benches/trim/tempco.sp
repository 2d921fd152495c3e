armgap_trim output against temperature, -40 to 125 C, by a DC sweep from a woken state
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
* The transient starts in power-down, and the DC sweep takes the dc value, awake.
vpd pdin 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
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

.save v(vref) v(xdut.xopen.d1) v(xdut.xopen.d2)

* Gear integration, as in every transient deck.
.option method=gear klu

.control
set num_threads=1
* Two sweeps leave 20 C, one up and one down, each point from the operating point of the last.
* Twelve temperatures 15 C apart give the box tempco within 0.13 ppm/C of 34 at every corner, and
* the default reltol leaves steps of 0.3 mV between points, so it is tightened here. The default
* iteration limits hand a failing point to gmin stepping sooner, which is faster than more steps.
option reltol=1e-5
dc temp 20 125 15
let vref = v(vref)
let d1_d2 = v(xdut.xopen.d1) - v(xdut.xopen.d2)
write tempco_up.raw vref d1_d2
dc temp 20 -40 -15
let vref = v(vref)
let d1_d2 = v(xdut.xopen.d1) - v(xdut.xopen.d2)
write tempco_down.raw vref d1_d2

* A transient from power-down then wakes the macro at the corner's temperature, and the post
* holds both sweeps to it. It runs last, because an operating point taken after it found a false state.
tran 50n 30u 0 200n
let vref = v(vref)
write tempco_wake.raw vref
.endc
.end
