betsinc model, clocked history node
* -----------------------------------------------------------------------------
* clocked.sp           CH's load with the LO running
* -----------------------------------------------------------------------------

* corner, cells, the run's injected current and replica tones, written by the
* model command
.include setup.spice

.param flo     = 433.92e6
.param t_lo    = {1/flo}
.param t_slot  = {8*t_lo}
.param fif     = 1e6
.param t_start = 300n
.param edge    = 50p

* edges from each slot's CLK8-equivalent LO rise, t_clk8 + k*t_slot
.param t_clk8     = {t_lo/2}
.param t_fall     = 300p
.param t_rise     = 340p
.param t_rot_fall = {4.5*t_lo + 0.45n}
.param t_rot_rise = {4.5*t_lo + 0.60n}

* ============================================================================
* sources
* ============================================================================
vdda     vdda     0        {vdd}
vddd     vddd     0        {vdd}
vfast    fast     0        0

* LO starts high, since the operating point with the dump switch closed
* latches the gate low. It falls at once, so it rises at t_clk8 + k*t_lo.
vlo      lo_src   0        pulse({vdd} 0 0 {edge} {edge} {t_lo/2-edge} {t_lo})
rlo      lo_src   lo       50

* pin quiet behind its source; the IF tone goes into CH (run inject), and
* SIN with no phase is zero before its start
vrf      rf_src   0        0
rrf      rf_src   rfin     50
iinject  0        ch       sin(0 {inject} {fif} {t_start})

