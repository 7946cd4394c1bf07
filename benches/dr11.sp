betsinc DR11 rotation edges against LOP
* -----------------------------------------------------------------------------
* dr11.sp              every ROT edge of bank A against the LOP edge
* -----------------------------------------------------------------------------
* The sequencer as kit cells (as in the power bench), so its clock-to-output
* delay is the corner's, drives swdrv into both banks, and lodrv makes LOP
* from the same LO. CLK8 rises with an LO rising edge, both from 50 ohm with
* 50 ps edges. Frame 0 opens at the fourth CLK8 edge (73.75 ns): ROTA k
* rises at CLK8 edge 4 + k and falls at edge 5 + k. Each edge is taken where
* the gate crosses the switch threshold, V(CH) plus the threshold of the ROT
* switch at the operating point, which is also where the sampling switch
* turns on, and is timed from the LOP rise that the same CLK8 edge's LO edge
* makes. An edge falls in LO high when it comes after that LOP rise and
* before the following LOP fall. Only the skew among the eight matters
* (architecture section 4): 50 ps moves 1.3e-3 of one capacitor's charge.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/lodrv.spice
.include ../cells/swdrv.spice
.include ../cells/bank.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/sequencer/sequencer_gates.spice

.param vdd=1.8
.param flo=433.92e6
.param t_edge=50p
.param t_reset=30n

* supplies
vddd vddd 0 {vdd}

* LO and CLK8 through 50 ohm, CLK8 rising with an LO rising edge
vlo lo_src 0 pulse(0 {vdd} 0 {t_edge} {t_edge} {0.5/flo-t_edge} {1/flo})
rlo lo_src lo 50
vclk clk_src 0 pulse(0 {vdd} 0 {t_edge} {t_edge} {4/flo-t_edge} {8/flo})
rclk clk_src clk8 50
vrst rst_src 0 pwl(0 0 {t_reset} 0 {t_reset+t_edge} {vdd})
rrst rst_src rstn 50

* transconductor stand-in on IOUT, and the two replica levels with their
* decoupling and budgets (VCM 1 kohm, VPRE 300 ohm)
vta ta 0 0.7
rta ta iout 12k
vvcm vcm_src 0 0.7
rvcm vcm_src vcm 1k
xdvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
vvpre vpre_src 0 0.7
rvpre vpre_src vpre 300
xdvpre vpre 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* LO driver and the history capacitor, 6 pF
xlo lo iout ch vcm vddd 0 lodrv
xch0 ch 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch1 ch 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch2 ch 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch3 ch 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch4 ch 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch5 ch 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* sequencer and switch drivers, as in the macro
xseq clk8 rstn rota0 rota1 rota2 rota3 rota4 rota5 rota6 rota7 rotb0 rotb1 rotb2 rotb3 rotb4 rotb5
+ rotb6 rotb7 rda rdb prea preb fast vddd 0 sequencer
xsw rota0 rota1 rota2 rota3 rota4 rota5 rota6 rota7 rotb0 rotb1 rotb2 rotb3 rotb4 rotb5 rotb6 rotb7
+ rda rdb prea preb fast rota0_g rota1_g rota2_g rota3_g rota4_g rota5_g rota6_g rota7_g rotb0_g
+ rotb1_g rotb2_g rotb3_g rotb4_g rotb5_g rotb6_g rotb7_g rda_g rdb_g prea_g preb_g fast_g vddd 0
+ swdrv

* both banks, every trim code at 4
xbanka ch cb vpre rota0_g rota1_g rota2_g rota3_g rota4_g rota5_g rota6_g rota7_g rda_g prea_g
+ 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 bank
xbankb ch cb vpre rotb0_g rotb1_g rotb2_g rotb3_g rotb4_g rotb5_g rotb6_g rotb7_g rdb_g preb_g
+ 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 bank

* buffer capacitor, 4 pF
xcb0 cb 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb1 cb 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb2 cb 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb3 cb 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* The bias loop holds CH at the precharge level; the capacitors start there.
rchb ch vpre 1meg
.ic v(ch)=0.7 v(cb)=0.7
+ v(xbanka.c0)=0.7 v(xbanka.c1)=0.7 v(xbanka.c2)=0.7 v(xbanka.c3)=0.7
+ v(xbanka.c4)=0.7 v(xbanka.c5)=0.7 v(xbanka.c6)=0.7 v(xbanka.c7)=0.7
+ v(xbankb.c0)=0.7 v(xbankb.c1)=0.7 v(xbankb.c2)=0.7 v(xbankb.c3)=0.7
+ v(xbankb.c4)=0.7 v(xbankb.c5)=0.7 v(xbankb.c6)=0.7 v(xbankb.c7)=0.7

