betsinc model, switch resistances and fixed capacitances
* -----------------------------------------------------------------------------
* static.sp            ROT, RD and PRE on-resistance, Cb and Ch by .ac
* -----------------------------------------------------------------------------

* corner, cells and the macro at code 4, written by the model command
.include setup.spice

.param vcharge = 0.72
.param closed  = 0

* ============================================================================
* static phases in place of the sequencer
* ============================================================================
* closed = 1 closes ROTA0, 2 closes RDA, 3 closes PREA; every other switch
* stays open
.subckt sequencer CLK8 RSTN
+ ROTA0 ROTA1 ROTA2 ROTA3 ROTA4 ROTA5 ROTA6 ROTA7
+ ROTB0 ROTB1 ROTB2 ROTB3 ROTB4 ROTB5 ROTB6 ROTB7
+ RDA RDB PREA PREB FAST VDDD VSS
vrota0 ROTA0 VSS {closed == 1 ? vdd : 0}
vrota1 ROTA1 VSS 0
vrota2 ROTA2 VSS 0
vrota3 ROTA3 VSS 0
vrota4 ROTA4 VSS 0
vrota5 ROTA5 VSS 0
vrota6 ROTA6 VSS 0
vrota7 ROTA7 VSS 0
vrotb0 ROTB0 VSS 0
vrotb1 ROTB1 VSS 0
vrotb2 ROTB2 VSS 0
vrotb3 ROTB3 VSS 0
vrotb4 ROTB4 VSS 0
vrotb5 ROTB5 VSS 0
vrotb6 ROTB6 VSS 0
vrotb7 ROTB7 VSS 0
vrda RDA VSS {closed == 2 ? vdd : 0}
vrdb RDB VSS 0
vprea PREA VSS {closed == 3 ? vdd : 0}
vpreb PREB VSS 0
vfast FAST VSS 0
.ends sequencer

* ============================================================================
* supplies, static inputs and probes
* ============================================================================
vdda     vdda     0        {vdd}
vddd     vddd     0        {vdd}
vlo      lo       0        0
vclk     clk8     0        0
vrst     rstn     0        {vdd}
vrf      rfin     0        0

.include macro.spice

* swdrv retimes the phases on an LO strobe, which a static LO never opens,
* so the strobe is held open and the stages pass the static phases.
vstrobe  xdut.xsw.stb  0 {vdd}
vstroben xdut.xsw.stbn 0 0

* CH, CB and VPRE held at the charge level; one at a time carries the AC probe
vpch     xdut.ch   0       dc {vcharge} ac 0
vpcb     xdut.cb   0       dc {vcharge} ac 0
vppre    xdut.vpre 0       dc {vcharge} ac 0

cload    out      0        2p

.control
set noaskquit

* every switch open
alter @vpch[acmag] = 1
ac lin 1 1meg 1meg
let ch_open_1meg_re = real(-i(vpch))
let ch_open_1meg_im = imag(-i(vpch))
print ch_open_1meg_re ch_open_1meg_im
ac lin 1 100meg 100meg
let ch_open_re = real(-i(vpch))
let ch_open_im = imag(-i(vpch))
print ch_open_re ch_open_im
alter @vpch[acmag] = 0
alter @vpcb[acmag] = 1
ac lin 1 1meg 1meg
let cb_open_1meg_re = real(-i(vpcb))
let cb_open_1meg_im = imag(-i(vpcb))
print cb_open_1meg_re cb_open_1meg_im
ac lin 1 100meg 100meg
let cb_open_re = real(-i(vpcb))
let cb_open_im = imag(-i(vpcb))
print cb_open_re cb_open_im
alter @vpcb[acmag] = 0
alter @vppre[acmag] = 1
ac lin 1 100meg 100meg
let pre_open_re = real(-i(vppre))
let pre_open_im = imag(-i(vppre))
print pre_open_re pre_open_im

* ROTA0 closed, seen from CH
alterparam closed = 1
reset
alter @vppre[acmag] = 0
alter @vpch[acmag] = 1
ac lin 1 100meg 100meg
let ch_rot_re = real(-i(vpch))
let ch_rot_im = imag(-i(vpch))
print ch_rot_re ch_rot_im

* RDA closed, seen from CB
alterparam closed = 2
reset
alter @vpch[acmag] = 0
alter @vpcb[acmag] = 1
ac lin 1 100meg 100meg
let cb_rd_re = real(-i(vpcb))
let cb_rd_im = imag(-i(vpcb))
print cb_rd_re cb_rd_im

* PREA closed, seen from VPRE
alterparam closed = 3
reset
alter @vpcb[acmag] = 0
alter @vppre[acmag] = 1
ac lin 1 100meg 100meg
let pre_pre_re = real(-i(vppre))
let pre_pre_im = imag(-i(vppre))
print pre_pre_re pre_pre_im
.endc

.end
