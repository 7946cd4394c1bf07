betsinc model, transconductor and follower parameters
* -----------------------------------------------------------------------------
* ta.sp                gm, Ro, IOUT load, sampling switch, noise, follower
* -----------------------------------------------------------------------------

* corner and cells, written by the model command
.include setup.spice

.param vch = 0.7

* ============================================================================
* sources
* ============================================================================
vdda     vdda     0        {vdd}
vddd     vddd     0        {vdd}
vfast    fast     0        0

* LO held high, so IOUT sits on CH through the sampling switch
vlo      lo_src   0        {vdd}
rlo      lo_src   lo       50
vrf      rf_src   0        dc 0 ac 1
rrf      rf_src   rfin     50

* ============================================================================
* transconductor and LO driver as in the macro, ta on the netlist's own ports
* ============================================================================
.include ta_instance.spice
xlo      lo iout ch vcm lop lon vddd 0 lodrv

* replica outputs through series sources, to which .noise refers each
* replica's own noise
vsvcm    vcm      vcm_replica   dc 0 ac 0
vsvpre   vpre     vpre_replica  dc 0 ac 0

* VPRE turned by 90 degrees at 1 MHz through ideal parts, which add no noise
equad    quad_in  0        vpre     0        1
cquad    quad_in  quad_sense  159.1549431p   $ 1/(2 pi 1 MHz 1 kohm)
vquad    quad_sense 0      0
hquad    quad     0        vquad    1e3

* Cc, decoupling and wire loads, taken from the macro by the model command
.include front.spice

* CH held at VPRE's level. Its current is read as a voltage through a
* controlled source, because a sense resistor would add its own noise.
vch      ch       0        dc {vch} ac 0
hsense   sense    0        vch      1

* follower into its 2 pF, input at the same level
vsf      sfin     0        dc {vch}
xsf      sfin     sfout    vdda     0        sf
csf      sfout    0        2p

* KLU breaks .noise
.option sparse

.control
set noaskquit

* operating point at the precharge level
op
let vpre_v = v(vpre)
set vpre_level = "$&vpre_v"
alterparam vch = $vpre_level
reset
op
let vpre_v = v(vpre)
let vcm_v = v(vcm)
let gate_v = v(rfg)
print vpre_v vcm_v gate_v

* follower slope over 10 mV about the level
let sf_low = vpre_v - 5m
let sf_high = vpre_v + 5m
set sf_low = "$&sf_low"
set sf_high = "$&sf_high"
alter vsf dc = $sf_low
op
let out_low = v(sfout)
set out_low = "$&out_low"
alter vsf dc = $sf_high
op
let sf_gain = (v(sfout) - $out_low) / 10m
print sf_gain
alter vsf dc = $vpre_level

* transconductance from the gate and from the pin, IF and RF
ac lin 1 1meg 1meg
let gm_if_s = abs(i(vch) / v(rfg))
let pin_if_s = abs(i(vch) / v(rfin))
print gm_if_s pin_if_s
ac lin 1 434.92meg 434.92meg
let gm_rf_s = abs(i(vch) / v(rfg))
let divider_rf = abs(v(rfg) / v(rfin))
print gm_rf_s divider_rf

* ta's side of IOUT seen from CH through the switch: CH moves, Cc holds the
* gate, and IOUT's share of the probe splits the switch from ta's side
alter @vrf[acmag] = 0
alter @vch[acmag] = 1
ac lin 1 1meg 1meg
let ych_if_re = real(-i(vch))
let ych_if_im = imag(-i(vch))
let iout_if_re = real(v(iout))
let iout_if_im = imag(v(iout))
print ych_if_re ych_if_im iout_if_re iout_if_im
ac lin 1 434.92meg 434.92meg
let ych_rf_re = real(-i(vch))
let ych_rf_im = imag(-i(vch))
let iout_rf_re = real(v(iout))
let iout_rf_im = imag(v(iout))
print ych_rf_re ych_rf_im iout_rf_re iout_rf_im

* noise referred to the pin, IF and RF bands apart
alter @vch[acmag] = 0
alter @vrf[acmag] = 1
noise v(sense) vrf lin 1 1meg 1meg
let noise_if_v2 = inoise_spectrum^2
print noise_if_v2
noise v(sense) vrf lin 1 433.92meg 433.92meg
let noise_rf_v2 = inoise_spectrum^2
print noise_rf_v2

* replicas at 1 MHz, referred to their series sources and at their nodes
noise v(vcm) vsvcm lin 1 1meg 1meg
let vcm_noise_v2 = inoise_spectrum^2
let vcm_node_v2 = onoise_spectrum^2
print vcm_noise_v2 vcm_node_v2
noise v(vpre) vsvpre lin 1 1meg 1meg
let vpre_noise_v2 = inoise_spectrum^2
let vpre_node_v2 = onoise_spectrum^2
print vpre_noise_v2 vpre_node_v2
noise v(vcm) vsvcm lin 1 433.92meg 433.92meg
let vcm_lo_node_v2 = onoise_spectrum^2
print vcm_lo_node_v2

* VPRE's aliases of 1 MHz at k 6.78 MHz -/+ 1 MHz up to 1 GHz, as the
* precharge samples its node; the spectra stand in the plot before the
* sweep's totals
noise v(vpre) vsvpre lin 1 7.78meg 7.78meg
let vpre_alias_noise_v2 = inoise_spectrum^2
let vpre_alias_node_v2 = onoise_spectrum^2
print vpre_alias_noise_v2 vpre_alias_node_v2
noise v(vpre) vsvpre lin 148 5.78meg 1002.44meg
setplot previous
let fold_low = onoise_spectrum^2
let vpre_fold_low_v2 = mean(fold_low)*length(fold_low)
print vpre_fold_low_v2
noise v(vpre) vsvpre lin 148 7.78meg 1004.44meg
setplot previous
let fold_high = onoise_spectrum^2
let vpre_fold_high_v2 = mean(fold_high)*length(fold_high)
print vpre_fold_high_v2

* cross spectrum of the replicas at 1 MHz, from VCM - VPRE and VCM - jVPRE
noise v(vcm,vpre) vsvcm lin 1 1meg 1meg
let replica_difference_v2 = onoise_spectrum^2
print replica_difference_v2
noise v(vcm,quad) vsvcm lin 1 1meg 1meg
let replica_quadrature_v2 = onoise_spectrum^2
print replica_quadrature_v2
noise v(vpre,quad) vsvcm lin 1 1meg 1meg
let quadrature_check_v2 = onoise_spectrum^2
print quadrature_check_v2
.endc

.end
