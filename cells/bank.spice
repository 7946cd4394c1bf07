* -----------------------------------------------------------------------------
* bank.spice           eight rotating capacitors with trim and switches
* -----------------------------------------------------------------------------

.subckt bank CH CB VPRE ROT0 ROT1 ROT2 ROT3 ROT4 ROT5 ROT6 ROT7 RD PRE T0 T1 T2 T3 T4 T5 T6 T7 T8 T9
+ T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 VSS

* capacitor 0
xcr0u0 c0 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit, bottom plate on VSS
xcr0u1 c0 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcr0u2 c0 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcr0u3 c0 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xct0b0 t0b0 VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09   $ 10 fF trim unit
xmt0b0 c0 T0 t0b0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ static, 1 kohm settles 40 fF in 40 ps
xct0b1 t0b1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.02 l=3.02   $ 20 fF trim unit
xmt0b1 c0 T1 t0b1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xct0b2 t0b2 VSS sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32   $ 40 fF trim unit
xmt0b2 c0 T2 t0b2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmrot0 CH ROT0 c0 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1   $ 200 ohm at tt, low-Vt for headroom
xmrd0 c0 RD CB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1   $ 1.2 kohm, 55 ns is over 40 tau
xmpre0 c0 PRE VPRE VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1   $ 1.2 kohm, 37 ns is over 25 tau

* capacitor 1
xcr1u0 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit, bottom plate on VSS
xcr1u1 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcr1u2 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcr1u3 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xct1b0 t1b0 VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09   $ 10 fF trim unit
xmt1b0 c1 T3 t1b0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ static, 1 kohm settles 40 fF in 40 ps
xct1b1 t1b1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.02 l=3.02   $ 20 fF trim unit
xmt1b1 c1 T4 t1b1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xct1b2 t1b2 VSS sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32   $ 40 fF trim unit
xmt1b2 c1 T5 t1b2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmrot1 CH ROT1 c1 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xmrd1 c1 RD CB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmpre1 c1 PRE VPRE VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* capacitor 2
xcr2u0 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit, bottom plate on VSS
xcr2u1 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcr2u2 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcr2u3 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xct2b0 t2b0 VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09   $ 10 fF trim unit
xmt2b0 c2 T6 t2b0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ static, 1 kohm settles 40 fF in 40 ps
xct2b1 t2b1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.02 l=3.02   $ 20 fF trim unit
xmt2b1 c2 T7 t2b1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xct2b2 t2b2 VSS sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32   $ 40 fF trim unit
xmt2b2 c2 T8 t2b2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmrot2 CH ROT2 c2 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xmrd2 c2 RD CB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmpre2 c2 PRE VPRE VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* capacitor 3
xcr3u0 c3 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit, bottom plate on VSS
xcr3u1 c3 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcr3u2 c3 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcr3u3 c3 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xct3b0 t3b0 VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09   $ 10 fF trim unit
xmt3b0 c3 T9 t3b0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ static, 1 kohm settles 40 fF in 40 ps
xct3b1 t3b1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.02 l=3.02   $ 20 fF trim unit
xmt3b1 c3 T10 t3b1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xct3b2 t3b2 VSS sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32   $ 40 fF trim unit
xmt3b2 c3 T11 t3b2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmrot3 CH ROT3 c3 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xmrd3 c3 RD CB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmpre3 c3 PRE VPRE VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* capacitor 4
xcr4u0 c4 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit, bottom plate on VSS
xcr4u1 c4 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcr4u2 c4 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcr4u3 c4 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xct4b0 t4b0 VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09   $ 10 fF trim unit
xmt4b0 c4 T12 t4b0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ static, 1 kohm settles 40 fF in 40 ps
xct4b1 t4b1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.02 l=3.02   $ 20 fF trim unit
xmt4b1 c4 T13 t4b1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xct4b2 t4b2 VSS sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32   $ 40 fF trim unit
xmt4b2 c4 T14 t4b2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmrot4 CH ROT4 c4 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xmrd4 c4 RD CB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmpre4 c4 PRE VPRE VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* capacitor 5
xcr5u0 c5 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit, bottom plate on VSS
xcr5u1 c5 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcr5u2 c5 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcr5u3 c5 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xct5b0 t5b0 VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09   $ 10 fF trim unit
xmt5b0 c5 T15 t5b0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ static, 1 kohm settles 40 fF in 40 ps
xct5b1 t5b1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.02 l=3.02   $ 20 fF trim unit
xmt5b1 c5 T16 t5b1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xct5b2 t5b2 VSS sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32   $ 40 fF trim unit
xmt5b2 c5 T17 t5b2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmrot5 CH ROT5 c5 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xmrd5 c5 RD CB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmpre5 c5 PRE VPRE VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* capacitor 6
xcr6u0 c6 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit, bottom plate on VSS
xcr6u1 c6 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcr6u2 c6 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcr6u3 c6 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xct6b0 t6b0 VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09   $ 10 fF trim unit
xmt6b0 c6 T18 t6b0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ static, 1 kohm settles 40 fF in 40 ps
xct6b1 t6b1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.02 l=3.02   $ 20 fF trim unit
xmt6b1 c6 T19 t6b1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xct6b2 t6b2 VSS sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32   $ 40 fF trim unit
xmt6b2 c6 T20 t6b2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmrot6 CH ROT6 c6 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xmrd6 c6 RD CB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmpre6 c6 PRE VPRE VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* capacitor 7
xcr7u0 c7 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit, bottom plate on VSS
xcr7u1 c7 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcr7u2 c7 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcr7u3 c7 VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xct7b0 t7b0 VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09   $ 10 fF trim unit
xmt7b0 c7 T21 t7b0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ static, 1 kohm settles 40 fF in 40 ps
xct7b1 t7b1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.02 l=3.02   $ 20 fF trim unit
xmt7b1 c7 T22 t7b1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xct7b2 t7b2 VSS sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32   $ 40 fF trim unit
xmt7b2 c7 T23 t7b2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmrot7 CH ROT7 c7 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xmrd7 c7 RD CB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmpre7 c7 PRE VPRE VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

.ends bank
