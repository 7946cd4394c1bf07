* -----------------------------------------------------------------------------
* macro_stimulus.spice  sources, trim word and load around the macro
* -----------------------------------------------------------------------------

.param vdd=1.8
.param flo=433.92e6
.param fif=1e6
.param vrf=2m
.param if_phase=0
.param t_edge=50p
* Reset holds every bank switch closed, which brings CH, the capacitors and
* Cb to VPRE from the operating point in about 150 ns. Released at 170 ns,
* slot 0 opens eight CLK8 periods later than after a 30 ns reset, so FAST,
* falling as frame 3 opens, falls exactly four frames earlier than it did
* at frame 8, and every later time is the earlier run's less four frames.
.param t_reset=170n
.param vstep=0
.param t_step=1.6u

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

* RF at LO + 1 MHz from 50 ohm, 2 mV at the pin, and a DC step that the
* clocked loop-gain run sets (zero otherwise)
vrf rf_src rf_step sin(0 {vrf} {flo+fif} 0 0 {if_phase})
vstep rf_step 0 pwl(0 0 {t_step} 0 {t_step+t_edge} {vstep})
rrf rf_src rfin 50

* every trim code at 4
xdut rfin lo clk8 rstn 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0
+ vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd out vdda vddd 0 betsinc

* next stage
cload out 0 2p