* ============================================================================
* switch phases of one period, two frames
* ============================================================================
* RD and PRE follow the slot's LO rise as the sequencer's and swdrv's delays
* place them. The ROT edges sit where swdrv retimes them, on the first LO
* fall while CLK8 is low, 4.5 LO periods after that rise and inside LO low,
* with each ROT gate falling 150 ps before the next one rises. Bank A
* integrates in the first frame.
vrota0    rota0_g   0        pulse(0 {vdd} {0*t_slot + t_clk8 + t_rot_rise} {edge} {edge}
+        {1*t_slot - t_rot_rise + t_rot_fall - edge} {16*t_slot})
vrota1    rota1_g   0        pulse(0 {vdd} {1*t_slot + t_clk8 + t_rot_rise} {edge} {edge}
+        {1*t_slot - t_rot_rise + t_rot_fall - edge} {16*t_slot})
vrota2    rota2_g   0        pulse(0 {vdd} {2*t_slot + t_clk8 + t_rot_rise} {edge} {edge}
+        {1*t_slot - t_rot_rise + t_rot_fall - edge} {16*t_slot})
vrota3    rota3_g   0        pulse(0 {vdd} {3*t_slot + t_clk8 + t_rot_rise} {edge} {edge}
+        {1*t_slot - t_rot_rise + t_rot_fall - edge} {16*t_slot})
vrota4    rota4_g   0        pulse(0 {vdd} {4*t_slot + t_clk8 + t_rot_rise} {edge} {edge}
+        {1*t_slot - t_rot_rise + t_rot_fall - edge} {16*t_slot})
vrota5    rota5_g   0        pulse(0 {vdd} {5*t_slot + t_clk8 + t_rot_rise} {edge} {edge}
+        {1*t_slot - t_rot_rise + t_rot_fall - edge} {16*t_slot})
vrota6    rota6_g   0        pulse(0 {vdd} {6*t_slot + t_clk8 + t_rot_rise} {edge} {edge}
+        {1*t_slot - t_rot_rise + t_rot_fall - edge} {16*t_slot})
vrota7    rota7_g   0        pulse(0 {vdd} {7*t_slot + t_clk8 + t_rot_rise} {edge} {edge}
+        {1*t_slot - t_rot_rise + t_rot_fall - edge} {16*t_slot})
vrotb0    rotb0_g   0        pulse(0 {vdd} {8*t_slot + t_clk8 + t_rot_rise} {edge} {edge}
+        {1*t_slot - t_rot_rise + t_rot_fall - edge} {16*t_slot})
vrotb1    rotb1_g   0        pulse(0 {vdd} {9*t_slot + t_clk8 + t_rot_rise} {edge} {edge}
+        {1*t_slot - t_rot_rise + t_rot_fall - edge} {16*t_slot})
vrotb2    rotb2_g   0        pulse(0 {vdd} {10*t_slot + t_clk8 + t_rot_rise} {edge} {edge}
+        {1*t_slot - t_rot_rise + t_rot_fall - edge} {16*t_slot})
vrotb3    rotb3_g   0        pulse(0 {vdd} {11*t_slot + t_clk8 + t_rot_rise} {edge} {edge}
+        {1*t_slot - t_rot_rise + t_rot_fall - edge} {16*t_slot})
vrotb4    rotb4_g   0        pulse(0 {vdd} {12*t_slot + t_clk8 + t_rot_rise} {edge} {edge}
+        {1*t_slot - t_rot_rise + t_rot_fall - edge} {16*t_slot})
vrotb5    rotb5_g   0        pulse(0 {vdd} {13*t_slot + t_clk8 + t_rot_rise} {edge} {edge}
+        {1*t_slot - t_rot_rise + t_rot_fall - edge} {16*t_slot})
vrotb6    rotb6_g   0        pulse(0 {vdd} {14*t_slot + t_clk8 + t_rot_rise} {edge} {edge}
+        {1*t_slot - t_rot_rise + t_rot_fall - edge} {16*t_slot})
vrotb7    rotb7_g   0        pulse(0 {vdd} {15*t_slot + t_clk8 + t_rot_rise} {edge} {edge}
+        {1*t_slot - t_rot_rise + t_rot_fall - edge} {16*t_slot})
vrdb      rdb_g     0        pulse(0 {vdd} {1*t_slot + t_clk8 + t_rise} {edge} {edge}
+        {3*t_slot - t_rise + t_fall - edge} {16*t_slot})
vpreb     preb_g    0        pulse(0 {vdd} {5*t_slot + t_clk8 + t_rise} {edge} {edge}
+        {2*t_slot - t_rise + t_fall - edge} {16*t_slot})
vrda      rda_g     0        pulse(0 {vdd} {9*t_slot + t_clk8 + t_rise} {edge} {edge}
+        {3*t_slot - t_rise + t_fall - edge} {16*t_slot})
vprea     prea_g    0        pulse(0 {vdd} {13*t_slot + t_clk8 + t_rise} {edge} {edge}
+        {2*t_slot - t_rise + t_fall - edge} {16*t_slot})

* ============================================================================
* transconductor, sampler, history and banks as in the macro, ta on the
* netlist's own ports
* ============================================================================
.include ta_instance.spice
xlo      lo iout ch vcm lop lon vddd 0 lodrv

* replica outputs through series sources, with a tone in runs vcm, vpre and
* vpre_fold
vsvcm    vcm      vcm_replica   sin(0 {vcm_tone} {fif} 0)
vsvpre   vpre     vpre_replica  sin(0 {vpre_tone} {f_vpre} 0)

* Cc, Ch, Cb, decoupling and wire loads, taken from the macro by the model
* command
.include front.spice
.include storage.spice

* every code at 4
xbanka   ch cb vpre rota0_g rota1_g rota2_g rota3_g rota4_g rota5_g rota6_g rota7_g rda_g prea_g
+        0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 bank
xbankb   ch cb vpre rotb0_g rotb1_g rotb2_g rotb3_g rotb4_g rotb5_g rotb6_g rotb7_g rdb_g preb_g
+        0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 0 vddd 0 bank

xsf      cb       out      vdda     0        sf
cload    out      0        2p

.option klu reltol=1e-5 vntol=1e-9
.save v(ch)

.control
set noaskquit
set wr_vecnames
* A forced 20 ps step moved the model's gain by 0.055 dB against 10 ps at tt
tran 10p 800n 0 10p
let timepoints = length(time)
print timepoints
wrdata clocked.txt v(ch)
.endc

.end
