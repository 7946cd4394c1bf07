..
   ----------------------------------------------------------------------------
   design_notes.rst     design failures met on the way, with cause and fix
   ----------------------------------------------------------------------------

=====================
betsinc design notes
=====================

Each note records a first cut that failed, what caused it and what replaced
it. Every figure is from the schematic, at tt unless a corner is named.
Conversion gain and SNDR come from the chain bench (``signoff sim
signoff/betsinc.toml chain``), start-up and loop figures from the startup and
loop benches, switch, driver and follower figures from ``make blocks``, loop
gains from ``make dr7``, and bias and gm figures from DC sweeps of ``ta``
alone in plain ngspice.

1  Transconductor
=================

1.1  Gate bias from a diode-connected pseudo-resistor
-----------------------------------------------------

Two back-to-back diode-connected PMOS devices measured 2 Tohm, while the
gate of the inverter leaks about 0.7 pA. The leakage, not CH, would then set
the gate. A single long PMOS with its gate on VSS gave 12 Gohm at tt but 340
Gohm at ss_cold and 1.7 Gohm at ff_hot, and at ss_cold the gate leakage
latched CH at 26 mV in the operating point of the loop bench. The chain now
takes its gate from a replica PMOS carried by a few nA from a poly-resistor
reference, so its resistance follows UT/I.

1.2  Offset after FAST falls at ss_cold
---------------------------------------

With eight chain devices the gate leakage times the bias resistance left CH
9 mV from its fast-start value at ss_cold, which the loop removes only over
milliseconds, so the start-up bench never came within 5 mV. With the
low-threshold inverter of note 1.4, four devices measure 2.6 Gohm at tt,
6.8 Gohm at ss_cold and 0.5 Gohm at ff_hot (a DC sweep of 20 mV across the
chain), and start-up settles in 30 us at ss_cold. Eight devices reach 1.0
Gohm at ff_hot but take 1 ms to settle at ss_cold. A narrower replica with a
smaller reference current gave the same spread, so the ff_hot figure stays
below the 1 Gohm that the noise budget assumes, and is listed as pending.

1.3  Miller feedback of the IF through the gate-drain capacitance
-----------------------------------------------------------------

The first inverter had no cascode. Its gate-drain capacitance against Cc and
the gate capacitance put about 6 % of CH's IF back on the gate, which acts
as a 1 kohm load on CH at the IF. The history pole then lost about 15 dB,
and the whole chain read 11.5 dB of conversion gain. Cascodes on both sides,
biased from a poly divider, hold the input drains still; the output
resistance rose from 4.2 to 25.6 kohm.

1.4  Standard-threshold inverter at ss_cold
-------------------------------------------

The cascoded inverter of standard-threshold devices drew 34 uA at ss_cold,
1.62 V and -40 C, where the two thresholds add up to more than the supply.
Its gm fell from 15.6 mS at tt to 0.6 mS, and the chain read -26.6 dB of
conversion gain and -8.4 dB SNDR at ss_cold. Two slices of low-threshold
devices give 13.3 mS at tt with 0.25 pF of gate capacitance against 0.87 pF
before, so Cc divides the RF less, and keep the charge nodes between 0.70 V
(ss_cold) and 0.75 V (ff_hot).

1.5  Rectification of the notch tone
------------------------------------

The notch tone at 2 mV left a DC at OUT that read -48 dB in the rejection
record. The rectify bench (``make rectify``) holds CH at the precharge level,
clocks the sampler and measures the DC current into CH against the tone's own
6.78 MHz current, which it converts to the record's dB. Before the change it
split as follows at tt and 2 mV.

=============================================  ==========  ============
part                                           DC at CH    record
=============================================  ==========  ============
ta alone, LO held high (half of its DC)        -11.3 nA    -52.2 dB
ta and switches, VCM held                      -11.9 nA    -51.7 dB
as in the macro, VCM self-biased               -16.6 nA    -48.1 dB
=============================================  ==========  ============

