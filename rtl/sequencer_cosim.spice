* -----------------------------------------------------------------------------
* sequencer_cosim.spice  Sequencer in d_cosim with Icarus and bridges
* -----------------------------------------------------------------------------

* Output high level, set again per corner by the deck
.param vdd=1.8

.subckt sequencer CLK8 RSTN
+ ROTA0 ROTA1 ROTA2 ROTA3 ROTA4 ROTA5 ROTA6 ROTA7
+ ROTB0 ROTB1 ROTB2 ROTB3 ROTB4 ROTB5 ROTB6 ROTB7
+ RDA RDB PREA PREB FAST VDDD VSS

* Input bridges
* A bridge cannot read VDDD, so the threshold is fixed at 0.9 V, which lies
* between 45 % and 56 % of the supply from 1.62 V to 1.98 V. in_low equals
* in_high on purpose: a gap between them makes the bridge pass X while CLK8
* rises, and Icarus takes both 0 to X and X to 1 as rising edges.
abridge_in [%vd(CLK8 VSS) %vd(RSTN VSS)] [clk8_d rstn_d] seq_in
.model seq_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p

* Logic in Icarus
* Vector ports reach d_cosim inputs first, then outputs, each MSB first.
* libvvp runs once per ngspice process, so a deck can hold one instance and
* cannot run it again after reset or alterparam.
acosim [clk8_d rstn_d]
+ [rota7_d rota6_d rota5_d rota4_d rota3_d rota2_d rota1_d rota0_d
+  rotb7_d rotb6_d rotb5_d rotb4_d rotb3_d rotb2_d rotb1_d rotb0_d
+  rda_d rdb_d prea_d preb_d fast_d] seq_logic
.model seq_logic d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/sequencer/sequencer.vvp"]

* Output bridges
abridge_out
+ [rota0_d rota1_d rota2_d rota3_d rota4_d rota5_d rota6_d rota7_d
+  rotb0_d rotb1_d rotb2_d rotb3_d rotb4_d rotb5_d rotb6_d rotb7_d
+  rda_d rdb_d prea_d preb_d fast_d]
+ [%vd(ROTA0 VSS) %vd(ROTA1 VSS) %vd(ROTA2 VSS) %vd(ROTA3 VSS)
+  %vd(ROTA4 VSS) %vd(ROTA5 VSS) %vd(ROTA6 VSS) %vd(ROTA7 VSS)
+  %vd(ROTB0 VSS) %vd(ROTB1 VSS) %vd(ROTB2 VSS) %vd(ROTB3 VSS)
+  %vd(ROTB4 VSS) %vd(ROTB5 VSS) %vd(ROTB6 VSS) %vd(ROTB7 VSS)
+  %vd(RDA VSS) %vd(RDB VSS) %vd(PREA VSS) %vd(PREB VSS) %vd(FAST VSS)]
+ seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

.ends sequencer
