betsinc DR11 retimed rotation edges against LOP
* -----------------------------------------------------------------------------
* dr11.sp              ROT gate edges against LOP, sequencer delay swept
* -----------------------------------------------------------------------------
* The sequencer's outputs are sources that switch rot_delay after each CLK8
* edge, so one session sweeps the arrival over the range that the routed
* logic can give at any corner. lodrv makes LOP and LON from the same LO,
* and swdrv retimes the 16 ROT phases into both banks. Each run is written
* to dr11_N.raw for the edge measurement (python -m betsinc.edges).

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/lodrv.spice
.include ../cells/swdrv.spice
.include ../cells/bank.spice

.param vdd       = 1.8
.param flo       = 433.92e6
.param t_lo      = {1/flo}
.param t_slot    = {8*t_lo}
.param t_edge    = 50p
.param t_phase   = 100p
.param rot_delay = 0.1n

* supplies
vddd     vddd     0        {vdd}

* LO and CLK8 through 50 ohm, CLK8 rising with an LO rising edge
vlo      lo_src   0        pulse(0 {vdd} 0 {t_edge} {t_edge} {t_lo/2-t_edge} {t_lo})
rlo      lo_src   lo       50
vclk     clk_src  0        pulse(0 {vdd} 0 {t_edge} {t_edge} {t_slot/2-t_edge} {t_slot})
rclk     clk_src  clk8     50

* ============================================================================
* sequencer outputs, rot_delay after their CLK8 edge
* ============================================================================
* Bank A's capacitor k is on from CLK8 edge 2 + k, bank B's from edge
* 10 + k, over a period of 16 slots; RD and PRE of the other bank as the
* sequencer decodes them, FAST low.
vrota0   rota0    0        pulse(0 {vdd} {2*t_slot+rot_delay}  {t_phase} {t_phase} {t_slot-t_phase} {16*t_slot})
vrota1   rota1    0        pulse(0 {vdd} {3*t_slot+rot_delay}  {t_phase} {t_phase} {t_slot-t_phase} {16*t_slot})
vrota2   rota2    0        pulse(0 {vdd} {4*t_slot+rot_delay}  {t_phase} {t_phase} {t_slot-t_phase} {16*t_slot})
vrota3   rota3    0        pulse(0 {vdd} {5*t_slot+rot_delay}  {t_phase} {t_phase} {t_slot-t_phase} {16*t_slot})
vrota4   rota4    0        pulse(0 {vdd} {6*t_slot+rot_delay}  {t_phase} {t_phase} {t_slot-t_phase} {16*t_slot})
vrota5   rota5    0        pulse(0 {vdd} {7*t_slot+rot_delay}  {t_phase} {t_phase} {t_slot-t_phase} {16*t_slot})
vrota6   rota6    0        pulse(0 {vdd} {8*t_slot+rot_delay}  {t_phase} {t_phase} {t_slot-t_phase} {16*t_slot})
vrota7   rota7    0        pulse(0 {vdd} {9*t_slot+rot_delay}  {t_phase} {t_phase} {t_slot-t_phase} {16*t_slot})
vrotb0   rotb0    0        pulse(0 {vdd} {10*t_slot+rot_delay} {t_phase} {t_phase} {t_slot-t_phase} {16*t_slot})
vrotb1   rotb1    0        pulse(0 {vdd} {11*t_slot+rot_delay} {t_phase} {t_phase} {t_slot-t_phase} {16*t_slot})
vrotb2   rotb2    0        pulse(0 {vdd} {12*t_slot+rot_delay} {t_phase} {t_phase} {t_slot-t_phase} {16*t_slot})
vrotb3   rotb3    0        pulse(0 {vdd} {13*t_slot+rot_delay} {t_phase} {t_phase} {t_slot-t_phase} {16*t_slot})
vrotb4   rotb4    0        pulse(0 {vdd} {14*t_slot+rot_delay} {t_phase} {t_phase} {t_slot-t_phase} {16*t_slot})
vrotb5   rotb5    0        pulse(0 {vdd} {15*t_slot+rot_delay} {t_phase} {t_phase} {t_slot-t_phase} {16*t_slot})
vrotb6   rotb6    0        pulse(0 {vdd} {16*t_slot+rot_delay} {t_phase} {t_phase} {t_slot-t_phase} {16*t_slot})
vrotb7   rotb7    0        pulse(0 {vdd} {17*t_slot+rot_delay} {t_phase} {t_phase} {t_slot-t_phase} {16*t_slot})
vrdb     rdb      0        pulse(0 {vdd} {3*t_slot+rot_delay}  {t_phase} {t_phase} {3*t_slot-t_phase} {16*t_slot})
vpreb    preb     0        pulse(0 {vdd} {7*t_slot+rot_delay}  {t_phase} {t_phase} {2*t_slot-t_phase} {16*t_slot})
vrda     rda      0        pulse(0 {vdd} {11*t_slot+rot_delay} {t_phase} {t_phase} {3*t_slot-t_phase} {16*t_slot})
vprea    prea     0        pulse(0 {vdd} {15*t_slot+rot_delay} {t_phase} {t_phase} {2*t_slot-t_phase} {16*t_slot})
vfast    fast     0        0

