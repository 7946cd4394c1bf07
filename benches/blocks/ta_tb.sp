ta_tb -- transconductor operating point and replica impedance
* -----------------------------------------------------------------------------
* ta_tb.sp             gm, power, output resistance and replica impedance
* -----------------------------------------------------------------------------
* The shortest bench of ta: operating points and .ac only, with LO held high
* so that IOUT sits on CH, and CH held at the precharge replica's level as in
* the rectify bench.

* corner: tt 1.8 27, ss 1.62 -40, ff 1.98 85
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.8
.temp 27

.include ../../cells/ta.spice
.include ../../cells/lodrv.spice

.param vch = 0.7

vdda     vdda     0        {vdd}
vddd     vddd     0        {vdd}
vlo      lo_src   0        {vdd}
rlo      lo_src   lo       50
vrf      rf_src   0        0
rrf      rf_src   rfin     50

xcc      rfin     rfg      sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xta      rfg      tao      0        tao      iout     vcm      vpre     vdda     0        ta
xlo      lo iout ch vcm lop lon vddd 0 lodrv

* decoupling and wire loads as in the macro
xdvcm    vcm      0        sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdvpre   vpre     0        sky130_fd_pr__cap_mim_m3_1 w=70 l=70
cw_rfg   rfg      0        15f
cw_iout  iout     0        10f
cw_vcm   vcm      0        40f
cw_vpre  vpre     0        120f

* CH held; AC test currents into VPRE and VCM, AC test voltage on CH
vch      ch       0        dc {vch} ac 0
ipre     0        vpre     dc 0 ac 0
icm      0        vcm      dc 0 ac 0

.control
set num_threads = 1

op
let vpre_v = v(vpre)
set vpre_level = "$&vpre_v"
alterparam vch = $vpre_level
reset
op
let vpre_v = v(vpre)
let vcm_v = v(vcm)
let gate_v = v(rfg)
let gm_ms = 1000*(@m.xta.xmn0.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xta.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xta.xmp0.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xta.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm])
let ta_power_mw = -v(vdda)*i(vdda)*1000
let ta_current_ua = -i(vch)*1e6
print vpre_v vcm_v gate_v gm_ms ta_power_mw ta_current_ua

* IF resistance of ta's output node (ro and the shunt), driven from CH
* through Cs, while the gate stays held by Cc at 1 MHz
alter @vch[acmag] = 1
ac lin 1 1meg 1meg
let ro_kohm = 1e-3*abs(real(v(tao)/i(vch)))
print ro_kohm

* replica impedance at 1 MHz with their decoupling
alter @vch[acmag] = 0
alter @ipre[acmag] = 1
ac lin 1 1meg 1meg
let zpre_ohm = abs(v(vpre))
print zpre_ohm
alter @ipre[acmag] = 0
alter @icm[acmag] = 1
ac lin 1 1meg 1meg
let zcm_ohm = abs(v(vcm))
print zcm_ohm
.endc

.end
