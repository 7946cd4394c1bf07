* -----------------------------------------------------------------------------
* ta.spice             inverter transconductor with self-bias and replicas
* -----------------------------------------------------------------------------

.subckt ta RFIN FB FAST IOUT VCM VPRE VDDA VSS

* main inverter, four equal slices
* L = 0.35 um trades output resistance against gate capacitance
xmn0 IOUT RFIN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1   $ 18 mS in all at tt
xmn1 IOUT RFIN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
xmn2 IOUT RFIN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
xmn3 IOUT RFIN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
xmp0 IOUT RFIN VDDA VDDA sky130_fd_pr__pfet_01v8 w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1   $ 2:1 over NMOS puts the trip near 0.7 V
xmp1 IOUT RFIN VDDA VDDA sky130_fd_pr__pfet_01v8 w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1
xmp2 IOUT RFIN VDDA VDDA sky130_fd_pr__pfet_01v8 w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1
xmp3 IOUT RFIN VDDA VDDA sky130_fd_pr__pfet_01v8 w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1

* gate bias from CH
* A PMOS chain in weak inversion whose gate tracks a replica at a few nA, so
* the resistance follows UT/I rather than the threshold. A fixed gate at VSS
* spread 200 times over the corners and let gate leakage latch CH at ss_cold.
xrref VDDA nref VSS sky130_fd_pr__res_high_po_0p35 l=120   $ 10 uA reference
xmref nref nref VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 nf=1
xmsink vbr nref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1   $ about 1/2000, a few nA
xmb VCM vbr vbr VCM sky130_fd_pr__pfet_01v8_lvt w=42 l=1 ad=12.2 as=12.2 pd=84.58 ps=84.58 nf=1   $ replica of the chain at VCM
xmr0 FB vbr nr1 FB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1   $ eight in series, 5 Gohm at tt, 1 Gohm at ff_hot
xmr1 nr1 vbr nr2 FB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xmr2 nr2 vbr nr3 FB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xmr3 nr3 vbr nr4 FB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xmr4 nr4 vbr nr5 FB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xmr5 nr5 vbr nr6 FB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xmr6 nr6 vbr nr7 FB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xmr7 nr7 vbr RFIN FB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xmf RFIN FAST FB VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1   $ minimum size, 0.1 mV of charge kick

* dump replica, VCM
xmvn VCM VCM VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1   $ 1/16 of main, 1.1 mS
xmvp VCM VCM VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

* precharge replica, VPRE
xmqn0 VPRE VPRE VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1   $ 1/4 of main, 230 ohm
xmqp0 VPRE VPRE VDDA VDDA sky130_fd_pr__pfet_01v8 w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1

.ends ta
