ta_if_tb -- IF transfer to CH and input noise resistance of ta
* -----------------------------------------------------------------------------
* ta_if_tb.sp          IF current to CH and noise resistance of ta
* -----------------------------------------------------------------------------
* LO is held high, so IOUT sits on CH through the sampling switch, and CH is
* held at the precharge replica's level.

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
vrf      rf_src   0        dc 0 ac 1
rrf      rf_src   rfin     50

xcc      rfin     rfg      sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xta      rfg      tao      0        tao      iout     vcm      vpre     vdda     0        ta
xlo      lo iout ch vcm lop lon vddd 0 lodrv

xdvcm    vcm      0        sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdvpre   vpre     0        sky130_fd_pr__cap_mim_m3_1 w=70 l=70
cw_rfg   rfg      0        15f
cw_iout  iout     0        10f
cw_vcm   vcm      0        40f
cw_vpre  vpre     0        120f

* CH held, its current read as a voltage for .noise
vch      ch       0        {vch}
hsense   sense    0        vch 1

.control
set num_threads = 1
* .noise is wrong under KLU
option sparse

op
let vpre_v = v(vpre)
set vpre_level = "$&vpre_v"
alterparam vch = $vpre_level
reset
op
let gm_ms = 1000*(@m.xta.xmn0.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xta.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xta.xmp0.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xta.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm])
let ta_power_mw = -v(vdda)*i(vdda)*1000
print gm_ms ta_power_mw
set gm_value = "$&gm_ms"
let kelvin = 273.15 + @rrf[temp]
set kelvin = "$&kelvin"

* gm to the held CH at the RF, as the model bench reads it
ac lin 1 434.92meg 434.92meg
let gm_rf_ms = 1000*abs(i(vch))/abs(v(rfg))
print gm_rf_ms

* IF transfer
* The inverter's short-circuit current is gm times the gate voltage, so the
* power fraction of it that reaches CH is T.
ac lin 1 1meg 1meg
let current_ratio = abs(i(vch))/($gm_value*1m*abs(v(rfg)))
let transfer_1mhz = current_ratio^2
print current_ratio transfer_1mhz

* input noise resistance, less the source
noise v(sense) vrf lin 1 1meg 1meg 1
let rn_1mhz_ohm = inoise_spectrum^2/(4*1.380649e-23*$kelvin) - 50
print rn_1mhz_ohm
noise v(sense) vrf lin 1 400meg 400meg 1
let rn_400mhz_ohm = inoise_spectrum^2/(4*1.380649e-23*$kelvin) - 50
print rn_400mhz_ohm
.endc

.end
