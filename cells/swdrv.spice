* -----------------------------------------------------------------------------
* swdrv.spice          Gate buffers and LO retiming of the bank switch phases
* -----------------------------------------------------------------------------

* ============================================================================
* LO latch, clocked inverter
* ============================================================================
* Transparent while CKN is high and CKP low, with X the inverted data. It is
* driven again every LO cycle, so X holds on its own gates for half of one.
* Clocked on the LO rate by LOP and LON, so its devices stay minimum: with
* the strobe NAND's LON input they are the LO-rate load that the retiming
* adds.
.subckt swdrv_latch D CKN CKP X VDDD VSS
xmpd   pd   D    VDDD VDDD sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  nf=1 $ minimum, data on the rail
xmpc   X    CKP  pd   VDDD sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  nf=1 $ clock next to X
xmnc   X    CKN  nd   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1
xmnd   nd   D    VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1
.ends swdrv_latch

* ============================================================================
* strobe, open for the first LO low after CLK8 falls
* ============================================================================
* CLK8 changes on an LO rise at the pins, while LOP is still low, so the
* first latch takes it in the LO high that follows and the next two delay
* it by one LO cycle. The enable is CLK8 low now and high one cycle ago,
* and it settles in LO high, so the strobe (LO low with the enable) opens
* once a slot and cannot glitch. STBN is the NAND itself, so the pull-ups
* of the stages open one inverter before the pull-downs and a falling gate
* always leads a rising one.
.subckt swdrv_strobe CLK8 LOP LON STB STBN VDDD VSS
xnow   CLK8  LOP  LON  low      VDDD VSS swdrv_latch
xhalf  low   LON  LOP  high     VDDD VSS swdrv_latch
xlast  high  LOP  LON  low_last VDDD VSS swdrv_latch
xmpn   high_now low VDDD VDDD sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  nf=1
xmnn   high_now low VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1

* enable, high_now NOR low_last
xmpe1  pe    high_now VDDD VDDD sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  nf=1 $ settles within LO high
xmpe2  enable low_last pe  VDDD sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  nf=1
xmne1  enable high_now VSS VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1
xmne2  enable low_last VSS VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1

* strobe, LON NAND enable, and its inverse
xmp1   STBN  LON    VDDD VDDD sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  nf=1 $ closing is not timed, LO-rate load kept low
xmp2   STBN  enable VDDD VDDD sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  nf=1
xmn1   STBN  LON    s1   VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  nf=1 $ 16 pull-up gates, about 4 fF on LON
xmn2   s1    enable VSS  VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  nf=1 $ enable is static in LO low
xmps   STB   STBN   VDDD VDDD sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  nf=1 $ 16 pull-down gates and the wire
xmns   STB   STBN   VSS  VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  nf=1
.ends swdrv_strobe

* ============================================================================
* rotation stage, retimed, one NMOS gate of 10 um and 20 fF of wire
* ============================================================================
* A clocked inverter takes the phase only while the strobe is open, and the
* driver's gates hold it for the rest of the slot (17 ns, refreshed every
* slot while the LO runs). The switch threshold sits high on the gate
* swing, so a falling gate crosses it early and a rising one late, and the
* pull-down is the stronger side.
.subckt swdrv_rot IN STB STBN OUT VDDD VSS
xmpd   pd   IN   VDDD VDDD sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  nf=1 $ data on the rails, about 5 fF on the logic
xmpc   mid  STBN pd   VDDD sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  nf=1 $ 100 ps into the driver
xmnc   mid  STB  nd   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  nf=1
xmnd   nd   IN   VSS  VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  nf=1
xmn2   OUT  mid  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  nf=1 $ 60 ps fall into 30 fF
xmp2   OUT  mid  VDDD VDDD sky130_fd_pr__pfet_01v8  w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  nf=1 $ 130 ps rise into 30 fF
.ends swdrv_rot

