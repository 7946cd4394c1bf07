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

.control
tran 20p 3.2u 0 20p
meas tran rfin_pp pp v(rfin) from=2.8u to=2.9u
let pin_amplitude = rfin_pp/2
print pin_amplitude
meas tran cb_max max v(xdut.cb) from=1.8u to=3.2u
meas tran cb_min min v(xdut.cb) from=1.8u to=3.2u
meas tran cr_max max v(xdut.xbanka.c0) from=1.8u to=3.2u
meas tran cr_min min v(xdut.xbanka.c0) from=1.8u to=3.2u
let cb_swing_mv = 1000*(cb_max - cb_min)/2
let cr_swing_mv = 1000*(cr_max - cr_min)/2
print cb_swing_mv cr_swing_mv
wrdata chain.txt v(out) v(xdut.rda_g) v(xdut.rdb_g) v(xdut.fast_g)
.endc

.end
