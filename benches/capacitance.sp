betsinc rotating capacitors, effective values by .ac
* -----------------------------------------------------------------------------
* capacitance.sp       each rotating capacitor seen from CH
* -----------------------------------------------------------------------------

* corner and cells, written by the trim command; the macro is instanced as in
* the record, so the kit draws the same mismatch for every capacitor
.include setup.spice

.param flo=433.92e6
.param fprobe=1e6
.param vcharge=0.72
.param probe=-1
.param trim_state=0

* static phases in place of the sequencer: ROT of capacitor probe closed
* (bank A 0 to 7, bank B 8 to 15), every other switch open
.subckt sequencer CLK8 RSTN
+ ROTA0 ROTA1 ROTA2 ROTA3 ROTA4 ROTA5 ROTA6 ROTA7
+ ROTB0 ROTB1 ROTB2 ROTB3 ROTB4 ROTB5 ROTB6 ROTB7
+ RDA RDB PREA PREB FAST VDDD VSS
vrota0 ROTA0 VSS {probe == 0 ? vdd : 0}
vrota1 ROTA1 VSS {probe == 1 ? vdd : 0}
vrota2 ROTA2 VSS {probe == 2 ? vdd : 0}
vrota3 ROTA3 VSS {probe == 3 ? vdd : 0}
vrota4 ROTA4 VSS {probe == 4 ? vdd : 0}
vrota5 ROTA5 VSS {probe == 5 ? vdd : 0}
vrota6 ROTA6 VSS {probe == 6 ? vdd : 0}
vrota7 ROTA7 VSS {probe == 7 ? vdd : 0}
vrotb0 ROTB0 VSS {probe == 8 ? vdd : 0}
vrotb1 ROTB1 VSS {probe == 9 ? vdd : 0}
vrotb2 ROTB2 VSS {probe == 10 ? vdd : 0}
vrotb3 ROTB3 VSS {probe == 11 ? vdd : 0}
vrotb4 ROTB4 VSS {probe == 12 ? vdd : 0}
vrotb5 ROTB5 VSS {probe == 13 ? vdd : 0}
vrotb6 ROTB6 VSS {probe == 14 ? vdd : 0}
vrotb7 ROTB7 VSS {probe == 15 ? vdd : 0}
vrda RDA VSS 0
vrdb RDB VSS 0
vprea PREA VSS 0
vpreb PREB VSS 0
vfast FAST VSS 0
.ends sequencer

* swdrv retimes the phases on an LO strobe, which a static LO never opens,
* so the strobe is held open and the stages pass the static phases.
vstrobe  xdut.xsw.stb  0 {vdd}
vstroben xdut.xsw.stbn 0 0

* supplies and static inputs
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vlo lo 0 0
vclk clk8 0 0
vrst rstn 0 {vdd}
vrf rfin 0 0

* trim pins: trim_state 0 opens every unit, 1 to 3 close bit 0 to 2 of
* every capacitor
.include trim.spice

* CH held at the charge nodes' level, AC current read through the source
vprobe xdut.ch 0 dc {vcharge} ac 1

cload out 0 2p

.control
foreach state 0 1 2 3
  alterparam trim_state = $state
  foreach capacitor -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam probe = $capacitor
    reset
    ac lin 1 1meg 1meg
    let capacitance = -imag(i(vprobe))/(2*pi*1e6)
    echo "probe $state $capacitor"
    print capacitance
    destroy all
  end
end

* the first state again, to show the mismatch draw is kept
alterparam trim_state = 0
alterparam probe = 0
reset
ac lin 1 1meg 1meg
let capacitance = -imag(i(vprobe))/(2*pi*1e6)
echo "probe again 0 0"
print capacitance
.endc

.end