* ============================================================================
* readout and precharge buffer, eight gates of 2 um and 40 fF of wire
* ============================================================================
.subckt swdrv_bank IN OUT VDDD VSS
xmn1   mid  IN   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1 $ minimum load on the logic
xmp1   mid  IN   VDDD VDDD sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  nf=1 $ equal rise and fall delay
xmn2   OUT  mid  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  nf=1 $ 115 ps fall into 60 fF
xmp2   OUT  mid  VDDD VDDD sky130_fd_pr__pfet_01v8  w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58 nf=1 $ 130 ps rise into 60 fF
.ends swdrv_bank

* ============================================================================
* FAST buffer, one small gate
* ============================================================================
.subckt swdrv_fast IN OUT VDDD VSS
xmn1   mid  IN   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1 $ minimum
xmp1   mid  IN   VDDD VDDD sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  nf=1
xmn2   OUT  mid  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1 $ minimum, 11 fF load
xmp2   OUT  mid  VDDD VDDD sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  nf=1
.ends swdrv_fast

* ============================================================================
* swdrv
* ============================================================================
.subckt swdrv
+ ROTA0 ROTA1 ROTA2 ROTA3 ROTA4 ROTA5 ROTA6 ROTA7
+ ROTB0 ROTB1 ROTB2 ROTB3 ROTB4 ROTB5 ROTB6 ROTB7
+ RDA RDB PREA PREB FAST CLK8 LOP LON
+ GROTA0 GROTA1 GROTA2 GROTA3 GROTA4 GROTA5 GROTA6 GROTA7
+ GROTB0 GROTB1 GROTB2 GROTB3 GROTB4 GROTB5 GROTB6 GROTB7
+ GRDA GRDB GPREA GPREB GFAST
+ VDDD VSS

* rotation strobe from the sampling switch's own LO
* The strobe is placed at lodrv's output stage, so LOP and LON carry only
* short taps at the LO rate and the strobe's two lines run to the stages.
xstrobe  CLK8 LOP LON stb stbn VDDD VSS swdrv_strobe
cw_stb   stb  VSS 30f
cw_stbn  stbn VSS 30f

* rotation, identical stages on one strobe
xrota0   ROTA0  stb stbn GROTA0   VDDD VSS swdrv_rot
xrota1   ROTA1  stb stbn GROTA1   VDDD VSS swdrv_rot
xrota2   ROTA2  stb stbn GROTA2   VDDD VSS swdrv_rot
xrota3   ROTA3  stb stbn GROTA3   VDDD VSS swdrv_rot
xrota4   ROTA4  stb stbn GROTA4   VDDD VSS swdrv_rot
xrota5   ROTA5  stb stbn GROTA5   VDDD VSS swdrv_rot
xrota6   ROTA6  stb stbn GROTA6   VDDD VSS swdrv_rot
xrota7   ROTA7  stb stbn GROTA7   VDDD VSS swdrv_rot
xrotb0   ROTB0  stb stbn GROTB0   VDDD VSS swdrv_rot
xrotb1   ROTB1  stb stbn GROTB1   VDDD VSS swdrv_rot
xrotb2   ROTB2  stb stbn GROTB2   VDDD VSS swdrv_rot
xrotb3   ROTB3  stb stbn GROTB3   VDDD VSS swdrv_rot
xrotb4   ROTB4  stb stbn GROTB4   VDDD VSS swdrv_rot
xrotb5   ROTB5  stb stbn GROTB5   VDDD VSS swdrv_rot
xrotb6   ROTB6  stb stbn GROTB6   VDDD VSS swdrv_rot
xrotb7   ROTB7  stb stbn GROTB7   VDDD VSS swdrv_rot

* readout and precharge, not retimed
xrda     RDA    GRDA     VDDD VSS swdrv_bank
xrdb     RDB    GRDB     VDDD VSS swdrv_bank
xprea    PREA   GPREA    VDDD VSS swdrv_bank
xpreb    PREB   GPREB    VDDD VSS swdrv_bank

* bias shortcut
xfast    FAST   GFAST    VDDD VSS swdrv_fast

.ends swdrv
