betsinc start-up of the self-biased blocks from a supply ramp
* -----------------------------------------------------------------------------
* startup.sp           supply ramp, FAST release, settling of ta's output, VCM, VPRE
* -----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ta.spice
.include ../cells/lodrv.spice

.param vdd=1.8
.param rload_len=2.8
.param t_ramp=10u
.param t_fast=30u

* supplies ramp together, LO held high
vdda vdda 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
vddd vddd 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
rlo vddd lo 50
vrf rf_src 0 0
rrf rf_src rfin 50

* FAST follows the supply until the sequencer releases it. The dc values are
* those of the operating point after start-up, which the run settles to.
vfast fast_src 0 dc 0 pwl(0 0 {t_ramp} {vdd} {t_fast} {vdd} {t_fast+100p} 0)
rfast fast_src fast 1k

xcc rfin rfg sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xta rfg tao fast tao iout vcm vpre vdda 0 ta
xlo lo iout ch vcm lop lon vddd 0 lodrv

* CH as in the loop bench
xch0 ch 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch1 ch 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch2 ch 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch3 ch 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch4 ch 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch5 ch 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcr ch 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xrload ch vpre 0 sky130_fd_pr__res_high_po_0p35 l={rload_len}
xdvpre vpre 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xdvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.save v(tao) v(vcm) v(vpre)

.control
* final operating point, FAST low
op
let out_final = v(tao)
let vcm_final = v(vcm)
let vpre_final = v(vpre)
tran 10n 2m
let err_out = abs(v(tao) - op1.out_final)
let err_vcm = abs(v(vcm) - op1.vcm_final)
let err_vpre = abs(v(vpre) - op1.vpre_final)
let err_two = 0.5*(err_out + err_vcm + abs(err_out - err_vcm))
let err = 0.5*(err_two + err_vpre + abs(err_two - err_vpre))
meas tran last_out when err=5m cross=last
meas tran err_end find err at=2m
* A run that ends outside the band prints its own length, a lower bound
* that already exceeds the limit.
if err_end < 5m
  let settle_us = last_out/1u
else
  echo "not settled within 5 mV by the end of the run"
  let settle_us = 2000
end
print settle_us
shell python3 $ROOT/python/betsinc/bench_time.py ngspice
.endc

.end