The square-law term of the input NMOS (0.0074 A/V^2 a slice at tt, 0.013 at
ss_cold) gave two thirds of it, and the VCM replica, rectifying 6.8 mV of
dump ripple into a 43 uV drop of VCM, gave the rest. The switches and the
gate bias chain added little at tt. The NMOS cascode gate now comes from a
diode at 3.4 times a slice's current density, fed by a tenth of a slice's
PMOS. The input devices then sit at the edge of saturation at every corner,
where the loss of drain voltage as the current rises cancels the square-law
term. The VCM replica shares the cascode bias, so its rectification falls
with it. At ff_hot the gate bias chain, whose gate replica followed VCM's
ripple through its gate-bulk capacitance, moved the ta gate by 1.3 uV/us in
the tone run, about 14 nA at CH by the middle of the record's window. A 1 pF
capacitor now holds the chain's gate, and the drift is 0.07 uV/us.

The bench reads as follows with VCM self-biased, before and after.

=========  =====================  =====================
corner     before (1, 2, 4 mV)    after (1, 2, 4 mV)
=========  =====================  =====================
tt         -53.4  -48.1  -42.5    -74.8  -66.5  -59.2
ss_cold    -46.3  -40.5  -34.6    -57.2  -51.2  -45.2
ff_hot     -56.7  -52.1  -46.9    -80.4  -69.5  -63.1
=========  =====================  =====================

The residue at ss_cold is of the other sign (+6.0 nA at 2 mV), half from ta
and a third from VCM. The price is gm and output resistance, since the input
devices leave deep saturation. The chain reads 15.9 dB of conversion gain at
tt (18.3 before) and 14.2 dB at ss_cold (18.2). With its window 0.5 us after
FAST falls and a forced 20 ps step, its SNDR at ss_cold fell from 37.6 to
29.8 dB, below the 30 dB row. A fit with a drift term gave 35.2 dB there, so
most of the loss was the slower settling after FAST falls (-0.47 mV/us at
OUT over the window). With the window 1.0 us after FAST falls and a forced
10 ps step (``signoff sim signoff/betsinc.toml chain``), the chain reads
55.2, 47.8 and 37.1 dB at tt, ss_cold and ff_hot. The clocked loop gain (``make dr7``) is
26.6 dB at tt and ss_cold and 25.3 dB at ff_hot, against 27.2, 30.4 and
25.2 dB in the static loop bench, so its load resistor no longer matches at
ss_cold. The phase margin stays between 92 and 94 degrees for any resistor
from l = 1.2 to 2.8 um.

Ideas that did not hold:

- Balancing the NMOS and PMOS second-order terms. In DC sweeps of one
  slice, over every width ratio and PMOS cascode bias tried, g2/gm depended
  on the trip point alone (-0.76 /V at 0.748 V for three different sizings)
  and crossed zero near 0.785 V at tt, outside the charge-node window. The
  PMOS under its cascode sits in triode and gives only 0.84 mS of a slice's
  5.94 mS.
- A poly resistor in the PMOS source, decoupled at RF. A DC sweep with the
  source held nulled g2 at a 0.717 V trip with 52 % more gm (800 ohm, 120 um
  of PMOS a slice), but the rectified current is DC, where the resistor
  divides the PMOS share by 1 + gm R, about 4, and the cancellation is lost.
  A weak-inversion PMOS fed from a current source fails the same way, and
  needs over 300 um to match the NMOS.
- A lower tap for the NMOS cascode gate on the resistor string. It nulls the
  term at one corner only, because the best offset is 80 mV at ss_cold,
  95 mV at tt and 125 mV at ff_hot.

The diode bias overcompensates at ss 1.62 V 85 C (g2/gm of +0.66 /V against
-0.71 /V before, a DC sweep), which is not a sign-off corner, and there gm
falls from 7.3 to 6.0 mS.

Third attempt: the diode ratio from the record, not the bench. With the
diode at 3.4 times a slice's density the rejection record (``make dr1``)
read a phase-free DC at OUT of +25 uV at tt and +48 uV at ss_cold, where the
rectify bench left +1.8 and +6.1 nA at CH (VCM self-biased, 2 mV). At
ss_cold that DC is there four frames after the tone starts and then stays
between 47.2 and 48.6 uV to the end of the window, so it is rectified at
once, not a drift of the ta gate. The diode ratio moves the bench by about
the same amount at every corner, so no ratio nulls it at tt and ss_cold
together (tt near 3.5, ss_cold near 3.75).

