betsinc rejection record, one run
* -----------------------------------------------------------------------------
* record.sp            one run of a rejection record at a forced step
* -----------------------------------------------------------------------------

* corner, cells, sequencer and this run's tone, written by the record command
.include setup.spice

.param flo=433.92e6
.param fif=1e6
.param fnotch={flo*65/64}
.param vref=0.1m
.param t_edge=50p
* reset as in macro_stimulus.spice; the tone about 50 ns after FAST falls,
* which the record command checks against its own TONE_START
.param t_reset=170n
.param t_tone=0.71403u
.param t_ramp=20n

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* LO and CLK8 through 50 ohm, CLK8 rising with an LO rising edge
vlo lo_src 0 pulse(0 {vdd} 0 {t_edge} {t_edge} {0.5/flo-t_edge} {1/flo})
rlo lo_src lo 50
vclk clk_src 0 pulse(0 {vdd} 0 {t_edge} {t_edge} {4/flo-t_edge} {8/flo})
rclk clk_src clk8 50
vrst rst_src 0 pwl(0 0 {t_reset} 0 {t_reset+t_edge} {vdd})
rrst rst_src rstn 50

* RF from 50 ohm: reference and notch tone
* The notch tone is a B source in every run, zero amplitude in run n, so all
* runs hold the same elements. It is exactly zero before t_tone and
* fades in over t_ramp, because a SIN source holds its phase before its delay.
vref ref 0 sin(0 {vref} {flo+fif})
btone tone ref v = {tone_amp} * (0.5 - 0.5*cos(pi*min(max((time - {t_tone})/{t_ramp}, 0), 1)))
+ * sin(2*pi*{fnotch}*time + {tone_phase}*pi/180)
rrf tone rfin 50

* macro with this record's trim word
.include trim.spice

* next stage
cload out 0 2p

* Newton runs to 1e-6 of each node, so a 2 uV tone rises clear of the
* solver. xtrtol is set so high that the truncation test never shortens a
* step: every step is then the forced one or ends on a breakpoint, the same
* in every run. Steps that the test chose moved with the tone and
* parted the runs' grids by up to 1 ps from its start (records, section 15).
* KLU takes about 9 % less time than the sparse solver and reads the same
* record within 0.1 nV. Device bypass saved 29 % more but moved the residues
* at ss_cold by 3 uV (records, section 15).
.option klu xtrtol=700000 reltol=1e-6 vntol=1e-9 itl4=40
.save v(out) v(tone) v(ref)
+ v(xdut.rota0_g) v(xdut.rota1_g) v(xdut.rota2_g) v(xdut.rota3_g)
+ v(xdut.rota4_g) v(xdut.rota5_g) v(xdut.rota6_g) v(xdut.rota7_g)
+ v(xdut.rotb0_g) v(xdut.rotb1_g) v(xdut.rotb2_g) v(xdut.rotb3_g)
+ v(xdut.rotb4_g) v(xdut.rotb5_g) v(xdut.rotb6_g) v(xdut.rotb7_g)
+ v(xdut.rda_g) v(xdut.rdb_g) v(xdut.fast_g)
+ v(xdut.rota0) v(xdut.rota1) v(xdut.rota2) v(xdut.rota3)
+ v(xdut.rota4) v(xdut.rota5) v(xdut.rota6) v(xdut.rota7)
+ v(xdut.rotb0) v(xdut.rotb1) v(xdut.rotb2) v(xdut.rotb3)
+ v(xdut.rotb4) v(xdut.rotb5) v(xdut.rotb6) v(xdut.rotb7)
+ v(xdut.rda) v(xdut.rdb)

.control
tran 14p 2.31u 0 14p
let timepoints = length(time)
print timepoints
set filetype=binary
write record.raw v(out) v(tone) v(ref)
+ v(xdut.rota0_g) v(xdut.rota1_g) v(xdut.rota2_g) v(xdut.rota3_g)
+ v(xdut.rota4_g) v(xdut.rota5_g) v(xdut.rota6_g) v(xdut.rota7_g)
+ v(xdut.rotb0_g) v(xdut.rotb1_g) v(xdut.rotb2_g) v(xdut.rotb3_g)
+ v(xdut.rotb4_g) v(xdut.rotb5_g) v(xdut.rotb6_g) v(xdut.rotb7_g)
+ v(xdut.rda_g) v(xdut.rdb_g) v(xdut.fast_g)
+ v(xdut.rota0) v(xdut.rota1) v(xdut.rota2) v(xdut.rota3)
+ v(xdut.rota4) v(xdut.rota5) v(xdut.rota6) v(xdut.rota7)
+ v(xdut.rotb0) v(xdut.rotb1) v(xdut.rotb2) v(xdut.rotb3)
+ v(xdut.rotb4) v(xdut.rotb5) v(xdut.rotb6) v(xdut.rotb7)
+ v(xdut.rda) v(xdut.rdb)
.endc

.end
