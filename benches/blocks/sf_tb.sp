sf_tb -- source follower block bench
* -----------------------------------------------------------------------------
* sf_tb.sp             Follower gain, settling, power and input load
* -----------------------------------------------------------------------------

* corner: tt 1.8 27, ss 1.62 -40, ff 1.98 85
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.8
.temp 27

.include ../../cells/sf.spice

.options noinit

* ============================================================================
* stepped follower
* ============================================================================
* IN is driven through 1 kohm. The steps go 0.70 to 0.85 V at 10 ns, back to
* 0.70 V at 110 ns, down to 0.55 V at 210 ns and back to 0.70 V at 310 ns.
vdda     vdda     0        {vdd}
vstep    src      0        pwl(0 0.7 10n 0.7 10.1n 0.85 110n 0.85 110.1n 0.7
+                              210n 0.7 210.1n 0.55 310n 0.55 310.1n 0.7 410n 0.7)
rsrc     src      in       1k
xdut     in out vdda 0 sf
cload    out      0        2p

* ============================================================================
* static copies for the DC sweep and the input capacitance
* ============================================================================
vddc     vddc     0        {vdd}
vdc      indc     0        dc 0.7
xdc      indc outdc vddc 0 sf
cdc      outdc    0        2p
vac      inac     0        dc 0.7 ac 1
xac      inac outac vddc 0 sf
cac      outac    0        2p

.save v(in) v(out) v(vdda) i(vdda) v(outdc) i(vdc) i(vac)

.control
set num_threads = 1

* operating point at IN = 0.7 V
op
let out_dc_v = v(outdc)
let in_current_a = -i(vdc)
print out_dc_v in_current_a

* capacitance into IN at 1 MHz
ac lin 1 1meg 1meg
let in_cap_ff = imag(-i(vac)) / (2 * pi * 1meg) * 1e15
print in_cap_ff

* gain over the window, worst local slope and end-to-end chord
dc vdc 0.5 0.9 0.005
let slope = deriv(v(outdc))
meas dc gain min slope from=0.55 to=0.85
meas dc out_low find v(outdc) at=0.55
meas dc out_high find v(outdc) at=0.85
let gain_chord = (out_high - out_low) / 0.3
print gain gain_chord

* settling of the four steps to 0.1 % of each output step
tran 20p 410n
meas tran final1 find v(out) at=109n
meas tran final2 find v(out) at=209n
meas tran final3 find v(out) at=309n
meas tran final4 find v(out) at=409n
meas tran start1 find v(out) at=9n
let band1 = abs(final1 - start1) * 1e-3
let band2 = abs(final2 - final1) * 1e-3
let band3 = abs(final3 - final2) * 1e-3
let band4 = abs(final4 - final3) * 1e-3
let err1 = abs(v(out) - final1) - band1
let err2 = abs(v(out) - final2) - band2
let err3 = abs(v(out) - final3) - band3
let err4 = abs(v(out) - final4) - band4
meas tran last1 when err1=0 fall=last from=10n to=109n
meas tran last2 when err2=0 fall=last from=110n to=209n
meas tran last3 when err3=0 fall=last from=210n to=309n
meas tran last4 when err4=0 fall=last from=310n to=409n
let settle_up_high_ns = (last1 - 10n) * 1e9
let settle_down_high_ns = (last2 - 110n) * 1e9
let settle_down_low_ns = (last3 - 210n) * 1e9
let settle_up_low_ns = (last4 - 310n) * 1e9
let settle_rise_ns = settle_up_high_ns
if settle_up_low_ns > settle_rise_ns
  let settle_rise_ns = settle_up_low_ns
end
let settle_fall_ns = settle_down_high_ns
if settle_down_low_ns > settle_fall_ns
  let settle_fall_ns = settle_down_low_ns
end
let settle_ns = settle_rise_ns
if settle_fall_ns > settle_ns
  let settle_ns = settle_fall_ns
end

let supply_power = -v(vdda) * i(vdda)
meas tran power_avg avg supply_power from=0 to=410n
let power_mw = power_avg * 1e3

print settle_up_high_ns settle_down_high_ns settle_down_low_ns settle_up_low_ns
print settle_rise_ns settle_fall_ns settle_ns power_mw
.endc

.end
