armgap core loop gain, Tian probe between the follower and PG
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

* MACRO OPENED AT PG AND LOAD
xdut vdd 0 pd vref pg_amp pg vref armgap_open
cload vref 0 5p
rload vref 0 100k

* TIAN PROBE
vprobe pg_amp pg dc 0 ac 1
iprobe 0 pg_amp dc 0 ac 0

.control
set num_threads=1
op
let vref = v(vref)
write loop_op.raw vref
ac dec 20 1 1g
let probe_v = v(pg_amp)
let probe_i = i(vprobe)
write loop_ac1.raw frequency probe_v probe_i
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 1g
let probe_v = v(pg_amp)
let probe_i = i(vprobe)
write loop_ac2.raw frequency probe_v probe_i
.endc
.end
