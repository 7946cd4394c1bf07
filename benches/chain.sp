betsinc chain, whole macro in one transient
* -----------------------------------------------------------------------------
* chain.sp             whole chain, 1 MHz IF, sequencer in d_cosim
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

.save v(out) v(rfin) v(xdut.rda_g) v(xdut.rdb_g) v(xdut.fast_g) v(xdut.cb) v(xdut.xbanka.c0)

.option klu xtrtol=7

.control
* 15 ps reads the gain within 0.033 dB of 10 ps at every corner, in 27 % less time
tran 15p 3.01u 0 15p
let timepoints = length(time)
print timepoints
* RF amplitude at the pin by lock-in over one IF period, which leaves out
* the LO kickback exactly, since it lies 1 MHz away
let rf_sin = v(rfin)*sin(2*pi*434.92e6*time)
let rf_cos = v(rfin)*cos(2*pi*434.92e6*time)
meas tran rf_sin_mean integ rf_sin from=1.81u to=2.81u
meas tran rf_cos_mean integ rf_cos from=1.81u to=2.81u
let pin_amplitude = 2*sqrt(rf_sin_mean^2 + rf_cos_mean^2)/1u
print pin_amplitude
meas tran cb_max max v(xdut.cb) from=1.61u to=3.01u
meas tran cb_min min v(xdut.cb) from=1.61u to=3.01u
meas tran cr_max max v(xdut.xbanka.c0) from=1.61u to=3.01u
meas tran cr_min min v(xdut.xbanka.c0) from=1.61u to=3.01u
let cb_swing_mv = 1000*(cb_max - cb_min)/2
let cr_swing_mv = 1000*(cr_max - cr_min)/2
print cb_swing_mv cr_swing_mv
wrdata chain.txt v(out) v(xdut.rda_g) v(xdut.rdb_g) v(xdut.fast_g)
shell python3 $ROOT/python/betsinc/bench_time.py ngspice
.endc

.end
