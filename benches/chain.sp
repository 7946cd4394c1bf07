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

.param vdd=1.8
.param flo=433.92e6
.param fif=1e6
.param vrf=2m
.param t_edge=50p
.param t_reset=30n

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* LO and CLK8 through 50 ohm, CLK8 rising with an LO rising edge
vlo lo_src 0 pulse(0 {vdd} 0 {t_edge} {t_edge} {0.5/flo-t_edge} {1/flo})
rlo lo_src lo 50
vclk clk_src 0 pulse(0 {vdd} 0 {t_edge} {t_edge} {4/flo-t_edge} {8/flo})
rclk clk_src clk8 50
vrst rst_src 0 pwl(0 0 {t_reset} 0 {t_reset+t_edge} {vdd})
rrst rst_src rstn 50

* RF at LO + 1 MHz from 50 ohm, 2 mV at the pin
vrf rf_src 0 sin(0 {vrf} {flo+fif})
rrf rf_src rfin 50

* every trim code at 4
xdut rfin lo clk8 rstn 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0
+ vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd out vdda vddd 0 betsinc

* next stage
cload out 0 2p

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
