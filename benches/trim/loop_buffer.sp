armgap_trim buffer loop gain into 5 pF and 100 kohm, Tian probe between FB and INN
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
vpd pdin 0 0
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

* MACRO OPENED BETWEEN THE DIVIDER AND INN, AND LOAD
xdut vdd 0 pd trim0 trim1 trim2 trim3 trim4 trim5 trim6 vref pg pg fb inn armgap_trim_open
cload vref 0 5p
rload vref 0 100k

* TIAN PROBE
vprobe fb inn dc 0 ac 1
iprobe 0 fb dc 0 ac 0

.control
set num_threads=1
op
let vref = v(vref)
write loop_op.raw vref
ac dec 20 1 1g
let probe_v = v(fb)
let probe_i = i(vprobe)
write loop_ac1.raw frequency probe_v probe_i
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 1g
let probe_v = v(fb)
let probe_i = i(vprobe)
write loop_ac2.raw frequency probe_v probe_i
.endc
.end
