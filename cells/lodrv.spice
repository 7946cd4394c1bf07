* -----------------------------------------------------------------------------
* lodrv.spice          LO driver with sampling and dump switches
* -----------------------------------------------------------------------------

.subckt lodrv LO IOUT CH VCM LOP LON VDDD VSS

* input inverter
xmnin    lobar   LO      VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78   ps=1.78   nf=1 $ about 3 fF on the pin
xmpin    lobar   LO      VDDD    VDDD    sky130_fd_pr__pfet_01v8     w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98   ps=2.98   nf=1

* sampling chain, three inverters to LOP
xmns1    sample1 lobar   VSS     VSS     sky130_fd_pr__nfet_01v8     w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98   ps=2.98   nf=1 $ taper 2
xmps1    sample1 lobar   VDDD    VDDD    sky130_fd_pr__pfet_01v8     w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38   ps=5.38   nf=1
xmns2    sample2 sample1 VSS     VSS     sky130_fd_pr__nfet_01v8     w=4.5  l=0.15 ad=1.305  as=1.305  pd=9.58   ps=9.58   nf=1 $ taper 3
xmps2    sample2 sample1 VDDD    VDDD    sky130_fd_pr__pfet_01v8     w=9    l=0.15 ad=2.61   as=2.61   pd=18.58  ps=18.58  nf=1 $ balanced, LOP crosses near VDD/2
xmns3    LOP     sample2 VSS     VSS     sky130_fd_pr__nfet_01v8     w=8    l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58  nf=1 $ 30 ps fall into the switch gate
xmps3    LOP     sample2 VDDD    VDDD    sky130_fd_pr__pfet_01v8     w=18   l=0.15 ad=5.22   as=5.22   pd=36.58  ps=36.58  nf=1 $ balanced with the pull-down

* dump chain, pass gate in place of one inverter to LON
xmnd1    lobar   VDDD    dump1   VSS     sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58   nf=1 $ delay of the first sampling inverter
xmpd1    lobar   VSS     dump1   VDDD    sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58   nf=1
xmnd2    dump2   dump1   VSS     VSS     sky130_fd_pr__nfet_01v8     w=4.5  l=0.15 ad=1.305  as=1.305  pd=9.58   ps=9.58   nf=1 $ as sample2
xmpd2    dump2   dump1   VDDD    VDDD    sky130_fd_pr__pfet_01v8     w=9    l=0.15 ad=2.61   as=2.61   pd=18.58  ps=18.58  nf=1
xmnd3    LON     dump2   VSS     VSS     sky130_fd_pr__nfet_01v8     w=8    l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58  nf=1 $ as LOP driver
xmpd3    LON     dump2   VDDD    VDDD    sky130_fd_pr__pfet_01v8     w=18   l=0.15 ad=5.22   as=5.22   pd=36.58  ps=36.58  nf=1

* crossing alignment
* The weak cross-coupled pair pulls the two predriver outputs into antiphase,
* so the skew between the chains does not move the crossing of LOP and LON.
xmnx1    dump2   sample2 VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1 $ a fifth of the predriver
xmpx1    dump2   sample2 VDDD    VDDD    sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94   nf=1
xmnx2    sample2 dump2   VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1
xmpx2    sample2 dump2   VDDD    VDDD    sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94   nf=1

* switches
xmsample IOUT    LOP     CH      VSS     sky130_fd_pr__nfet_01v8_lvt w=48   l=0.15 ad=13.92  as=13.92  pd=96.58  ps=96.58  nf=1 $ 50 ohm at tt, source 0.85 V
xmdump   IOUT    LON     VCM     VSS     sky130_fd_pr__nfet_01v8_lvt w=48   l=0.15 ad=13.92  as=13.92  pd=96.58  ps=96.58  nf=1 $ 50 ohm at tt, source 0.85 V

.ends lodrv
