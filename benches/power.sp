betsinc power, whole macro with the sequencer as kit cells
* -----------------------------------------------------------------------------
* power.sp             supply power from a transient, gate-level sequencer
* -----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ta.spice
.include ../cells/lodrv.spice
.include ../cells/swdrv.spice
.include ../cells/bank.spice
.include ../cells/sf.spice
.include ../cells/betsinc.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/sequencer/sequencer_gates.spice

.include macro_stimulus.spice

* The window holds whole frames after the first readouts, so every phase
* of both banks is counted once per frame.
.save v(vdda) i(vdda) v(vddd) i(vddd)

.control
tran 20p 0.6u 0 20p
set wr_vecnames
wrdata power.txt v(vdda) i(vdda) v(vddd) i(vddd)
.endc

.end
