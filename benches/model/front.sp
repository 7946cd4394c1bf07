betsinc model, clocked front end into a held CH
* -----------------------------------------------------------------------------
* front.sp             IF current of the commutated front end
* -----------------------------------------------------------------------------

* corner, cells and the precharge level, written by the model command
.include setup.spice

.param flo     = 433.92e6
.param t_lo    = {1/flo}
.param frf     = 434.92e6
.param edge    = 50p
.param vrf     = 2m

* ============================================================================
* sources
* ============================================================================
vdda     vdda     0        {vdd}
vddd     vddd     0        {vdd}
vfast    fast     0        0

* LO starts high, as in clocked.sp
vlo      lo_src   0        pulse({vdd} 0 0 {edge} {edge} {t_lo/2-edge} {t_lo})
rlo      lo_src   lo       50

vrf      rf_src   0        sin(0 {vrf} {frf} 0)
rrf      rf_src   rfin     50

* ============================================================================
* transconductor and LO driver as in the macro, ta on the netlist's own ports
* ============================================================================
.include ta_instance.spice
xlo      lo iout ch vcm lop lon vddd 0 lodrv

* replica outputs through the series sources of clocked.sp, quiet here
vsvcm    vcm      vcm_replica   0
vsvpre   vpre     vpre_replica  0

* Cc, decoupling and wire loads, taken from the macro by the model command
.include front.spice

* CH held at the precharge level while VCM keeps its own replica, so the
* dump current's IF voltage on VCM acts as it does in the macro
vch      ch       0        dc {vcharge}

.option klu reltol=1e-5 vntol=1e-9
.save v(rfin) i(vch)

.control
set noaskquit
tran 10p 1.25u 0 10p
let timepoints = length(time)
print timepoints

* lock-in over exactly one IF period, which rejects the DC, the LO-rate
* current and the LO kickback at the pin
let if_sin = i(vch)*sin(2*pi*1e6*time)
let if_cos = i(vch)*cos(2*pi*1e6*time)
let rf_sin = v(rfin)*sin(2*pi*434.92e6*time)
let rf_cos = v(rfin)*cos(2*pi*434.92e6*time)
meas tran if_sin_mean integ if_sin from=0.25u to=1.25u
meas tran if_cos_mean integ if_cos from=0.25u to=1.25u
meas tran rf_sin_mean integ rf_sin from=0.25u to=1.25u
meas tran rf_cos_mean integ rf_cos from=0.25u to=1.25u
let front_if_a = 2*sqrt(if_sin_mean^2 + if_cos_mean^2)/1u
let front_pin_v = 2*sqrt(rf_sin_mean^2 + rf_cos_mean^2)/1u
print front_if_a front_pin_v
.endc

.end
