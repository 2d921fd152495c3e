armgap buffer loop gain into 5 pF and 100 kohm, Tian probe between VREF and INN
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
vpd pdin 0 0
rpd pdin pd 1k

* MACRO OPENED AT INN AND LOAD
xdut vdd 0 pd vref pg pg inn armgap_open
cload vref 0 5p
rload vref 0 100k

* TIAN PROBE
vprobe vref inn dc 0 ac 1
iprobe 0 vref dc 0 ac 0

.control
set num_threads=1
op
let vref = v(vref)
write loop_op.raw vref
ac dec 20 1 1g
let probe_v = v(vref)
let probe_i = i(vprobe)
write loop_ac1.raw frequency probe_v probe_i
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 1g
let probe_v = v(vref)
let probe_i = i(vprobe)
write loop_ac2.raw frequency probe_v probe_i
.endc
.end
