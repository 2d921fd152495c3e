spread groups, mismatch draws of the core case
.param MC_MM_SWITCH=1 mismatch_factor=1
.option seed=7
.include spread_models.spice

* Written by the test into the run folder.
.include core_copy.spice

XCORE VA VB VR 0 bg_core
IA 0 VA 1u
IB 0 VB 1u
IR 0 VR 1u

.control
set numdgt=12
op
let drop = v(vr) - v(va)
print v(va) drop
.endc
.end
