steer_tb -- notch-tone DC of the steering switches
* -----------------------------------------------------------------------------
* steer_tb.sp          DC that the notch tone's current leaves on CH
* -----------------------------------------------------------------------------

* corner: tt 1.8 27, ss 1.62 -40, ff 1.98 85
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.8
.temp 27

.include ../../cells/lodrv.spice

.param flo    = 433.92e6
.param fnotch = {flo*65/64}
.param itone  = 30u
.param phase  = 0

.option klu reltol=1e-6 vntol=1e-9

* ============================================================================
* sources
* ============================================================================
vddd     vddd     0        {vdd}
vlo      lo_src   0        pulse(0 {vdd} 0 50p 50p {0.5/flo-50p} {1/flo})
rlo      lo_src   lo       50

* ta as a Norton source behind Cs: the notch tone's current and the IF shunt
itone    0        tao      sin(0 {itone} {fnotch} 0 0 {phase})
rshunt   tao      trip     2.8k
vtrip    trip     0        0.77
xcs      tao      iout     sky130_fd_pr__cap_mim_m3_1 w=50 l=50

xdut     lo iout ch vcm lop lon vddd 0 lodrv

* CH keeps its RF swing, unlike the held CH of the rectify bench. Ch and one
* Cr load it, and 17.7 kohm stands for the rotating capacitors' pull to VPRE
* (1 pF a 18.4 ns slot).
cch      ch       0        7p
rpre     ch       vpre     17.7k
vpre     vpre     0        0.75

* VCM behind the replica's 330 ohm and its decoupling
rvcm     vcm      vcmsrc   330
vvcm     vcmsrc   0        0.75
cvcm     vcm      0        5p

.save v(ch)

.control
set num_threads = 1

* Runs n, 0 and 180 degrees on the same forced step. The window holds four
* periods of the 6.78 MHz beat, and CH settles in five of its 124 ns time
* constants before it opens.
alterparam itone = 0
reset
tran 10p 1.2u 0 10p
meas tran ch_n avg v(ch) from=0.6101u to=1.2u
alterparam itone = 30u
alterparam phase = 0
reset
tran 10p 1.2u 0 10p
meas tran ch_0 avg v(ch) from=0.6101u to=1.2u
alterparam phase = 180
reset
tran 10p 1.2u 0 10p
meas tran ch_180 avg v(ch) from=0.6101u to=1.2u

* each measurement stays in its own run's plot
let ch_level_v = tran1.ch_n
let phase_free_dc_uv = 1e6 * ((tran2.ch_0 + tran3.ch_180) / 2 - tran1.ch_n)
print ch_level_v
print phase_free_dc_uv
.endc

.end
