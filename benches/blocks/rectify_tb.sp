rectify_tb -- notch-tone rectification of ta and the sampler
* -----------------------------------------------------------------------------
* rectify_tb.sp        DC left at CH by the notch tone
* -----------------------------------------------------------------------------

* corner: tt 1.8 27, ss 1.62 -40, ff 1.98 85
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.8
.temp 27

.include ../../cells/ta.spice
.include ../../cells/lodrv.spice

.param flo       = 433.92e6
.param fnotch    = 6.78e6
.param t_tone    = 100n
.param vtone     = 0
.param phase     = 0
.param clocked   = 1
.param hold_vcm  = 0
.param vch       = 0.7
.param vcm_hold  = 0.7

* Tight tolerances, because at the defaults the solver left the gate up to
* 1 uV off (12 nA at the output) from one run to the next. A loose trtol keeps
* the step at 10 ps in every run. abstol stays at its default, since at 1 fA
* the operating point at ss_cold failed and fell back to a latched gate.
.option reltol=1e-7 vntol=1e-10 trtol=1e7

* ============================================================================
* sources
* ============================================================================
vdda     vdda     0        {vdd}
vddd     vddd     0        {vdd}

* LO clocked, or held high so that IOUT sits on CH through the sampling switch.
* LO starts high, because with the dump switch closed the operating point
* latches the gate low through VCM and the chain's own bias.
vlo      lo_src   0        pulse({vdd} {vdd*(1-clocked)} 0 50p 50p {0.5/flo-50p} {1/flo})
rlo      lo_src   lo       50

* The tone is zero before t_tone in every phase, so the runs share one start.
brf      rf_src   0        v = time > t_tone ? vtone*sin(2*pi*(flo+fnotch)*(time-t_tone) + phase*pi/180) : 0
rrf      rf_src   rfin     50

* ============================================================================
* transconductor and sampler as in the macro
* ============================================================================
xcc      rfin     rfg      sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xta      rfg      tao      0        tao      iout     vcm      vpre     vdda     0        ta
xlo      lo iout ch vcm lop lon vddd 0 lodrv

xdvcm    vcm      0        sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdvpre   vpre     0        sky130_fd_pr__cap_mim_m3_1 w=70 l=70
cw_rfg   rfg      0        15f
cw_iout  iout     0        10f
cw_vcm   vcm      0        40f
cw_vpre  vpre     0        120f

* CH and the sense input held at the precharge level, VCM held when asked
vch      ch       0        {vch}
rvcm     vcm      vcmh     {hold_vcm ? 1m : 1e15}
vvcm     vcmh     0        {vcm_hold}

.save i(vch) v(rfg) v(vcm) v(vpre) v(vdda) i(vdda) @m.xta.xmr3.msky130_fd_pr__pfet_01v8_lvt[id]

.control
set num_threads = 1
set noaskquit

* ============================================================================
* operating point
* ============================================================================
op
let vpre_v = v(vpre)
let vcm_v = v(vcm)
print vpre_v vcm_v
set vpre_level = "$&vpre_v"
set vcm_level = "$&vcm_v"
alterparam vcm_hold = $vcm_level
alterparam vch = $vpre_level
set vch_level = "$vpre_level"

* gm and supply power with the gate at the trip point
reset
op
let gm_ms = 1000*(@m.xta.xmn0.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xta.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xta.xmp0.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xta.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm])
let ta_power_mw = -v(vdda)*i(vdda)*1000
print gm_ms ta_power_mw
set gm_value = "$&gm_ms"

