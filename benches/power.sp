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

* The post averages one frame after the first readouts. A frame is 64 LO
* periods and holds every phase once, with the banks' roles exchanged in the
* next, so one frame gives the mean power.
.save v(vdda) i(vdda) v(vddd) i(vddd)

* KLU runs the kit's gates about 28 % faster than the sparse solver
.option klu

.control
tran 20p 0.36u 0 20p
set wr_vecnames
wrdata power.txt v(vdda) i(vdda) v(vddd) i(vddd)
shell python3 $ROOT/python/betsinc/bench_time.py ngspice
.endc

.end
