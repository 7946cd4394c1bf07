* -----------------------------------------------------------------------------
* betsinc.spice        top level of the sampling mixer macro
* -----------------------------------------------------------------------------

.subckt betsinc RFIN LO CLK8 RSTN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10
+ TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24
+ TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38
+ TRIM39 TRIM40 TRIM41 TRIM42 TRIM43 TRIM44 TRIM45 TRIM46 TRIM47 OUT VDDA VDDD VSS

* input coupling, 2 pF
* The bottom plate sits on the pad side, which the 50 ohm source holds.
xcc RFIN rfg sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* transconductor
xta rfg TAO FAST_G TAO IOUT VCM VPRE VDDA VSS ta

* LO driver and sampling switches
xlo LO IOUT CH VCM LOP LON VDDD VSS lodrv

* history capacitor, 6 pF
xch0 CH VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ six 1 pF units
xch1 CH VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch2 CH VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch3 CH VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch4 CH VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch5 CH VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* sequencer and switch drivers
xseq CLK8 RSTN rota0 rota1 rota2 rota3 rota4 rota5 rota6 rota7 rotb0 rotb1 rotb2 rotb3 rotb4 rotb5
+ rotb6 rotb7 rda rdb prea preb fast VDDD VSS sequencer
xsw rota0 rota1 rota2 rota3 rota4 rota5 rota6 rota7 rotb0 rotb1 rotb2 rotb3 rotb4 rotb5 rotb6 rotb7
+ rda rdb prea preb fast CLK8 LOP LON ROTA0_G ROTA1_G ROTA2_G ROTA3_G ROTA4_G ROTA5_G ROTA6_G ROTA7_G ROTB0_G
+ ROTB1_G ROTB2_G ROTB3_G ROTB4_G ROTB5_G ROTB6_G ROTB7_G RDA_G RDB_G PREA_G PREB_G FAST_G VDDD VSS
+ swdrv

* rotating banks
xbanka CH CB VPRE ROTA0_G ROTA1_G ROTA2_G ROTA3_G ROTA4_G ROTA5_G ROTA6_G ROTA7_G RDA_G PREA_G TRIM0
+ TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15
+ TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 VSS bank
xbankb CH CB VPRE ROTB0_G ROTB1_G ROTB2_G ROTB3_G ROTB4_G ROTB5_G ROTB6_G ROTB7_G RDB_G PREB_G
+ TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37
+ TRIM38 TRIM39 TRIM40 TRIM41 TRIM42 TRIM43 TRIM44 TRIM45 TRIM46 TRIM47 VSS bank

* buffer capacitor, 4 pF, and output follower
xcb0 CB VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ four 1 pF units
xcb1 CB VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb2 CB VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb3 CB VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xsf CB OUT VDDA VSS sf

* decoupling
xdvcm VCM VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50   $ 5 pF, LO-rate dump ripple
xdvpre VPRE VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70   $ 10 pF, eight caps precharge at once
xdvdda VDDA VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70   $ 10 pF
xdvddd VDDD VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70   $ 10 pF

* ---- estimated wire loads, dropped per cell once it is drawn ----

* ta
cw_rfg rfg VSS 15f
cw_tao TAO VSS 10f
cw_iout IOUT VSS 10f
cw_vcm VCM VSS 40f
cw_vpre VPRE VSS 120f

* lodrv
cw_lo LO VSS 20f
cw_ch CH VSS 80f
cw_lop LOP VSS 5f
cw_lon LON VSS 5f

* swdrv
cw_rota0_g ROTA0_G VSS 15f
cw_rota1_g ROTA1_G VSS 15f
cw_rota2_g ROTA2_G VSS 15f
cw_rota3_g ROTA3_G VSS 15f
cw_rota4_g ROTA4_G VSS 15f
cw_rota5_g ROTA5_G VSS 15f
cw_rota6_g ROTA6_G VSS 15f
cw_rota7_g ROTA7_G VSS 15f
cw_rotb0_g ROTB0_G VSS 15f
cw_rotb1_g ROTB1_G VSS 15f
cw_rotb2_g ROTB2_G VSS 15f
cw_rotb3_g ROTB3_G VSS 15f
cw_rotb4_g ROTB4_G VSS 15f
cw_rotb5_g ROTB5_G VSS 15f
cw_rotb6_g ROTB6_G VSS 15f
cw_rotb7_g ROTB7_G VSS 15f
cw_rda_g RDA_G VSS 40f
cw_rdb_g RDB_G VSS 40f
cw_prea_g PREA_G VSS 40f
cw_preb_g PREB_G VSS 40f
cw_fast_g FAST_G VSS 10f

* bank: drawn, its wiring (CB's included) comes from the extraction

* sf
cw_out OUT VSS 20f

.ends betsinc
