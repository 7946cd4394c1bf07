betsinc clocked bias-loop gain from a gate step
* -----------------------------------------------------------------------------
* dr7_step.sp          clocked gain from the ta gate to its output, no RF
* -----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ta.spice
.include ../cells/lodrv.spice
.include ../cells/swdrv.spice
.include ../cells/bank.spice
.include ../cells/sf.spice
.include ../cells/betsinc.spice
.include ../rtl/sequencer_cosim.spice

.include macro_stimulus.spice
.param vrf=0
.param vstep=2m
.param t_step=1.6u

.save v(xdut.rfg) v(xdut.tao)

* Both windows are one frame long, so the LO and rotation ripple averages out.
.control
tran 20p 2.3u 0 20p
meas tran gate_before avg v(xdut.rfg) from=1.45u to=1.59749u
meas tran gate_after avg v(xdut.rfg) from=2.1u to=2.24749u
meas tran out_before avg v(xdut.tao) from=1.45u to=1.59749u
meas tran out_after avg v(xdut.tao) from=2.1u to=2.24749u
let gate_step_mv = 1000*(gate_after - gate_before)
let out_step_mv = 1000*(out_after - out_before)
let clocked_gain = -out_step_mv/gate_step_mv
print gate_step_mv out_step_mv clocked_gain
.endc

.end