=========  ==============  =============  =============
ratio      tt (nA)         ss_cold (nA)   ff_hot (nA)
=========  ==============  =============  =============
3.4        +1.80           +6.10          -1.29
3.6        -1.62           +2.68          -3.43
3.85       -5.41           -2.10          -5.66
4.0        -7.35           -4.24          -6.64
=========  ==============  =============  =============

A short record at a ratio of 4.0 (runs n, 0 and 180, ended at 2.45 us)
read -9 uV at ss_cold and about -13 uV at tt (runs n and 0 only, 0.2 us
before the window). Against the 3.4 record that is 4.1 uV/nA at tt and
5.6 uV/nA at ss_cold, about the 4 kohm clocked load on CH, on top of a part
that the bench does not see, +17.6 uV at tt and +13.8 uV at ss_cold. By that
fit the ratio proposed after the second attempt (3.6) would still leave
about +11 uV at tt and +29 uV at ss_cold. A ratio of 3.85 (xmbn w = 1.04 um)
puts the bench at -5.4 nA (tt) and -2.1 nA (ss_cold), and the record reads
-4.9 and -3.3 uV (banks A and B) at tt and +7.1 and +7.6 uV at ss_cold, so
the two corners lie on either side of zero. The rectify bench therefore no
longer reads the record's dB by itself: its -57.1 dB at tt and -61.3 dB at
ss_cold are the ta share, against which the record's own share is +14 to
+18 uV.

What the record's own share is not: with CH on 7 pF and 10 kohm in place of
the held source, so that CH swings 11.1 mV (tt) and 7.7 mV (ss_cold) at
6.78 MHz, the DC into the load was +1.76 and +4.27 nA, within about 0.5 nA
of the held bench once the output resistance takes its share; VPRE and the
cascode gates moved by less than 0.5 uV with the tone. It is not yet
located.

