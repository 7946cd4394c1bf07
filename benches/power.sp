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
* swdrv shares VDDD with lodrv and the sequencer, so its own current is the
* sum of the channel currents of its PMOS devices on VDDD. ngspice gives a
* PMOS drain current positive from source to drain, so the sum is negated
* into the sign of a source's branch current.
set pmos = ( )
foreach stage xrota0 xrota1 xrota2 xrota3 xrota4 xrota5 xrota6 xrota7 xrotb0 xrotb1 xrotb2 xrotb3 xrotb4 xrotb5 xrotb6 xrotb7
  foreach device xmpd xmp2
    set pmos = ( $pmos @m.xdut.xsw.{$stage}.{$device}.msky130_fd_pr__pfet_01v8[id] )
  end
end
foreach latch xnow xhalf xlast
  set pmos = ( $pmos @m.xdut.xsw.xstrobe.{$latch}.xmpd.msky130_fd_pr__pfet_01v8[id] )
end
foreach device xmpn xmpe1 xmp1 xmp2 xmps
  set pmos = ( $pmos @m.xdut.xsw.xstrobe.{$device}.msky130_fd_pr__pfet_01v8[id] )
end
foreach stage xrda xrdb xprea xpreb xfast
  foreach device xmp1 xmp2
    set pmos = ( $pmos @m.xdut.xsw.{$stage}.{$device}.msky130_fd_pr__pfet_01v8[id] )
  end
end
foreach device $pmos
  save $device
end

tran 20p 0.508u 0 20p
set wr_vecnames
wrdata power.txt v(vdda) i(vdda) v(vddd) i(vddd)

let swdrv_current = 0 * time
foreach device $pmos
  let swdrv_current = swdrv_current + $device
end
let swdrv_current = -swdrv_current
wrdata swdrv.txt v(vddd) swdrv_current
shell python3 $ROOT/python/betsinc/bench_time.py ngspice
.endc

.end
