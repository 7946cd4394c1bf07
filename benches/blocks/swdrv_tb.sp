swdrv_tb -- switch driver block bench
* -----------------------------------------------------------------------------
* swdrv_tb.sp          Switch driver delays and edges under gate loads
* -----------------------------------------------------------------------------

* corner: tt 1.8 27, ss 1.62 -40, ff 1.98 85
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.8
.temp 27

.include ../../cells/swdrv.spice

.param flo    = 433.92e6
.param t_lo   = {1/flo}
.param slot   = {8*t_lo}
.param edge   = 100p
.param lo_lag = 300p
.options noinit

vddd     vddd     0        {vdd}
vchan    chan     0        0.7

* ============================================================================
* clocks and phase inputs
* ============================================================================
* LOP and LON in antiphase as lodrv drives them, lo_lag after each LO rise at
* the pins, and CLK8 rising with every eighth LO rise. One-hot rotation over
* 16 slots, ROTA k in slot 1 + k and ROTB k in slot 9 + k, with the readout,
* precharge and FAST phases inside the same period, 0.3 ns after CLK8.
vlop      lop      0        pulse(0 {vdd} {lo_lag} 50p 50p {t_lo/2-50p} {t_lo})
vlon      lon      0        pulse({vdd} 0 {lo_lag} 50p 50p {t_lo/2-50p} {t_lo})
vclk8     clk8     0        pulse(0 {vdd} 0 50p 50p {slot/2-50p} {slot})
vrota0    rota0    0        pulse(0 {vdd} {1*slot+0.3n} {edge} {edge} {slot-edge} {16*slot})
vrota1    rota1    0        pulse(0 {vdd} {2*slot+0.3n} {edge} {edge} {slot-edge} {16*slot})
vrota2    rota2    0        pulse(0 {vdd} {3*slot+0.3n} {edge} {edge} {slot-edge} {16*slot})
vrota3    rota3    0        pulse(0 {vdd} {4*slot+0.3n} {edge} {edge} {slot-edge} {16*slot})
vrota4    rota4    0        pulse(0 {vdd} {5*slot+0.3n} {edge} {edge} {slot-edge} {16*slot})
vrota5    rota5    0        pulse(0 {vdd} {6*slot+0.3n} {edge} {edge} {slot-edge} {16*slot})
vrota6    rota6    0        pulse(0 {vdd} {7*slot+0.3n} {edge} {edge} {slot-edge} {16*slot})
vrota7    rota7    0        pulse(0 {vdd} {8*slot+0.3n} {edge} {edge} {slot-edge} {16*slot})
vrotb0    rotb0    0        pulse(0 {vdd} {9*slot+0.3n} {edge} {edge} {slot-edge} {16*slot})
vrotb1    rotb1    0        pulse(0 {vdd} {10*slot+0.3n} {edge} {edge} {slot-edge} {16*slot})
vrotb2    rotb2    0        pulse(0 {vdd} {11*slot+0.3n} {edge} {edge} {slot-edge} {16*slot})
vrotb3    rotb3    0        pulse(0 {vdd} {12*slot+0.3n} {edge} {edge} {slot-edge} {16*slot})
vrotb4    rotb4    0        pulse(0 {vdd} {13*slot+0.3n} {edge} {edge} {slot-edge} {16*slot})
vrotb5    rotb5    0        pulse(0 {vdd} {14*slot+0.3n} {edge} {edge} {slot-edge} {16*slot})
vrotb6    rotb6    0        pulse(0 {vdd} {15*slot+0.3n} {edge} {edge} {slot-edge} {16*slot})
vrotb7    rotb7    0        pulse(0 {vdd} {16*slot+0.3n} {edge} {edge} {slot-edge} {16*slot})
vrda      rda      0        pulse(0 {vdd} {2*slot+0.3n} {edge} {edge} {3*slot-edge} {16*slot})
vrdb      rdb      0        pulse(0 {vdd} {10*slot+0.3n} {edge} {edge} {3*slot-edge} {16*slot})
vprea     prea     0        pulse(0 {vdd} {6*slot+0.3n} {edge} {edge} {2*slot-edge} {16*slot})
vpreb     preb     0        pulse(0 {vdd} {14*slot+0.3n} {edge} {edge} {2*slot-edge} {16*slot})
vfast     fast     0        pulse(0 {vdd} {1*slot+0.3n} {edge} {edge} {15*slot-edge} {16*slot})