* ============================================================================
* LO driver, switch drivers and banks as in the macro
* ============================================================================
* transconductor stand-in on IOUT, and the two replica levels with their
* decoupling and budgets (VCM 1 kohm, VPRE 300 ohm)
vta      ta       0        0.7
rta      ta       iout     2k
vvcm     vcm_src  0        0.7
rvcm     vcm_src  vcm      1k
xdvcm    vcm      0        sky130_fd_pr__cap_mim_m3_1 w=50 l=50
vvpre    vpre_src 0        0.7
rvpre    vpre_src vpre     300
xdvpre   vpre     0        sky130_fd_pr__cap_mim_m3_1 w=70 l=70

xlo      lo iout ch vcm lop lon vddd 0 lodrv
xch0     ch 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch1     ch 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch2     ch 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch3     ch 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch4     ch 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch5     ch 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

xsw rota0 rota1 rota2 rota3 rota4 rota5 rota6 rota7 rotb0 rotb1 rotb2 rotb3 rotb4 rotb5 rotb6 rotb7
+ rda rdb prea preb fast clk8 lop lon rota0_g rota1_g rota2_g rota3_g rota4_g rota5_g rota6_g rota7_g
+ rotb0_g rotb1_g rotb2_g rotb3_g rotb4_g rotb5_g rotb6_g rotb7_g rda_g rdb_g prea_g preb_g fast_g vddd 0
+ swdrv

* every trim code at 4
xbanka ch cb vpre rota0_g rota1_g rota2_g rota3_g rota4_g rota5_g rota6_g rota7_g rda_g prea_g
+ 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 bank
xbankb ch cb vpre rotb0_g rotb1_g rotb2_g rotb3_g rotb4_g rotb5_g rotb6_g rotb7_g rdb_g preb_g
+ 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 bank

xcb0     cb 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb1     cb 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb2     cb 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb3     cb 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* The precharge holds every capacitor near CH's level.
rchb     ch       vpre     1meg
.ic v(ch)=0.7 v(cb)=0.7

* estimated wire loads of the macro
cw_lo    lo       0        20f
cw_ch    ch       0        80f
cw_lop   lop      0        5f
cw_lon   lon      0        5f
cw_iout  iout     0        10f
cw_cb    cb       0        60f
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
cw_rda_g rda_g    0        40f
cw_rdb_g rdb_g    0        40f
cw_prea_g prea_g  0        40f
cw_preb_g preb_g  0        40f
cw_fast_g fast_g  0        10f

.option klu
.save v(clk8) v(lop) v(ch)
+ v(rota0_g) v(rota1_g) v(rota2_g) v(rota3_g) v(rota4_g) v(rota5_g) v(rota6_g) v(rota7_g)
+ v(rotb0_g) v(rotb1_g) v(rotb2_g) v(rotb3_g) v(rotb4_g) v(rotb5_g) v(rotb6_g) v(rotb7_g)

.control
set num_threads = 1
set filetype = binary

* switch threshold: CH plus the ROT switch's threshold at the operating point
op
let threshold = v(ch) + @m.xbanka.xmrot0.msky130_fd_pr__nfet_01v8_lvt[vth]
echo "switch_threshold = $&threshold"

* arrival of the sequencer's outputs after CLK8, one run each
set delays = ( 0.1n 0.3n 0.5n 0.7n 0.9n 1.1n 1.3n 1.5n 1.7n 1.9n 2.0n )
foreach delay $delays
  alterparam rot_delay = $delay
  reset
  tran 10p 350n 0 10p
  echo "run rot_delay = $delay"
  write dr11_{$delay}.raw v(clk8) v(lop) v(rota0_g) v(rota1_g) v(rota2_g) v(rota3_g) v(rota4_g) v(rota5_g) v(rota6_g) v(rota7_g) v(rotb0_g) v(rotb1_g) v(rotb2_g) v(rotb3_g) v(rotb4_g) v(rotb5_g) v(rotb6_g) v(rotb7_g)
end
.endc

.end
