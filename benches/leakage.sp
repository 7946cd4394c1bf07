betsinc history leakage, CH decay per LO cycle
* -----------------------------------------------------------------------------
* leakage.sp           charge kept on CH from one LO cycle to the next
* -----------------------------------------------------------------------------

* corner and cells, written by the leakage command
.include setup.spice

.param flo    = 433.92e6
.param t_lo   = {1/flo}
.param kick   = 0
.param t_kick = {80*t_lo + 0.4n}

* ============================================================================
* sources
* ============================================================================
vdda     vdda     0        {vdd}
vddd     vddd     0        {vdd}

* LO starts high, since the operating point with the dump switch closed
* latches the gate low
vlo      lo_src   0        pulse({vdd} 0 0 50p 50p {0.5*t_lo-50p} {t_lo})
rlo      lo_src   lo       50
vrf      rf_src   0        0
rrf      rf_src   rfin     50

* about 2 mV of charge onto CH in one LO-low half, when CH is isolated
ikick    0        ch       pulse(0 {kick} {t_kick} 10p 10p 100p {1000*t_lo})

* ============================================================================
* transconductor, sampler and the charge on CH, as in the macro
* ============================================================================
xcc      rfin     rfg      sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xta      rfg      tao      0        tao      iout     vcm      vpre     vdda     0        ta
xlo      lo iout ch vcm lop lon vddd 0 lodrv

* history capacitor
xch0     ch       0        sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch1     ch       0        sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch2     ch       0        sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch3     ch       0        sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch4     ch       0        sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch5     ch       0        sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* one rotating capacitor at code 4
xcr0     ch       0        sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcr1     ch       0        sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcr2     ch       0        sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcr3     ch       0        sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcr4     ch       0        sky130_fd_pr__cap_mim_m3_1 w=4.32  l=4.32

* decoupling and wire loads of the macro
xdvcm    vcm      0        sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdvpre   vpre     0        sky130_fd_pr__cap_mim_m3_1 w=70 l=70
cw_rfg   rfg      0        15f
cw_iout  iout     0        10f
cw_vcm   vcm      0        40f
cw_vpre  vpre     0        120f
cw_ch    ch       0        80f

.option klu xtrtol=7 reltol=1e-6 vntol=1e-9
.save v(ch) v(lo)

.control
set noaskquit
set wr_vecnames

* the same run with and without the kick; the loop's slow drift cancels
tran 10p 340n 0 10p
wrdata quiet.txt v(ch) v(lo)
reset
alterparam kick = 150u
reset
tran 10p 340n 0 10p
wrdata kicked.txt v(ch) v(lo)
.endc

.end
