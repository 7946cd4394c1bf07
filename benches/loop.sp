betsinc self-bias loop of ta, phase margin with LO held high
* -----------------------------------------------------------------------------
* loop.sp              self-bias loop gain of ta through its pseudo-resistor
* -----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ta.spice
.include ../cells/lodrv.spice

.param vdd=1.8
.param rload_len=2.8

* supplies and static inputs
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vlo lo_src 0 {vdd}
rlo lo_src lo 50
vfast fast 0 0
vrf rf_src 0 0
rrf rf_src rfin 50

* input coupling as in the macro
xcc rfin rfg sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

xta rfg fbi fast tao iout vcm vpre vdda 0 ta
xlo lo iout ch vcm lop lon vddd 0 lodrv

* CH: history capacitor and the capacitor on it
* TAO gets no load resistor: Cs blocks the switches' DC, and the clocked
* gate-step run (make dr7) reads the same gain at every corner. The resistor
* on CH only gives CH the DC that the precharged capacitors give it.
xch0 ch 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch1 ch 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch2 ch 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch3 ch 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch4 ch 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch5 ch 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcr ch 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xrload ch vpre 0 sky130_fd_pr__res_high_po_0p35 l={rload_len}
xdvpre vpre 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xdvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* loop broken at the chain's input: closed at DC, open at every AC frequency
lbreak tao fbi 1e12
cbreak inj fbi 1
vinj inj 0 dc 0 ac 1

.control
ac dec 20 0.01 1e9
let loopgain = -v(tao)/v(fbi)
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac crossover_hz when gain_db=0 fall=1
meas ac phase_at_crossover find phase_deg at=crossover_hz
meas ac dc_gain_db find gain_db at=0.01
let phase_margin_deg = 180 + phase_at_crossover
print phase_margin_deg
shell python3 $ROOT/python/betsinc/bench_time.py ngspice
.endc

.end
