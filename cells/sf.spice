* -----------------------------------------------------------------------------
* sf.spice             Native source follower with own bias
* -----------------------------------------------------------------------------

.subckt sf IN OUT VDDA VSS

* bias reference
xrbias   VDDA     bias     VSS      sky130_fd_pr__res_high_po   w=0.35 l=40                                                    $ 41 kohm, 20 uA at tt
xmref    bias     bias     VSS      VSS      sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58   nf=1 $ long for matching and low gds

* follower
* The native device sits at a Vgs near zero, so OUT lies at or above IN and
* the sink keeps its headroom at the bottom of the window.
xmfollow VDDA     IN       OUT      VSS      sky130_fd_pr__nfet_03v3_nvt w=40   l=0.5  ad=11.6   as=11.6   pd=80.58  ps=80.58  nf=1 $ moderate inversion, gm near 2 mS
xmsink   OUT      bias     VSS      VSS      sky130_fd_pr__nfet_01v8     w=10   l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58  nf=1 $ 5 x reference, about 110 uA

.ends sf