The higher ratio gives the input devices more drain voltage, so gm rises
(12.28 to 12.72 mS at tt, 7.90 to 8.29 mS at ss_cold, 7.47 to 7.92 mS at ss
85 C, in the rectify bench's operating point), the charge nodes sit 3 mV
lower, and the record's A1 rose from 15.79 to 18.01 mV at tt and from 12.76
to 15.28 mV at ss_cold. The ta draws 2.93 mW at tt against 2.92 mW in the
same bench. The loop's phase margin reads 92.8, 92.2 and 93.6 degrees at tt,
ss_cold and ff_hot, and start-up 9.9, 30.0 and 9.9 us. The chain at ss_cold reads
15.7 dB of conversion gain (14.1 before) and 48.8 dB SNDR (47.8), and the
clocked loop gain at ss_cold 24.75, 27.9 dB (``make dr7``).

1.6  Series capacitor and the trip replica
------------------------------------------

With ta's output DC-coupled to the sampling switch, the LO-high gating's DC
term put about half of ta's IF-band current on CH, with its flicker noise
and the notch tone's rectified DC. A 5 pF kit MIM (Cs) now sits between ta's
output (TAO) and IOUT, and the gate chain senses TAO, so no bias loop needs
CH. Against TAO's own 3.5 to 8 kohm, Cs alone would pass T = x^2/(1 + x^2)
of 0.012 at tt and 0.06 at ss_cold. A 2 kohm kit resistor from TAO to a
quarter-slice inverter with its input on its output, at the same trip point
as ta, holds TAO near 1.55 kohm at the IF and carries almost no DC. It costs
about 0.25 mW at tt and 3 % of the RF current. A shunt to VCM would need no
extra replica, but VCM carries the dump current's IF ripple, which the shunt
would put on TAO.

The chain's input is a pin of its own (FB), tied to TAO at the top level, so
that the loop bench opens the loop between two nets of the bench and the
cell holds no probe source.

1.7  Dump current's return through VCM
--------------------------------------

With Cs in place the model read 2.25 to 2.73 dB above the chain, because it
took ta's charge per LO cycle from gm into a held CH with the LO held high.
While the LO runs, the dump switch carries the opposite of CH's IF current
into VCM, whose replica presents about 1.5 kohm at 1 MHz, so VCM moves by
about 6 mV at the IF for 2 mV at the pin. IOUT and Cs, switched between CH
and VCM, act as a conductance of about 0.23 mS between the two nodes, so
VCM's IF voltage, which opposes CH's signal, is carried back to CH. With CH held, a
clocked run delivers 0.74 of the gated gm at tt, and 0.999 when VCM is held
by a source (records, section 11.7). The model bench now measures that
commutation share in a clocked run of the front end, and the model
multiplies the charge per LO cycle by it.

The held runs put the loss at 2.6 to 2.9 dB of conversion gain over the
sign-off corners. In the same run an ideal 1 kohm or 250 ohm from VCM to
its own level raised the share to 0.87 or 0.94. The dump replica on VCM is
therefore half a slice, as VPRE's is, rather than an eighth. It reads 354
ohm at 1 MHz at tt and the share 0.90 to 0.93, for 0.4 mW more at tt. With
the main inverter's cascode bias chosen for gm this brings the noise
estimate within 14 dB at every corner and temperature (records, section
16).

2  LO driver
============

2.1  Crossing below the switch threshold
----------------------------------------

Balanced chains crossed near VDD/2, below the switch threshold (75 % of the
supply at tt), so both switches were off for 17 to 38 ps. A skewed driver
then gave 27 ps of make-before-break overlap at tt, but 41 ps at ff_hot and
a 19 ps gap at ss_cold, since the threshold moves from 63 to 91 % of the
supply over the corners.

2.2  Overlap shorts CH to VCM
-----------------------------

The 27 ps overlap connected CH to VCM through two 50 ohm switches twice per
LO period, a leak of about 240 uS, or 4 kohm, on CH. The clocked gate-step
run read a loop gain of 32.6 where the switched loads alone allow about 90,
and the chain read 15.2 dB of conversion gain. The drivers are balanced
again, which leaves a gap of 16 to 34 ps at tt; the transconductor current
then charges IOUT briefly, and that charge is shared onward, not lost.

2.3  Dummy switch against the notch tone's DC
---------------------------------------------

A shorted 16 um LVT dummy on CH, gated by LON, was to take up the sampling
switch's channel charge and with it the DC that the notch tone leaves
through the switch pair. At ff_hot sample 2 it took 14 uV off that DC, but
at samples 1 and 3 it added 1.3 to 3.2 uV, so the rejection rows read -49.02
to -48.60 dB there (CI run on 68ffb05, schematic blocks, extracted bank,
mismatch; records section 22.5). Its share follows the sample's draw: it
cancels one large charge against another. It was taken out.

2.4  Capacitance at IOUT against the notch tone's DC
----------------------------------------------------

1 pF from IOUT to VSS lowered the notch tone's DC at ff_hot to a third, but
IOUT then carries charge between CH and VCM every LO half cycle, a
switched-capacitor leak of about 2.3 kohm. A1 halved, the rejection rows
moved by 0.6 dB at most and stayed past -50 dB, the gain at tt fell to
10.99 dB and the noise estimate at ss_cold and 85 C rose to 19.19 dB
(``signoff sim`` runs on a copy of commit d82d75d, schematic blocks,
extracted bank; records section 22.8). It was not taken. On the steering
bench no sampling-switch width from 24 to 96 um, and no PMOS beside each
switch, lowers the DC at ff by more than a seventh (records section 22.7).
No mend at the source is known, so the rejection rows stand unmet at ff_hot.

3  Output follower
==================

A native follower of w = 10 um gave a gain of 0.853 at ss_cold, limited by
its output conductance. At w = 40 um in moderate inversion it reads 0.878.
Lengthening it to 0.9 um instead moved it into the model bin above 0.6 um,
whose threshold is 0.2 V higher, and put the sink in triode.

4  Sequencer views
==================

- An input bridge with a gap between in_low and in_high passed X while CLK8
  rose, and Icarus took both 0 to X and X to 1 as rising edges, so the
  design stepped twice per clock. Both thresholds are now 0.9 V.
- The default d_cosim delay of 1 ns put the rotation edges outside the LO
  high half. It is 100 ps.
- abc chose a low-power isolation cell; the low-power and probe cells are
  excluded from mapping.
- Icarus runs once per ngspice session: after reset a second transient keeps
  the outputs dead. Each run of a rejection record is therefore its own
  ngspice session, started by the record command.
- The stock OpenROAD flow (``make flow``), timed after routing with the
  kit's ss_n40C_1v60 Liberty and a 5 % derate, puts the outputs 1.76 ns
  (ROT) to 2.26 ns (FAST) after the CLK8 edge, against the 1.3 ns end of
  the output window. The path holds 0.62 ns of clock tree (two clkbuf_16
  levels), 0.83 ns of clock-to-output for ROT (dfrtp_1) or 1.36 ns for FAST
  (dfstp_1, a set flip-flop), and 0.30 ns of port buffer. In OpenSTA a
  dfrtp_1 into 25 fF takes 0.96 ns in that Liberty with an ideal clock of
  0.1 ns slew, which leaves about 0.19 ns for the whole clock path once
  derated. Flow runs with DONT_BUFFER_PORTS = 1 left the worst slack at
  -1.00 ns, and with CLK8 also skipped by CTS (0.36 ns of latency) ROT
  missed by 0.36 ns and FAST by 0.92 ns. Synchronously reset output
  registers (dfxtp_4) reached -0.32 ns with the stock tree and no port
  buffers, but then the outputs no longer clear when RSTN falls, which the
  self-checking testbench requires.
- That Liberty is far slower than the transistor-level record of ``make
  dr11``, where the sequencer as kit cells and swdrv together put the ROT
  edges 0.30 to 0.34 ns (tt) and 0.45 to 0.57 ns (ss_cold) after CLK8. The
  same OpenSTA case gives dfrtp_1 alone 0.48 ns at tt_025C_1v80 and 0.96 ns
  at ss_n40C_1v60.

- The ROT phases are therefore retimed by swdrv on the first LO fall while
  CLK8 is low (records, section 17), so neither the place nor the skew of
  a rotation edge depends on the routed logic. The output constraint ends
  at that LO fall less 0.2 ns for the stage, 10.17 ns after the CLK8
  edge, and begins at the edge itself. RD, PRE and FAST are not retimed
  and hold the same bound, half a slot from every ROT edge. The routed ROT
  outputs arrive 2.08 ns after CLK8 at the slow view and 0.69 ns at the
  fast one, with 7.99 ns of setup slack, and the flow's worst setup path
  is now RSTN's one-LO-cycle bound (2.29 ns of slack).
- The first strobe was a three-input NAND of LON and both latches driving
  the stages' 16 pull-up gates. It opened 0.13 ns after LON rose and the
  stages' minimum devices added 0.3 ns more, so at tt the gates rose
  0.75 ns into the 1.15 ns LO low. The enable is now formed in LO high and
  the strobe is a two-input NAND, which brought the rise to 0.42 ns at tt
  and 0.75 ns at ss_cold.
- A static LO never opens the strobe, so benches that hold LO at 0 (the
  capacitances and the model's static deck) left the stages in whatever
  state the operating point found, and ``.nodeset`` did not steer it
  reliably (all sixteen capacitors on CH in one probe). Those benches hold
  the strobe's two nets open with sources.
- The first retiming stages kept their phase with a weak keeper, and the
  LO latches had keepers and output inverters of their own. With them
  swdrv held 182 devices against 84 before, and a trim job at tt took 43
  core-minutes against 33 on the earlier cells (bench times of ``signoff
  sim``), which counted over every bench put CI near its 120 minutes. The rotation stages now hold their phase
  on the driver's gates for the 17 ns between strobes, and the LO latches,
  driven again every LO cycle, for half of one; swdrv holds 140 devices.

5  Benches and measurement
==========================

- At ngspice's default tolerances the rectify bench moved the ta gate by up
  to 1 uV between runs, 12 nA at the output, so the DC of the 1 mV tone read
  near zero. The bench sets reltol to 1e-7 and vntol to 0.1 nV, and trtol to
  1e7 so that every run keeps the same 10 ps steps. An abstol of 1 fA failed
  the operating point at ss_cold, which fell back to a latched gate.

- The peak-to-peak RF at the pin read 2.2 mV for a 2 mV source, because the
  sampler kicks LO back onto RFIN. The pin amplitude is now taken by lock-in
  at LO + 1 MHz over one IF period, which rejects the kickback exactly.
- ngspice writes a breakpoint's time twice; the wrdata reader refused the
  file. It now keeps the later row and still refuses time that goes back.
- A start-up run that never entered the 5 mV band printed no figure. It now
  prints its own length, a lower bound above the limit.
- The power bench with the gate-level sequencer ran past 30 minutes for
  0.6 us. It now averages one frame, which holds every phase once.
- With the series capacitor the trim bench stopped at its leakage
  measurement: CH's kicked decay departed from one exponential by 10 %,
  because CH first shares the kick with Cs, whose own side settles in about
  eight LO cycles, before the slow decay (0.962 a cycle at tt). The fit now
  starts 24 cycles after the kick and takes 40 cycles of the slow decay,
  which is the leakage that the IF sees.

6  Rejection record
===================

- The first record checked the buffered ROT and RD gates and refused every
  tt record at 0.33 ps, although the three runs took the same 339,333
  timepoints, equal to 2e-18 s. The gates move with what their switches
  carry, so their edges shift with the tone. The record now checks the
  sequencer's outputs, where d_cosim's timing shows (equal to 0.000 ps),
  and prints the gate shift as gate_edge_shift_ps.
- Corner headers for the recorded runs first stood in benches/corners/.
  Every deck that included a file from benches/ then read the kit's
  relative corners/tt.spice from that folder, loaded the models twice and
  stopped on the MIM capacitor's parameters. The headers are now in
  benches/headers/.
- The trim procedure's linear search, on a sample whose residue was
  already -106 dB, moved three codes of bank B for a predicted -116 dB,
  and the whole model read -95 dB. The bits of one code differ (11.6, 21.7
  and 41.6 fF with their switches), so the 4 to 3 step is 8.2 fF and not
  11.6 fF. The procedure now takes the bit values, checks its choice with
  the whole model, and keeps the present codes unless the model improves.
- The model core took h = 1, where all charge stays on CH until a rotating
  capacitor takes it, so the banks mirror each other and a capacitor error
  reads about 20 dB deep. The transistor record with bank A capacitor 2
  three codes high read -52.5 dB against -72.6 dB (``make dr3``), because
  CH's clocked load drains the history within a frame. The trim bench still
  passes h = 1; its leakage comes with the model bench's block parameters.
- A forced step under 10 ps stops the record and the chain at 1.57638 us
  with a timestep too small, where the end of an LO edge falls 6e-24 s from
  a forced step. The record runs at 10 ps, and the chain's step pair is
  12.5 and 10 ps.
- With the LO + 1 MHz reference at 0.5 mV the per-sample residues at
  ss_cold moved by about 3 uV at 1 MHz, which looked like a window still
  settling. The reference and the notch tone mix to 1 MHz at CH, and two
  samples per bank do not average that out. At 0.1 mV the samples are
  flat within -80 dB of A1 (records, section 13), and the record now runs
  at 0.1 mV.
- At 15 ps the record's runs parted by 11 ps at ff_hot sample 2 on the
  trial gm bias of ta, and at 10 ps by 0.645 ps at tt sample 3 in CI, with
  the same number of timepoints. The truncation test chose some steps
  (6 to 7 ps among the forced 10 ps ones), and those moved with the tone
  from its start, so every record's grids parted by 3e-5 to 1 ps and the
  edge check passed or failed by chance. xtrtol is now 0.7/reltol, so no
  step is cut, and the runs keep one grid (records, section 15).
- The half-step proof record stopped at 2.78397 us at 7.5 and 7.4 ps with
  the truncation test, and at 7.5 ps without it, with a timestep too small
  beside an LO edge; with CLK8 1 ps late it stopped at 0.553 us. At 5, 7
  and 8 ps it ran to its end, so the record runs at 14 ps and its proof at
  7 ps.
- To cut CI's time the record went to a forced 28 ps step. It held at tt
  but read ss_cold sample 2 5 dB deeper than at 14 ps, with A1 1.6 % off.
  At 20 ps it read ss_cold 1.6 to 2.0 dB shallower, and 10 ps stops at
  1.918 us with a timestep too small at the strobe latch of swdrv, so the
  record keeps 14 ps (records, section 19).
- The first shorter record ended at 2.75 us, which left the A1 fit seven
  samples, and the record refuses a sine fit on fewer than eight. It ended
  at 2.9 us, and ends at 2.31 us since reset closes the bank switches and
  FAST falls four frames earlier (records, section 19.9).
- A trial of that change released reset 33 slots, not a whole number of
  frames, before the earlier timing, which turned the notch tone against
  the frames and read the records up to 3.7 dB deeper. Benches keep the
  tone in the same phase to each frame by moving reset by whole frames
  against FAST.

7  Bank layout
==============

The bank is drawn by ``layout/bank.tcl`` on the kit's Magic generators
(cap_mim_m3_1 and nfet_01v8_lvt). ``make layout`` writes it to build/bank/,
and ``signoff run signoff/bank.toml`` extracts it with capacitance only and
signs it off alone. It measures 175 by 136 um. ``doc/bank_layout.png`` is
drawn from the GDS by ``make bank-picture`` (layout/plot_bank.py).

7.1  Floorplan
--------------

The 32 unit MIMs (11.03 um) of the eight capacitors stand in 4 rows of 8
columns at a pitch of 18 by 13 um, inside a ring of 28 dummies whose top
plates are tied to their bottom plates on VSS, so LVS drops them. Row 0
holds capacitors 0 to 7 and row 1 the same shifted by four. Rows 3 and 2 are
rows 0 and 1 turned by 180 degrees, so the four units of every capacitor
share the array's centre, and every capacitor has one unit in each row.

The bottom plates form one metal3 sheet on VSS, which also lies under the
top-plate wiring. Each top plate leaves to the left into a channel beside
its column, where four metal4 wires run down with row 0 nearest the column,
so no wire crosses another. A 0.3 um VSS shield separates neighbouring
wires, and each capacitor owns one wire of each length. Below the array
eight metal3 buses of equal length, each with a VSS shield below it (the
sheet lies above bus 0), collect the wires, and metal4 drops of one length
take bus k to slice k. A slice under each column holds ROT (w = 12 um), RD
and PRE (w = 2 um), the three trim switches (w = 1 um) and the 10, 20 and
40 fF trim units beside them. CH, CB and VPRE are metal2 rails along all
slices, reached by the same stripe and via in every slice, with a VSS rail
on each side of CB, and a p-tap strip ties the substrate to VSS in each
slice.

7.2  Wiring capacitance
-----------------------

The extraction (signoff/bank.toml, check pex, extracted layout) gives each
capacitor's node the wiring below.

==========================  ===========================
part                        capacitance
==========================  ===========================
capacitors 0 to 6           160.0 to 160.2 fF each
capacitor 7                 159.1 fF
of which to VSS             139 to 140 fF
to CH, CB and VPRE          5.6 fF (2.6 fF to CH)
to the other capacitors     8.1 fF (3.0 fF to any one)
CH and CB, per bank         51 fF and 37 fF
CB to CH, CB to VPRE        0.54 fF and 0.50 fF
whole cell (wiring_fF)      1497 fF
==========================  ===========================

The macro's capacitance .ac (``python -m betsinc.capacitance`` as ``make
dr26`` runs it, on ta, lodrv, swdrv, sf and build/extracted/bank.spice, header
tests/cases/header_ss_cold.spice) reads 1223.4 fF per rotating capacitor at
typical and code 4, against 1066.1 fF with the schematic bank, and 1363.9 fF
at ss_cold. Capacitor 7 reads 440 to 770 ppm below its bank's mean. Those
runs predate the VSS rails beside CB (7.4). With them, the same command on
the extracted bank with the tt header and no mismatch reads 1225.4 fF per
rotating capacitor at code 4, capacitor 7 635 ppm below its bank's mean.

7.3  Residue of the bank alone
------------------------------

The bench bankcap (python/betsinc/bankcap.py) measures each capacitor with
its ROT closed and the others open, and each trim bit, by .ac at 1 MHz from
CH on the extracted bank with mismatch. It chooses codes on the typical
header with the sample's seed and scores them at its own corner.
``signoff run -j 2 signoff/bank.toml`` (52 s, with the VSS rails beside
CB) gave the residues below against the limit of -50 dB.

=========  ======  ============  ==========  =================
corner     sample  untrimmed dB  trimmed dB  codes 0 to 7
=========  ======  ============  ==========  =================
tt         1       -78.7         -83.2       3 3 3 3 3 4 2 4
tt         2       -79.0         -85.3       3 3 3 3 3 4 2 4
tt         3       -81.1         -86.8       4 4 4 3 5 3 4 4
ss_cold    1       -79.1         -76.2       3 3 3 3 3 4 2 4
ss_cold    2       -79.4         -77.3       3 3 3 3 3 4 2 4
ss_cold    3       -81.1         -77.9       4 4 4 3 5 3 4 4
ff_hot     1       -78.2         -95.2       3 3 3 3 3 4 2 4
ff_hot     2       -78.5         -89.6       3 3 3 3 3 4 2 4
ff_hot     3       -80.8         -87.3       4 4 4 3 5 3 4 4
=========  ======  ============  ==========  =================

At ss_cold the codes chosen at typical leave more than code 4 does, because
the ss process moves the draw (``draw-ss-cold`` in signoff/pending); the
row is met with 26 dB to spare.

The capacitors match to about 0.1 % and a code step is 1 % (12.7, 24.7 and
46.6 fF per bit at tt with the switch), so trim gains little and its codes
wander. The MIM mismatch of four 11 um units is about 0.02 %, so the samples
differ little and the residue is mostly the wiring's. The search weighs the
seven notches as trim.py does (the first at 1, the others at 0.01) with its
-120 dB floor per code step.

7.4  Design failures
--------------------

- The kit's Magic search path holds an SRAM cell named bank, which the
  script loaded and extended. The script now searches its own folder only.
- The first routing took every top plate up to its own metal5 line over the
  array. The lines ran over other capacitors' plates and beside each other,
  which gave 239 to 249 fF of wiring per capacitor and up to 50 fF between
  two capacitors (183 to 188 fF with each line stopped at its own unit).
  Metal4 channels with VSS shields and shielded buses cut this to 158 fF and
  3 fF.
- The shields below bus 7 came within 0.8 um of the 40 fF trim units, where
  capm.11 needs 1.34 um of unrelated metal3, and the metal4 pads of the
  wire-to-bus vias came within 0.2 um of the shields (met4.2). The trims
  moved down, and those vias use the 0.4 um wire as their metal4.
- The drops had lengths in steps of 2 um, about 0.1 fF a step, a slope of
  0.8 fF from capacitor 0 to capacitor 6. All drops now reach bus 0. Bus 0,
  with no shield above it, read 4.8 fF low until the sheet was drawn over it.
- The macro's trim procedure, run with an ideal partner bank, made the
  bank's own residue worse (-68.1 dB to -60.3 dB at tt sample 1, metal5
  routing), because the macro's notch depends on each slot's difference
  between the banks. bankcap searches all code sets on the bank's own
  moving average instead. On the first notch alone that search nulled it at
  typical (-110 dB) by moving codes three steps, and the other notches now
  keep the codes closer.