xdut     rota0 rota1 rota2 rota3 rota4 rota5 rota6 rota7 rotb0 rotb1 rotb2 rotb3 rotb4 rotb5 rotb6 rotb7 rda rdb prea preb fast
+        clk8 lop lon
+        grota0 grota1 grota2 grota3 grota4 grota5 grota6 grota7 grotb0 grotb1 grotb2 grotb3 grotb4 grotb5 grotb6 grotb7 grda grdb gprea gpreb gfast vddd 0 swdrv

* ============================================================================
* gate loads
* ============================================================================
* Switch channels sit on a 0.7 V source, as on the charge nodes.
xlrota0   chan     grota0   chan     0        sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
cwrota0   grota0   0        20f
xlrota1   chan     grota1   chan     0        sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
cwrota1   grota1   0        20f
xlrota2   chan     grota2   chan     0        sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
cwrota2   grota2   0        20f
xlrota3   chan     grota3   chan     0        sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
cwrota3   grota3   0        20f
xlrota4   chan     grota4   chan     0        sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
cwrota4   grota4   0        20f
xlrota5   chan     grota5   chan     0        sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
cwrota5   grota5   0        20f
xlrota6   chan     grota6   chan     0        sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
cwrota6   grota6   0        20f
xlrota7   chan     grota7   chan     0        sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
cwrota7   grota7   0        20f
xlrotb0   chan     grotb0   chan     0        sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
cwrotb0   grotb0   0        20f
xlrotb1   chan     grotb1   chan     0        sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
cwrotb1   grotb1   0        20f
xlrotb2   chan     grotb2   chan     0        sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
cwrotb2   grotb2   0        20f
xlrotb3   chan     grotb3   chan     0        sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
cwrotb3   grotb3   0        20f
xlrotb4   chan     grotb4   chan     0        sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
cwrotb4   grotb4   0        20f
xlrotb5   chan     grotb5   chan     0        sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
cwrotb5   grotb5   0        20f
xlrotb6   chan     grotb6   chan     0        sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
cwrotb6   grotb6   0        20f
xlrotb7   chan     grotb7   chan     0        sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
cwrotb7   grotb7   0        20f
xlrda0    chan     grda     chan     0        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlrda1    chan     grda     chan     0        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlrda2    chan     grda     chan     0        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlrda3    chan     grda     chan     0        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlrda4    chan     grda     chan     0        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlrda5    chan     grda     chan     0        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlrda6    chan     grda     chan     0        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlrda7    chan     grda     chan     0        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
cwrda     grda     0        40f
xlrdb0    chan     grdb     chan     0        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlrdb1    chan     grdb     chan     0        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlrdb2    chan     grdb     chan     0        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlrdb3    chan     grdb     chan     0        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlrdb4    chan     grdb     chan     0        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlrdb5    chan     grdb     chan     0        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlrdb6    chan     grdb     chan     0        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlrdb7    chan     grdb     chan     0        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
cwrdb     grdb     0        40f
xlprea0   chan     gprea    chan     0        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlprea1   chan     gprea    chan     0        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlprea2   chan     gprea    chan     0        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlprea3   chan     gprea    chan     0        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlprea4   chan     gprea    chan     0        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlprea5   chan     gprea    chan     0        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlprea6   chan     gprea    chan     0        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlprea7   chan     gprea    chan     0        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
cwprea    gprea    0        40f
xlpreb0   chan     gpreb    chan     0        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlpreb1   chan     gpreb    chan     0        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlpreb2   chan     gpreb    chan     0        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlpreb3   chan     gpreb    chan     0        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlpreb4   chan     gpreb    chan     0        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlpreb5   chan     gpreb    chan     0        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlpreb6   chan     gpreb    chan     0        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlpreb7   chan     gpreb    chan     0        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
cwpreb    gpreb    0        40f
xlfast    chan     gfast    chan     0        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
cwfast    gfast    0        10f

