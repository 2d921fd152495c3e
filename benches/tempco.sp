armgap output against temperature, -40 to 125 C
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
vpd pdin 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
rpd pdin pd 1k

* MACRO AND LOAD
xdut vdd 0 pd vref armgap
cload vref 0 5p
rload vref 0 100k

.save v(vref) v(xdut.xopen.d1) v(xdut.xopen.d2)

* Gear integration, as in every transient deck, and KLU, which takes a fifth off the time of a step.
.option method=gear klu

.control
set num_threads=1
* Each point is a transient from power-down, so no point can inherit an operating point stuck at zero.
* Only the settled value at 30 us is read, so the step may grow to 200 ns between the print points.
let temperature_list = vector(34) * 5 - 40
let vref_list = vector(34)
let difference_list = vector(34)
let point = 0
while point < 34
  let celsius = temperature_list[point]
  option temp = $&celsius
  tran 20n 30u 0 200n
  let last = length(time) - 1
  let vref_list[point] = v(vref)[last]
  let difference_list[point] = v(xdut.xopen.d1)[last] - v(xdut.xopen.d2)[last]
  destroy
  let point = point + 1
end

setplot const
let temp = temperature_list
let vref = vref_list
let d1_d2 = difference_list
write tempco.raw temp vref d1_d2
.endc
.end
