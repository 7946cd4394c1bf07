betsinc settling of ta's self-bias with FAST held, for the sequencer's FAST hold
* -----------------------------------------------------------------------------
* hold.sp              ta's self-bias from a fast supply ramp, FAST held high
* -----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ta.spice
.include ../cells/lodrv.spice

.param vdd=1.8
.param rload_len=2.8
.param t_ramp=100n

* supplies ramp together, LO held high
* The ramp is far shorter than a real supply's, so that the run shows ta's
* own settling and not the ramp.
vdda vdda 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
vddd vddd 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
rlo vddd lo 50
rfast vddd fast 1k
vrf rf_src 0 0
rrf rf_src rfin 50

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

.save v(tao) v(rfg) v(vcm) v(vpre)

.control
set num_threads = 1

* operating point with FAST high
op
let tao_final = v(tao)
let rfg_final = v(rfg)
let vcm_final = v(vcm)
let vpre_final = v(vpre)

tran 1n 4u
let err_tao = abs(v(tao) - op1.tao_final)
let err_rfg = abs(v(rfg) - op1.rfg_final)
let err_vcm = abs(v(vcm) - op1.vcm_final)
let err_vpre = abs(v(vpre) - op1.vpre_final)
meas tran tao_last when err_tao=5m cross=last
meas tran rfg_last when err_rfg=5m cross=last
meas tran vcm_last when err_vcm=5m cross=last
meas tran vpre_last when err_vpre=5m cross=last
meas tran tao_end find err_tao at=4u
meas tran rfg_end find err_rfg at=4u
meas tran vcm_end find err_vcm at=4u
meas tran vpre_end find err_vpre at=4u

* Times count from the end of the supply ramp. A node still outside 5 mV at
* the end of the run prints the run's length instead.
let tao_settle_ns = 1e9*(tao_last - 100n)
let rfg_settle_ns = 1e9*(rfg_last - 100n)
let vcm_settle_ns = 1e9*(vcm_last - 100n)
let vpre_settle_ns = 1e9*(vpre_last - 100n)
if tao_end >= 5m
  let tao_settle_ns = 4000
end
if rfg_end >= 5m
  let rfg_settle_ns = 4000
end
if vcm_end >= 5m
  let vcm_settle_ns = 4000
end
if vpre_end >= 5m
  let vpre_settle_ns = 4000
end
print tao_settle_ns rfg_settle_ns vcm_settle_ns vpre_settle_ns
.endc

.end