.save v(lop) v(clk8) v(rota0) v(grota0) v(rota1) v(grota1) v(rota2) v(grota2) v(rota3) v(grota3)
+     v(rota4) v(grota4) v(rota5) v(grota5) v(rota6) v(grota6) v(rota7) v(grota7)
+     v(rotb0) v(grotb0) v(rotb1) v(grotb1) v(rotb2) v(grotb2) v(rotb3) v(grotb3)
+     v(rotb4) v(grotb4) v(rotb5) v(grotb5) v(rotb6) v(grotb6) v(rotb7) v(grotb7)
+     v(rda) v(grda) v(rdb) v(grdb) v(prea) v(gprea) v(preb) v(gpreb)
+     v(fast) v(gfast) v(vddd)

.control
set num_threads = 1
tran 5p 340n 0 5p

let half_level = v(vddd)[0] / 2
let low_level = v(vddd)[0] * 0.1
let high_level = v(vddd)[0] * 0.9
set half = "$&half_level"
set low = "$&low_level"
set high = "$&high_level"

* every rotation stage, both edges, from the LOP fall half a slot after
* the CLK8 edge that launched it
let rise_delays = vector(16)
let fall_delays = vector(16)
let index = 0
foreach phase rota0 rota1 rota2 rota3 rota4 rota5 rota6 rota7 rotb0 rotb1 rotb2 rotb3 rotb4 rotb5 rotb6 rotb7
  let launch_rise = (index + 1.5) * 8 / 433.92e6
  let launch_fall = (index + 2.5) * 8 / 433.92e6
  set td_rise = "$&launch_rise"
  set td_fall = "$&launch_fall"
  meas tran delay_up trig v(lop) val=$half fall=1 td=$td_rise targ v(g$phase) val=$half rise=1
  meas tran delay_down trig v(lop) val=$half fall=1 td=$td_fall targ v(g$phase) val=$half fall=1
  let rise_delays[index] = delay_up
  let fall_delays[index] = delay_down
  let index = index + 1
end
let delay_rot_rise_ps = rise_delays[0] * 1e12
let delay_rot_fall_ps = fall_delays[0] * 1e12
let delay_rot_ps = (delay_rot_rise_ps + delay_rot_fall_ps) / 2
let rot_spread_ps = (vecmax(rise_delays) - vecmin(rise_delays)) * 1e12
let rot_fall_spread_ps = (vecmax(fall_delays) - vecmin(fall_delays)) * 1e12
if rot_fall_spread_ps > rot_spread_ps
  let rot_spread_ps = rot_fall_spread_ps
end

meas tran edge_up trig v(grota0) val=$low rise=1 targ v(grota0) val=$high rise=1
meas tran edge_down trig v(grota0) val=$high fall=1 targ v(grota0) val=$low fall=1
let rise_ps = edge_up * 1e12
let fall_ps = edge_down * 1e12

meas tran rd_up trig v(rda) val=$half rise=1 targ v(grda) val=$half rise=1
meas tran rd_down trig v(rda) val=$half fall=1 targ v(grda) val=$half fall=1
meas tran rd_edge_up trig v(grda) val=$low rise=1 targ v(grda) val=$high rise=1
meas tran rd_edge_down trig v(grda) val=$high fall=1 targ v(grda) val=$low fall=1
let delay_rd_ps = (rd_up + rd_down) / 2 * 1e12
let rd_rise_ps = rd_edge_up * 1e12
let rd_fall_ps = rd_edge_down * 1e12

meas tran pre_up trig v(prea) val=$half rise=1 targ v(gprea) val=$half rise=1
meas tran pre_down trig v(prea) val=$half fall=1 targ v(gprea) val=$half fall=1
let delay_pre_ps = (pre_up + pre_down) / 2 * 1e12

meas tran fast_up trig v(fast) val=$half rise=1 targ v(gfast) val=$half rise=1
meas tran fast_down trig v(fast) val=$half fall=1 targ v(gfast) val=$half fall=1
let delay_fast_ps = (fast_up + fast_down) / 2 * 1e12

print delay_rot_ps delay_rot_rise_ps delay_rot_fall_ps rise_ps fall_ps rot_spread_ps
print delay_rd_ps rd_rise_ps rd_fall_ps delay_pre_ps delay_fast_ps
.endc

.end