* FAST gate: the transconductor's bias switch
xlfast iout fast_g iout 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* estimated wire loads of the macro
cw_lo lo 0 20f
cw_ch ch 0 80f
cw_iout iout 0 10f
cw_cb cb 0 60f
cw_rota0_g rota0_g 0 15f
cw_rota1_g rota1_g 0 15f
cw_rota2_g rota2_g 0 15f
cw_rota3_g rota3_g 0 15f
cw_rota4_g rota4_g 0 15f
cw_rota5_g rota5_g 0 15f
cw_rota6_g rota6_g 0 15f
cw_rota7_g rota7_g 0 15f
cw_rotb0_g rotb0_g 0 15f
cw_rotb1_g rotb1_g 0 15f
cw_rotb2_g rotb2_g 0 15f
cw_rotb3_g rotb3_g 0 15f
cw_rotb4_g rotb4_g 0 15f
cw_rotb5_g rotb5_g 0 15f
cw_rotb6_g rotb6_g 0 15f
cw_rotb7_g rotb7_g 0 15f
cw_rda_g rda_g 0 40f
cw_rdb_g rdb_g 0 40f
cw_prea_g prea_g 0 40f
cw_preb_g preb_g 0 40f
cw_fast_g fast_g 0 10f

.save v(lo) v(clk8) v(ch) v(vddd) v(xlo.lop) v(rota0) v(rota7)
+ v(rota0_g) v(rota1_g) v(rota2_g) v(rota3_g) v(rota4_g) v(rota5_g) v(rota6_g) v(rota7_g)

.control
set num_threads = 1

* switch threshold: CH plus the ROT switch's threshold at the operating point
op
let vsw = v(ch) + @m.xbanka.xmrot0.msky130_fd_pr__nfet_01v8_lvt[vth]
let vdd_level = v(vddd)
let ch_level = v(ch)
print vdd_level ch_level vsw
set thr = "$&vsw"
let half_level = vdd_level/2
set half = "$&half_level"

tran 5p 226n 0 5p
let timepoints = length(time)
print timepoints

let t8 = 8/433.92e6
let delays_rise = vector(8)
let delays_fall = vector(8)
let margins_rise = vector(8)
let margins_fall = vector(8)
let in_high = 1
let k = 0
foreach cap 0 1 2 3 4 5 6 7
  * LOP high window opened by CLK8 edge 4 + k (ROTA k rises) and 5 + k (falls)
  let td_rise = (4 + k)*t8 - 0.1n
  let td_fall = (5 + k)*t8 - 0.1n
  set td_rise = "$&td_rise"
  set td_fall = "$&td_fall"
  meas tran lop_on_r when v(xlo.lop)=$thr rise=1 td=$td_rise
  set lop_on_r = "$&lop_on_r"
  meas tran lop_off_r when v(xlo.lop)=$thr fall=1 td=$lop_on_r
  meas tran lop_on_f when v(xlo.lop)=$thr rise=1 td=$td_fall
  set lop_on_f = "$&lop_on_f"
  meas tran lop_off_f when v(xlo.lop)=$thr fall=1 td=$lop_on_f
  meas tran clk_r when v(clk8)=$half rise=1 td=$td_rise
  meas tran clk_f when v(clk8)=$half rise=1 td=$td_fall
  meas tran rot_r when v(rota{$cap}_g)=$thr rise=1
  meas tran rot_f when v(rota{$cap}_g)=$thr fall=1
  let d_r = (rot_r - lop_on_r)*1e12
  let d_f = (rot_f - lop_on_f)*1e12
  let m_r = (lop_off_r - rot_r)*1e12
  let m_f = (lop_off_f - rot_f)*1e12
  let c_r = (rot_r - clk_r)*1e12
  let c_f = (rot_f - clk_f)*1e12
  let lop_r = (lop_on_r - clk_r)*1e12
  let delays_rise[k] = d_r
  let delays_fall[k] = d_f
  let margins_rise[k] = m_r
  let margins_fall[k] = m_f
  if d_r < 0
    let in_high = 0
  end
  if m_r < 0
    let in_high = 0
  end
  if d_f < 0
    let in_high = 0
  end
  if m_f < 0
    let in_high = 0
  end
  echo "edge cap=$cap rise_after_lop_ps=$&d_r rise_before_lop_fall_ps=$&m_r rise_after_clk8_ps=$&c_r fall_after_lop_ps=$&d_f fall_before_lop_fall_ps=$&m_f fall_after_clk8_ps=$&c_f lop_after_clk8_ps=$&lop_r"
  let k = k + 1
end
let rise_delay_ps = mean(delays_rise)
let fall_delay_ps = mean(delays_fall)
let rise_skew_ps = vecmax(delays_rise) - vecmin(delays_rise)
let fall_skew_ps = vecmax(delays_fall) - vecmin(delays_fall)
let min_margin_rise_ps = vecmin(margins_rise)
let min_margin_fall_ps = vecmin(margins_fall)
let min_delay_ps = vecmin(delays_rise)
if vecmin(delays_fall) < min_delay_ps
  let min_delay_ps = vecmin(delays_fall)
end
let min_margin_ps = min_margin_rise_ps
if min_margin_fall_ps < min_margin_ps
  let min_margin_ps = min_margin_fall_ps
end
let skew_ps = rise_skew_ps
if fall_skew_ps > skew_ps
  let skew_ps = fall_skew_ps
end
let all_in_lo_high = in_high
print rise_delay_ps fall_delay_ps rise_skew_ps fall_skew_ps skew_ps
print min_delay_ps min_margin_ps all_in_lo_high
.endc

.end
