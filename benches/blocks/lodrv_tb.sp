lodrv_tb -- LO driver block bench
* -----------------------------------------------------------------------------
* lodrv_tb.sp          LO driver overlap, on-resistance and power
* -----------------------------------------------------------------------------

* corner: tt 1.8 27, ss 1.62 -40, ff 1.98 85
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.8
.temp 27

.include ../../cells/lodrv.spice

.param tlo = 2.3046n
.options noinit

* ============================================================================
* driven cell
* ============================================================================
vddd     vddd     0        {vdd}
vlo      lo_src   0        pulse(0 {vdd} 0.1n 50p 50p {tlo/2-50p} {tlo})
rlo      lo_src   lo       50

* transconductor stand-in
vta      ta       0        0.7
rta      ta       iout     12k
ita      0        iout     sin(0 20u 10meg)

vchref   chref    0        0.7
cch      ch       chref    7p
vvcm     vcmref   0        0.7
rvcm     vcmref   vcm      100

* CH has no DC path while the sampling switch is open, so it starts at 0.7 V.
xdut     lo iout ch vcm lop lon vddd 0 lodrv
.ic v(ch)=0.7

* ============================================================================
* static copies for on-resistance and IOUT capacitance
* ============================================================================
* Each copy holds LO at one level, sinks 10 uA through its closed switch into
* a 0.85 V source, and has an AC current on IOUT.
vdds     vdds     0        {vdd}
vtop     top      0        0.85
isample  0        ios      dc 10u ac 1
xsample  vdds ios top top lops lons vdds 0 lodrv
idump    0        iod      dc 10u ac 1
xdump    0    iod top top lopd lond vdds 0 lodrv

.save v(lo) v(lop) v(lon) v(iout) v(vddd) i(vddd)
.save v(ios) v(iod) v(top)

.control
set num_threads = 1

* switch threshold
* Overlap counts the time both gates sit above V(IOUT) + Vth of the closed
* switch, the gate level at which a switch starts to conduct.
op
let switch_threshold_v = v(iout) + @m.xdut.xmdump.msky130_fd_pr__nfet_01v8_lvt[vth]
let ron_sample_ohm = (v(ios) - v(top)) / 10u
let ron_dump_ohm = (v(iod) - v(top)) / 10u
set threshold = "$&switch_threshold_v"
print switch_threshold_v ron_sample_ohm ron_dump_ohm

* capacitance on IOUT, CH and VCM held by ideal sources
ac lin 1 10meg 10meg
let cap_sample = imag(1 / v(ios)) / (2 * pi * 10meg) * 1e15
let cap_dump = imag(1 / v(iod)) / (2 * pi * 10meg) * 1e15
if cap_sample > cap_dump
  let iout_cap_ff = cap_sample
else
  let iout_cap_ff = cap_dump
end
print iout_cap_ff

* clocked transient, cycles 3 to 6
tran 1p 14.5n
meas tran t_lop_rise when v(lop)=$threshold rise=4
meas tran t_lon_fall when v(lon)=$threshold fall=4
meas tran t_lop_fall when v(lop)=$threshold fall=4
meas tran t_lon_rise when v(lon)=$threshold rise=4
meas tran t_lop_next when v(lop)=$threshold rise=5
let overlap_rise_ps = (t_lon_fall - t_lop_rise) * 1e12
let overlap_fall_ps = (t_lop_fall - t_lon_rise) * 1e12
if overlap_rise_ps > overlap_fall_ps
  let overlap_ps = overlap_rise_ps
  let overlap_min_ps = overlap_fall_ps
else
  let overlap_ps = overlap_fall_ps
  let overlap_min_ps = overlap_rise_ps
end
let duty_pct = (t_lop_fall - t_lop_rise) / (t_lop_next - t_lop_rise) * 100

let supply_power = -v(vddd) * i(vddd)
meas tran power_avg avg supply_power from=4.7092n to=13.9276n
let power_mw = power_avg * 1e3

print overlap_rise_ps overlap_fall_ps overlap_ps overlap_min_ps
print power_mw duty_pct
.endc

.end
