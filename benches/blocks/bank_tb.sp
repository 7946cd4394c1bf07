bank_tb -- rotating bank switch settling and capacitance
* -----------------------------------------------------------------------------
* bank_tb.sp           ROT, RD and PRE settling, switch resistance, Cr
* -----------------------------------------------------------------------------
* One bank with every trim code at 4, driven by ideal gate pulses of 150 ps
* edges. Each switch closes on a step across the signal window (0.55 to
* 0.85 V) and must settle to 0.1 % of its step within its slot (PRE to
* VPRE itself, which sits behind its replica budget of 300 ohm): ROT 18.4 ns
* (one CLK8 slot), RD 55 ns (three slots), PRE 37 ns (two slots).
* Static copies give the switch resistances at the window's ends and the
* effective rotating capacitance.

* corner: tt 1.8 27, ss 1.62 -40, ff 1.98 85
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.8
.temp 27

.include ../../cells/bank.spice

.param edge = 150p
.param rvpre = 300
.param t_rot = 1n
.param w_rot = 18.44n
.param t_rd = 21n
.param w_rd = 55.3n
.param t_pre = 81n
.param w_pre = 36.9n
.options noinit

vdd      vdd      0        {vdd}

* ============================================================================
* clocked bank
* ============================================================================
* CH with the 6 pF history capacitor, CB with the 4 pF buffer capacitor,
* VPRE from its replica's budget of 300 ohm with its 10 pF decoupling.
xch0 ch 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch1 ch 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch2 ch 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch3 ch 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch4 ch 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch5 ch 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
cw_ch    ch       0        80f
xcb0 cb 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb1 cb 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb2 cb 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb3 cb 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
cw_cb    cb       0        60f
vpre     vpre_src 0        0.7
rpre     vpre_src vpre     {rvpre}
xdvpre   vpre     0        sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* ROT0 closes with CH at the window's top and c0 at its bottom, RD then shares
* the eight capacitors (c1 to c7 at the top) with CB at the bottom, and PRE
* returns them to VPRE.
vrot0    rot0     0        pulse(0 {vdd} {t_rot} {edge} {edge} {w_rot-edge} 1)
vrd      rd       0        pulse(0 {vdd} {t_rd} {edge} {edge} {w_rd-edge} 1)
vpreg    pre      0        pulse(0 {vdd} {t_pre} {edge} {edge} {w_pre-edge} 1)
xbank    ch cb vpre rot0 0 0 0 0 0 0 0 rd pre
+        0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 bank
.ic v(ch)=0.85 v(cb)=0.55 v(xbank.c0)=0.55 v(xbank.c1)=0.85 v(xbank.c2)=0.85
+   v(xbank.c3)=0.85 v(xbank.c4)=0.85 v(xbank.c5)=0.85 v(xbank.c6)=0.85 v(xbank.c7)=0.85
+   v(xbank.t0b2)=0.55 v(xbank.t1b2)=0.85 v(xbank.t2b2)=0.85 v(xbank.t3b2)=0.85
+   v(xbank.t4b2)=0.85 v(xbank.t5b2)=0.85 v(xbank.t6b2)=0.85 v(xbank.t7b2)=0.85

* ============================================================================
* static copies
* ============================================================================
* Copy s: ROT0 and RD closed, 10 uA from CB through RD and ROT0 into CH,
* which a source holds at the window's ends.
vtop     top      0        0.85
isw      0        scb      dc 10u
xs       top scb scpre vdd 0 0 0 0 0 0 0 vdd 0
+        0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 bank
vscpre   scpre    0        0.7
* Copy c: ROT0 closed, CH driven by an AC source, CB and VPRE held.
vcac     cac      0        dc 0.7 ac 1
xc       cac ccb ccb vdd 0 0 0 0 0 0 0 0 0
+        0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 bank
vccb     ccb      0        0.7

.save v(ch) v(cb) v(xbank.c0) v(xbank.c1) v(vpre) v(top) v(scb) v(xs.c0) i(vcac)

.control
set num_threads = 1

* switch resistances at the window's ends
dc vtop 0.55 0.85 0.15
let ron_rot = (v(xs.c0) - v(top)) / 10u
let ron_rd = (v(scb) - v(xs.c0)) / 10u
meas dc ron_rot_low_ohm find ron_rot at=0.55
meas dc ron_rot_top_ohm find ron_rot at=0.85
meas dc ron_rd_top_ohm find ron_rd at=0.85
print ron_rot_low_ohm ron_rot_top_ohm ron_rd_top_ohm

* effective rotating capacitance through the closed ROT switch at 10 MHz
ac lin 1 10meg 10meg
let cr_ff = imag(-i(vcac)) / (2 * pi * 10meg) * 1e15
print cr_ff

* settling of each switch within its slot
tran 5p 120n 0 5p uic
meas tran ch_start find v(ch) at=0.9n
meas tran ch_final find v(ch) at=19.3n
meas tran cb_start find v(cb) at=20.9n
meas tran cb_final find v(cb) at=76.2n
meas tran c1_start find v(xbank.c1) at=80.9n
meas tran c1_final find v(xbank.c1) at=117.8n
let band_rot = abs(ch_final - ch_start) * 1e-3
let band_rd = abs(cb_final - cb_start) * 1e-3
let band_pre = abs(0.7 - c1_start) * 1e-3
let err_rot = abs(v(ch) - ch_final) - band_rot
let err_rd = abs(v(cb) - cb_final) - band_rd
let err_pre = abs(v(xbank.c1) - 0.7) - band_pre
* A switch that leaves its node outside the band at the slot's end prints
* 1000 ns, since a failed measurement would keep an old value.
meas tran end_rot find err_rot at=19.3n
meas tran end_rd find err_rd at=76.2n
meas tran end_pre find err_pre at=117.8n
let settle_rot_ns = 1000
let settle_rd_ns = 1000
let settle_pre_ns = 1000
if end_rot < 0
  meas tran last_rot when err_rot=0 fall=last from=1n to=19.3n
  let settle_rot_ns = (last_rot - 1n) * 1e9
end
if end_rd < 0
  meas tran last_rd when err_rd=0 fall=last from=21n to=76.2n
  let settle_rd_ns = (last_rd - 21n) * 1e9
end
if end_pre < 0
  meas tran last_pre when err_pre=0 fall=last from=81n to=117.8n
  let settle_pre_ns = (last_pre - 81n) * 1e9
end
* PRE settles to VPRE itself, whose source is the replica's level
let pre_residue_pct = abs(c1_final - 0.7) / abs(0.7 - c1_start) * 100
print ch_start ch_final cb_start cb_final c1_start c1_final
print settle_rot_ns
print settle_rd_ns
print settle_pre_ns
print pre_residue_pct
.endc

.end
