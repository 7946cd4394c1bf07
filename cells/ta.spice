* -----------------------------------------------------------------------------
* ta.spice             inverter transconductor with self-bias and replicas
* -----------------------------------------------------------------------------

.subckt ta RFIN FB FAST OUT IOUT VCM VPRE VDDA VSS

* cascode bias
* The cascodes keep CH's IF off the gate. Without them the gate-drain
* capacitance fed back about 1 mS at the IF, which cut the history pole's
* gain by 15 dB.
* The main inverter's gates (vbn, vbp) are set for gm at ss, 85 C and
* 1.62 V. Raising the input drains out of triode lifts the share of the RF
* current that the cascodes deliver (6.2 to 8.5 mS at 434.92 MHz there).
* The replicas keep gates of their own (vbnr, vbpr) at the older density,
* which holds their inputs at the edge of saturation. On the main gates the
* VCM replica rectified the dump ripple 3 times as strongly (-7.4 nA at CH
* at ss and -40 C against -2.4 nA), which Cs cannot block.
xrb0 VDDA vbpr VSS sky130_fd_pr__res_high_po_0p35 l=126.5   $ 180 kohm string, 10 uA, vbpr at 0.28 VDDA
xrb3 vbpr vbp VSS sky130_fd_pr__res_high_po_0p35 l=15.8
xrb2 vbp VSS VSS sky130_fd_pr__res_high_po_0p35 l=33.4     $ vbp at 0.19 VDDA, 0.09 V more across the input PMOS at tt; 0.13 VDDA gains 0.4 mS at ss, 85 C for 0.2 mW
xmbp nb VPRE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1   $ a tenth of a slice, 56 uA at tt
xmbpc vbn vbp nb VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmbn vbn vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35 ad=0.17 as=0.17 pd=1.78 ps=1.78 nf=1   $ 6.7 times a slice's density, input drains at 0.36 V at tt; at 0.42 um the cascodes fall into triode at ff_hot
xcbn vbn VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15   $ 0.5 pF, holds the cascode gates
xcbp vbp VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* replica cascode bias
xmbpr nbr VPRE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ half of xmbp, to save current
xmbpcr vbnr vbpr nbr VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmbnr vbnr vbnr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35 ad=0.15 as=0.15 pd=1.62 ps=1.62 nf=1   $ 3.85 times a slice's density, the landed bias
xcbnr vbnr VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcbpr vbpr VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* main inverter, two cascoded slices
* Low-threshold devices, because at ss_cold and 1.62 V the two standard
* thresholds add up to more than the supply and the inverter carried 34 uA.
xmn0 sn RFIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1   $ 6 mS a slice at tt, 4 mS at ss_cold
xmcn0 OUT vbn sn VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1   $ cascode
xmp0 sp RFIN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1   $ half the NMOS width puts the trip near 0.73 V
xmcp0 OUT vbp sp VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1   $ cascode
xmn1 sn RFIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
xmcn1 OUT vbn sn VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
xmp1 sp RFIN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
xmcp1 OUT vbp sp VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

* series capacitor to the switches
* Cs passes the RF current and keeps the IF-band and DC current off CH. At
* the IF the current divides between Cs and OUT, which the shunt below holds
* near 1.6 kohm at tt, so T = x^2/(1 + x^2) stays under 0.01 at 1 MHz.
xcs OUT IOUT sky130_fd_pr__cap_mim_m3_1 w=50 l=50   $ 5 pF, 73 ohm at 434 MHz against the few kohm on OUT

* IF shunt to the trip replica
xrsh OUT trip VSS sky130_fd_pr__res_high_po_0p35 l=1.05   $ 2 kohm, 2.8 kohm with the replica, takes 3 % of the RF current
xmtn vtn trip VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1   $ a quarter slice, about 0.8 kohm at the IF at tt
xmtcn trip vbnr vtn VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xmtp vtp trip VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xmtcp trip vbpr vtp VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1

* gate bias from ta's output
* A PMOS chain in weak inversion whose gate tracks a replica at a few nA, so
* the resistance follows UT/I rather than the threshold. A fixed gate at VSS
* spread 200 times over the corners. Because OUT is AC-coupled to the
* switches, an offset from gate leakage stays inside ta. The chain is still
* kept short, because that offset (5.5 mV at ss_cold) builds up over
* milliseconds after FAST falls and the start-up row sees it.
* FB is OUT at the top level. It is a pin of its own so that the loop bench
* can open the loop there, where OUT's few kohm face the chain's gigaohms.
xrref VDDA nref VSS sky130_fd_pr__res_high_po_0p35 l=120   $ 10 uA reference
xmref nref nref VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 nf=1
xmsink vbr nref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1   $ about 1/2000, a few nA
xmb VCM vbr vbr VCM sky130_fd_pr__pfet_01v8_lvt w=42 l=1 ad=12.2 as=12.2 pd=84.58 ps=84.58 nf=1   $ replica of the chain at VCM, the trip point
xcbr vbr VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF, keeps the dump ripple on VCM off the chain gates
xmr0 FB vbr nr1 FB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1   $ four in series, 2.6 Gohm at tt, 6.8 at ss_cold, 0.5 at ff_hot
xmr1 nr1 vbr nr2 FB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xmr2 nr2 vbr nr3 FB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xmr3 nr3 vbr RFIN FB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xmf RFIN FAST FB VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1   $ minimum size, 0.1 mV of charge kick

* dump replica, VCM, half a slice
* The dump switch puts the opposite of CH's IF current into VCM, and IOUT
* and Cs carry VCM's IF voltage back into CH, so VCM's IF impedance sets the
* front end's commutation share (0.74 at tt with an eighth of a slice, about
* 1.3 kohm). Half a slice, like VPRE, brings it to about 330 ohm.
xmvn vcn VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1   $ 3 mS at tt, 330 ohm
xmvcn VCM vbnr vcn VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
xmvp vcp VCM VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xmvcp VCM vbpr vcp VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1

* precharge replica, VPRE, half a slice
xmqn vqn VPRE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1   $ 3 mS, 330 ohm at tt
xmqcn VPRE vbnr vqn VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
xmqp vqp VPRE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xmqcp VPRE vbpr vqp VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1

.ends ta
