* -----------------------------------------------------------------------------
* swdrv.spice          Gate buffers for the bank switch phases
* -----------------------------------------------------------------------------

* ============================================================================
* rotation buffer, one NMOS gate of 10 um and 20 fF of wire
* ============================================================================
.subckt swdrv_rot IN OUT VDDD VSS
xmn1   mid  IN   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1 $ minimum load on the logic
xmp1   mid  IN   VDDD VDDD sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  nf=1 $ equal rise and fall delay
xmn2   OUT  mid  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  nf=1 $ 120 ps fall into 30 fF
xmp2   OUT  mid  VDDD VDDD sky130_fd_pr__pfet_01v8  w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  nf=1 $ 130 ps rise into 30 fF
.ends swdrv_rot

* ============================================================================
* readout and precharge buffer, eight gates of 2 um and 40 fF of wire
* ============================================================================
.subckt swdrv_bank IN OUT VDDD VSS
xmn1   mid  IN   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1 $ minimum load on the logic
xmp1   mid  IN   VDDD VDDD sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  nf=1 $ as the rotation buffer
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
+ RDA RDB PREA PREB FAST
+ GROTA0 GROTA1 GROTA2 GROTA3 GROTA4 GROTA5 GROTA6 GROTA7
+ GROTB0 GROTB1 GROTB2 GROTB3 GROTB4 GROTB5 GROTB6 GROTB7
+ GRDA GRDB GPREA GPREB GFAST
+ VDDD VSS

* rotation, identical cells
xrota0   ROTA0  GROTA0   VDDD VSS swdrv_rot
xrota1   ROTA1  GROTA1   VDDD VSS swdrv_rot
xrota2   ROTA2  GROTA2   VDDD VSS swdrv_rot
xrota3   ROTA3  GROTA3   VDDD VSS swdrv_rot
xrota4   ROTA4  GROTA4   VDDD VSS swdrv_rot
xrota5   ROTA5  GROTA5   VDDD VSS swdrv_rot
xrota6   ROTA6  GROTA6   VDDD VSS swdrv_rot
xrota7   ROTA7  GROTA7   VDDD VSS swdrv_rot
xrotb0   ROTB0  GROTB0   VDDD VSS swdrv_rot
xrotb1   ROTB1  GROTB1   VDDD VSS swdrv_rot
xrotb2   ROTB2  GROTB2   VDDD VSS swdrv_rot
xrotb3   ROTB3  GROTB3   VDDD VSS swdrv_rot
xrotb4   ROTB4  GROTB4   VDDD VSS swdrv_rot
xrotb5   ROTB5  GROTB5   VDDD VSS swdrv_rot
xrotb6   ROTB6  GROTB6   VDDD VSS swdrv_rot
xrotb7   ROTB7  GROTB7   VDDD VSS swdrv_rot

* readout and precharge
xrda     RDA    GRDA     VDDD VSS swdrv_bank
xrdb     RDB    GRDB     VDDD VSS swdrv_bank
xprea    PREA   GPREA    VDDD VSS swdrv_bank
xpreb    PREB   GPREB    VDDD VSS swdrv_bank

* bias shortcut
xfast    FAST   GFAST    VDDD VSS swdrv_fast

.ends swdrv