* ============================================================================
* tone runs
* ============================================================================
* Modes: 0 LO held high (ta alone, IOUT on the held CH), 1 clocked with VCM
* held, 2 clocked with VCM self-biased as in the macro. Windows are two
* periods of 6.78 MHz, which are whole LO and tone periods.
* The chain carries DC 2.9 dB above the 1 MHz reference (poles a and b and
* the moving average), which record_db adds to read as the rejection record.
* LO held high passes the whole RF current, of which the sampler keeps 1/pi
* at the IF, and half of the DC.
set dc_over_if_db = 2.9
foreach mode 0 1 2
  if $mode = 0
    alterparam clocked = 0
    alterparam hold_vcm = 0
  end
  if $mode = 1
    alterparam clocked = 1
    alterparam hold_vcm = 1
  end
  if $mode = 2
    alterparam clocked = 1
    alterparam hold_vcm = 0
  end

  * CH moves to where the tone-free run leaves no DC current in it, as the
  * bias loop would hold it. The current is large against the solver's
  * tolerance otherwise.
  alterparam vtone = 0
  foreach step 1 2
    reset
    tran 10p 300n 0 10p
    meas tran idc0 avg i(vch) from=150n to=297.493n
    if $mode = 0
      let vch_next = $vch_level + idc0/($gm_value*1m)
    else
      let vch_next = $vch_level + 2*idc0/($gm_value*1m)
    end
    set vch_level = "$&vch_next"
    alterparam vch = $vch_level
  end
  echo "mode=$mode vch=$vch_level"

  foreach amp 0 1m 2m 4m
    alterparam vtone = $amp
    reset
    tran 10p 450n 0 10p
    let points = length(time)
    meas tran idc avg i(vch) from=150n to=444.985n
    let gate_rel = 1e6*(v(rfg) - $vch_level)
    let vcm_rel = 1e6*(v(vcm) - $vch_level)
    meas tran gate1 avg gate_rel from=150n to=297.493n
    meas tran gate2 avg gate_rel from=297.493n to=444.985n
    meas tran vcm_dc avg vcm_rel from=150n to=444.985n
    meas tran ichain avg @m.xta.xmr3.msky130_fd_pr__pfet_01v8_lvt[id] from=150n to=444.985n
    if $mode = 0
      let fsig = 440.7e6
    else
      let fsig = 6.78e6
    end
    let lock_sin = i(vch)*sin(2*pi*fsig*time)
    let lock_cos = i(vch)*cos(2*pi*fsig*time)
    meas tran isin integ lock_sin from=150n to=444.985n
    meas tran icos integ lock_cos from=150n to=444.985n
    let isig = 2e6*sqrt(isin^2 + icos^2)/294.985n
    let vcm_sin = vcm_rel*sin(2*pi*6.78e6*time)
    let vcm_cos = vcm_rel*cos(2*pi*6.78e6*time)
    meas tran vsin integ vcm_sin from=150n to=444.985n
    meas tran vcos integ vcm_cos from=150n to=444.985n
    let vcm_ripple = 2*sqrt(vsin^2 + vcos^2)/294.985n
    if $amp = 0
      set idc_none = "$&idc"
      set vcm_none = "$&vcm_dc"
      set chain_none = "$&ichain"
      set gate1_none = "$&gate1"
      set gate2_none = "$&gate2"
    end
    let dc_na = 1e9*(idc - $idc_none)
    let vcm_shift_uv = vcm_dc - $vcm_none
    let chain_pa = 1e12*(ichain - $chain_none)
    let gate1_nv = 1e3*(gate1 - $gate1_none)
    let gate2_nv = 1e3*(gate2 - $gate2_none)
    let drift_uv_us = (gate2_nv - gate1_nv)/147.49
    if $mode = 0
      let ratio = abs(dc_na/2)/(1e3*isig/pi) + 1e-12
    else
      let ratio = abs(dc_na)/(1e3*isig) + 1e-12
    end
    let record_db = db(ratio) + $dc_over_if_db
    let vcm_ripple_mv = vcm_ripple/1000
    echo "run mode=$mode amp=$amp points=$&points dc_na=$&dc_na isig_ua=$&isig record_db=$&record_db gate1_nv=$&gate1_nv gate2_nv=$&gate2_nv drift_uv_us=$&drift_uv_us vcm_shift_uv=$&vcm_shift_uv vcm_ripple_mv=$&vcm_ripple_mv chain_pa=$&chain_pa"
  end
end
.endc

.end