- ngspice's notes on stderr split a printed capacitance when both streams
  shared one log, and ss_cold sample 1 lost a probe. Stderr now has its own
  file.

- CB ran on metal2 between the VPRE and CH rails, 9.4 fF to each per bank.
  OUT's samples then carried CH, whose 6.78 MHz beat of the notch tone the
  bank rate takes to DC past the FIR notch. The untrimmed bench at tt with
  no mismatch (``signoff sim signoff/betsinc.toml untrimmed --corner tt
  --samples 0``, extracted bank) read -47.0 and -46.7 dB, against -67.1 and
  -70.6 dB on the schematic bank, and the record command with the 180 and
  270 degree runs on the same cells put it in the alias (-46.2 dB for both
  banks, phase-free DC -5.1 and -3.6 uV). Moving the CB to CH capacitor to
  VSS in that netlist gave -55.4 and -55.5 dB. A VSS rail now runs on each
  side of CB (CB to CH 0.54 fF, CB to VPRE 0.50 fF), and the record reads
  -56.6 dB for both banks (records, section 4).
- What the shields leave is the capacitance from each capacitor's node to
  CH, 2.6 fF, of which the ROT switch's own source and drain stripes give
  1.98 fF (the generator's 12 um device extracted alone). While a bank is
  read out its eight capacitors are joined to CB, so CB keeps 8 x 2.6 fF
  over the 13.8 pF of the joined node, about 1.5e-3, of CH's voltage when RD
  falls. In the record on the new cells, moving those capacitors to VSS on
  both sides took 28 uV out of the residue (-58.2 and -57.3 dB), and moving
  the 1.36 fF from each capacitor to CB took 11 uV (-57.2 and -57.6 dB). A
  T-switch for ROT, two devices in series with the middle node to VSS while
  open, would isolate CH from the capacitors; it is not built.

The layout fault in tests/faults/bank_unit_miswired.patch runs one unit's
top plate on to its neighbour's wire. LVS refuses it with 31 MIM groups
against 32 in the schematic.
