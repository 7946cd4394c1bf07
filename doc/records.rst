..
   ----------------------------------------------------------------------------
   records.rst          results of recorded runs outside sign-off
   ----------------------------------------------------------------------------

=================
betsinc records
=================

These runs are make targets or plain ngspice runs outside the sign-off
configuration. Every figure is from the schematic (no block is drawn yet),
with the kit's combined models, one thread, no mismatch, except section 6,
whose capacitances carry one fixed-seed sample. Their ss and ff runs
take the kit's ss and ff sections, whose resistors and capacitors are
nominal, while the sign-off corners ss_cold and ff_hot move those too.

1  Clocked bias-loop gain (``make dr7``)
=========================================

The whole macro runs with its sequencer in d_cosim and no RF. A 2 mV step on
the RF source at 1.6 us moves the transconductor gate, and CH is averaged
over one frame before the step and one frame 0.5 us after it. The static
bench ``loop`` then takes the kit resistor that gives the same gain.

The table lists the two runs made at tt.

.. list-table::
   :header-rows: 1

   * - Run
     - Gate step (mV)
     - CH step (mV)
     - Clocked gain
     - Static gain after matching
   * - LO driver with 27 ps overlap
     - 1.237
     - -40.3
     - 32.6 (30.3 dB)
     - 30.3 dB, resistor l = 0.95 um
   * - LO driver with a 16 to 34 ps gap (now)
     - 1.231
     - -46.6
     - 37.9 (31.6 dB)
     - 31.6 dB, resistor l = 1.35 um

The clocked gain of the last run is gm/2 into about 4 kohm. The switched
loads alone (rotation 17.7 kohm, IOUT dumping 28 kohm, the output resistance
during LO high) would allow about twice that. The remaining load is not yet
explained, and it limits the conversion gain.

The same run at the other corners (``make dr7 CORNER=ss_cold`` and
``CORNER=ff_hot``) is compared below with the loop bench's static gain at
the sign-off corners, with the resistor of l = 2.8 um.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gate step (mV)
     - CH step (mV)
     - Clocked gain
     - Static gain (loop bench)
   * - tt
     - 1.667
     - -45.2
     - 27.1 (28.7 dB)
     - 28.7 dB
   * - ss_cold
     - 1.690
     - -51.9
     - 30.7 (29.7 dB)
     - 30.7 dB
   * - ff_hot
     - 1.623
     - -35.1
     - 21.7 (26.7 dB)
     - 26.3 dB

The static decks stayed within 1.0 dB of the clocked gain at every corner
with the first transconductor. After the cascode bias change (design notes,
section 1.5) the same runs read a clocked gain of 26.6 dB at tt and ss_cold
and 25.3 dB at ff_hot, against 27.2, 30.4 and 25.2 dB in the loop bench, so
the static load no longer matches at ss_cold (3.8 dB). The phase margin stays
between 92 and 94 degrees for every load resistor from l = 1.2 to 2.8 um, so
the loop row does not depend on the match.

2  Transconductor noise and bias (plain ngspice)
================================================

A .noise run of ``ta`` with ``lodrv`` as in the loop bench (LO held high, CH
loaded as there, sparse solver) refers the noise at CH to the 50 ohm source.
The equivalent noise resistance, less the source, is given below at tt.

.. list-table::
   :header-rows: 1

   * - Frequency
     - 100 kHz
     - 1 MHz
     - 10 MHz
     - 100 MHz
     - 400 MHz
   * - Rn (ohm)
     - 3050
     - 1590
     - 495
     - 193
     - 189

Flicker noise dominates the IF band, so a noise estimate that takes Rn near
434 MHz reads low. The gate bias chain, swept by 20 mV around CH, measures
2.6 Gohm at tt, 6.8 Gohm at ss_cold and 0.5 Gohm at ff_hot.

3  Block benches (``make blocks``)
==================================

Each block bench runs at tt (1.8 V, 27 C), ss (1.62 V, -40 C) and ff (1.98
V, 85 C). Overlap is the time both LO switches stay above their threshold;
a negative value is a gap.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - lodrv overlap, worst and best edge (ps)
     - -16 / -34
     - -83 / -93
     - 11 / -19
   * - lodrv switch resistance at 0.85 V (ohm)
     - 50
     - 716
     - 32
   * - lodrv IOUT capacitance (fF)
     - 81
     - 86
     - 75
   * - lodrv power (mW)
     - 0.42
     - 0.32
     - 0.60
   * - swdrv ROT delay (ps)
     - 136
     - 184
     - 112
   * - swdrv readout delay (ps)
     - 162
     - 222
     - 132
   * - sf gain over 0.55 to 0.85 V
     - 0.883
     - 0.878
     - 0.892
   * - sf settling of 0.15 V to 0.1 % (ns)
     - 7.1
     - 6.4
     - 7.7
   * - sf power (mW)
     - 0.24
     - 0.19
     - 0.28

The lodrv switch resistance at ss_cold shows that the top of the VCM +/- 0.15
V window has no overdrive there; the item stands in the pending list.

4  Rejection records without mismatch
=====================================

A record is three ngspice sessions from one reset (``make dr1``, ``make
level``, ``make floor``, ``make dr3``, with ``CORNER=ss_cold`` for the slow
corner). Every run uses a forced 10 ps step and the Newton tolerances of
``benches/record.sp``, and the record refuses runs whose sequencer edges
differ by more than 0.1 ps. ``--opposite`` adds runs at 180 and 270 degrees,
whose half differences give the alias alone. The rest of the residue is the
DC that the tone leaves whatever its phase. It is given in the table as the
mean of its in-phase and quadrature parts, at OUT before Cb.

The table lists the records made so far, every code at 4.

.. list-table::
   :header-rows: 1

   * - Circuit, corner, tone
     - A1 (mV)
     - Rejection A / B (dB)
     - Alias alone A / B (dB)
     - Phase-free DC A / B (uV)
   * - first landing, tt, 2 mV
     - 20.73
     - -48.0 / -48.0
     - -78.9 / -75.1
     - -57.0 / -55.9
   * - cascode bias from a diode, tt, 2 mV
     - 15.79
     - -53.2 / -52.5
     - -76.6 / -81.5
     - +25.4 / +26.6
   * - cascode bias from a diode, ss_cold, 2 mV
     - 12.76
     - -44.6 / -44.3
     - -65.1 / -63.0
     - +48.2 / +48.5
   * - cascode bias from a diode, tt, 1 mV
     - 7.90
     - -59.8 / -58.4
     - -76.8 / -81.7
     - +6.2 / +6.9
   * - diode at 3.85 times the density, tt, 2 mV
     - 18.01
     - -67.1 / -70.6
     - -83.5 / -88.0
     - -4.9 / -3.3
   * - diode at 3.85 times the density, ss_cold, 2 mV
     - 15.28
     - -59.6 / -58.5
     - -68.0 / -66.3
     - +7.1 / +7.6

The first record ran at the solver's default tolerances with ``.option
xtrtol=7``. Every run of every record took the same number of timepoints
(339,333 at tt, 340,353 at ss_cold), its sequencer edges agreed to 0.000 ps,
and the tone source read 0.000 uV before its start. The buffered ROT and RD
gates move by 0.24 to 0.34 ps with a 2 mV tone, because their switches carry
it. That is part of the circuit's response and is printed as
gate_edge_shift_ps.

With the cascode bias from a diode, the DC changed sign and fell by 7 dB at
tt, and the record meets -50 dB there with no mismatch. At ss_cold it is the
DC, not the alias, that misses: 48 uV at OUT in both tone runs adds about
68 uV to the residue, where -50 dB of A1 is 40 uV, and the alias alone reads
-63 to -65 dB. This was the second of three attempts on
the rejection rows.

The third attempt raised the diode to 3.85 times a slice's current density
(xmbn w = 1.04 um in place of 1.18 um, cells/ta.spice; design notes,
section 1.5), chosen from the records at 3.4 and short records at 4.0
rather than from the rectify bench, which misses a part of the record's DC.
``make dr1`` and ``make dr1 CORNER=ss_cold`` read -67.1 / -70.6 dB at tt and
-59.6 / -58.5 dB at ss_cold without mismatch, the phase-free DC lies on
either side of zero (-4.9 / -3.3 uV at tt, +7.1 / +7.6 uV at ss_cold), and
at ss_cold the alias alone (-68.0 / -66.3 dB) is now comparable with the DC.
Every run took the same timepoints as before (339,333 at tt, 340,353 at
ss_cold), with sequencer edges equal to 0.000 ps. A1 rose with gm, from
15.79 to 18.01 mV at tt and from 12.76 to 15.28 mV at ss_cold. No ff_hot
record and no record with mismatch has been made with this circuit.

With the drawn bank the records run on its extraction. The untrimmed bench
at tt with no mismatch (``signoff sim signoff/betsinc.toml untrimmed --corner
tt --samples 0``) read -47.0 and -46.7 dB (A1 18.04 mV, 339,332 timepoints
in each run, edges equal to 0.000 ps), and the record command with
``--opposite`` on the same header and cells gave an alias alone of -46.2 dB
for both banks and a phase-free DC of -5.1 and -3.6 uV. CB's rail lay beside
CH's (design notes, section 7.4). After VSS rails were drawn beside CB, the
record command on the new extraction (tt, no mismatch) read -56.6 dB for
both banks (A1 18.08 mV). Records on copies of that netlist with some
coupling capacitors moved to VSS place the rest:

.. list-table::
   :header-rows: 1

   * - Extracted bank, tt, 2 mV, no mismatch
     - A1 (mV)
     - Rejection A / B (dB)
     - Residue A (uV, in phase + quadrature)
   * - CB beside CH and VPRE (first drawing)
     - 18.04
     - -47.0 / -46.7
     - 67.6 + 44.5j
   * - the same, its 9.4 fF from CB to CH taken from CB to VSS
     - 18.09
     - -55.4 / -55.5
     - -28.4 + 11.5j
   * - VSS rails beside CB
     - 18.08
     - -56.6 / -56.6
     - -22.6 + 14.3j
   * - the same, each capacitor's 1.36 fF to CB split into one to VSS on
       either node
     - 18.10
     - -57.2 / -57.6
     - -24.7 + 3.1j
   * - the same, each capacitor's 2.6 fF to CH split into one to VSS on
       either node
     - 18.09
     - -58.2 / -57.3
     - 4.3 + 21.8j

At ss_cold the untrimmed bench with no mismatch (``signoff sim
signoff/betsinc.toml untrimmed --corner ss_cold --samples 0``, VSS rails
beside CB) reads -57.8 and -56.8 dB, A1 15.06 mV, residues 1.2 + 19.4j and
2.5 + 21.6j uV, against -59.6 and -58.5 dB on the schematic bank. Every run
took 340,350 timepoints with its edges equal to 0.000 ps.

5  Floor of the record
======================

A floor record carries the notch tone at 2 uV through the same source. The
rectified part then falls by 60 dB, while the alias keeps its level relative
to A1, so the floor record reads the alias plus whatever the solver adds.
The table gives the records made at the default Newton tolerances (reltol
1e-3, trtol 7), at reltol 1e-6 with trtol 7000 (the record's setting), and
once at reltol 1e-7 with trtol 70000, all with the first landing's
transconductor, and then the record's setting with the present one.

.. list-table::
   :header-rows: 1

   * - Circuit, tolerances
     - tt, A / B (dB)
     - ss_cold, A / B (dB)
   * - first landing, reltol 1e-3
     - -53.4 / -57.5
     - -71.2 / -72.5
   * - first landing, reltol 1e-6
     - -74.0 / -89.5
     - -82.0 / -73.9
   * - first landing, reltol 1e-7
     - -83.2 / -75.5
     - not run
   * - cascode bias from a diode, reltol 1e-6
     - -90.6 / -83.4
     - -64.9 / -62.9
   * - the same with the KLU solver
     - -81.6 / -79.3
     - not run
   * - attempt 3 (diode at 3.85 times the slice density), reltol 1e-6
     - -69.9 / -71.8
     - -68.1 / -66.3

The 1 mV record halves A1 and keeps the alias alone within 0.2 dB of the
2 mV record, while the phase-free DC falls to a quarter (6.2 against
25.4 uV), so that DC is rectification and the alias is linear.

At the default tolerances the floor residue was 0.01 to 0.05 uV at OUT,
moving from sample to sample. Tighter Newton tolerances brought it to 1 to
4 nV, and the two tighter settings disagreed by about that much, so the
solver adds a few nV at OUT, about -135 dB of a 2 mV record's A1. With the
present transconductor the floor record reads below -80 dB at tt. At
ss_cold it reads -64.9 and -62.9 dB, within 0.2 dB of the alias alone that
the 2 mV record shows there, because the alias is the circuit's own and
scales with the tone. The proof's -80 dB is therefore not reached at
ss_cold, and the item stands in ``signoff/pending``.

KLU ran a 0.4 us piece of the record about 7 % faster than the sparse
solver, and OUT agreed within 33 nV. The floor record with KLU read -79.3 dB
for bank B at tt, a residue of 1.7 nV, so the record keeps the sparse
solver. The chain, power and leakage decks, which compare no runs at the nV
level, use KLU.

With the attempt 3 transconductor (records section 4) the floor record reads
-68.1 and -66.3 dB at ss_cold, equal to the alias alone of its 2 mV record,
and -69.9 and -71.8 dB at tt, a residue of 5 to 6 nV at OUT that the 2 mV
record's alias (-83.5 and -88.0 dB) does not explain. These runs used the
record command on the attempt 3 cells directly, as ``make floor`` does. The
proof's -80 dB is not reached at either corner, and the item stands in
``signoff/pending``.

The tt record at a forced 5 ps step (``make step5``) did not run: all three
sessions stopped at 1.57638 us with a timestep too small, at the node
xdut.xlo.sample1. That time is the end of an LO rising edge (684 LO periods
plus 50 ps) and also the end of a CLK8 falling edge, and the two sources
compute it a few ulps apart. Three decks were tried, each recorded:

- ``.option minbreak=1e-15`` (run n alone, to 1.62 us): stopped at the same
  time, after five rejected steps of 40 iterations each.
- CLK8 falling a quarter LO period earlier (its rising edge, the one the
  sequencer uses, unchanged): run n at 5 ps passed 1.62 us, and ``make dr1``
  at 10 ps read -67.08 and -70.46 dB (alias alone -83.5 and -88.1 dB, A1
  18.08 mV, 340,377 timepoints in every run), within 0.15 dB of the CI deck.
  The three 5 ps sessions then stopped at 2.78397 us, the end of an LO
  rising edge that a CLK8 rising edge ends with (1,208 LO periods).
- CLK8 rising 1 ps after LO: the 10 ps runs of ``make dr1`` and ``make
  floor`` stopped at 0.553 us with a timestep too small at xdut.xlo.lop, at
  the sequencer's output event 232 ps after a CLK8 edge.

The architecture aligns CLK8's rising edge with an LO rising edge, so the
record keeps the deck that every CI record ran on (CLK8 from time zero, 50 %
duty), and the 5 ps proof stands in ``signoff/pending``. A breakpoint or
event a few ulps from a forced step makes ngspice take a step of about
1e-22 s, after which Newton fails at reltol 1e-6 however far the step is
cut.

6  Trim
=======

The trim bench measures every rotating capacitor's effective value by .ac
from CH, with ROT of that capacitor closed and every other switch open, on
the record's netlist and instance order. A sample's capacitors at tt read
about 1066 fF at code 4, 0.05 % apart, and the three bits add 11.6, 21.7
and 41.6 fF with their switches (first-landing cells, seed 3). The model
core at h = 1 gives a first-notch residue of about -106 dB for such a
spread, so the procedure keeps code 4 on every capacitor. The DR3 record
below shows that the model core at h = 1 reads capacitor errors about 20 dB
too deep on this chain.

``make dr3`` runs the record at tt with bank A capacitor 2 three codes high
(code 7), with the opposite-phase runs, and the model core's prediction from
the same .ac capacitances. The alias alone reads -52.5 dB for bank A and
-79.8 dB for bank B, against -72.6 dB for both in the model core at h = 1.
The model core at h = 1 keeps all charge on CH until a rotating capacitor
takes it, so the two banks mirror each other. On transistors CH's clocked
load (about 4 kohm, records section 1) drains the history within a frame,
and bank B does not see bank A's error.

``make leakage`` measures that drain on transistors. The deck holds ta,
lodrv, Ch and one rotating capacitor, runs the LO, and puts about 2 mV of
charge on CH in one LO-low half. The difference from the same run without
the kick, sampled while CH is isolated, decays geometrically. The table
gives h, the fraction kept per LO cycle, from a fit over three slots
(schematic, no mismatch).

.. list-table::
   :header-rows: 1

   * - Corner
     - h per LO cycle
     - h per slot
   * - tt
     - 0.933
     - 0.573
   * - ss_cold
     - 0.963
     - 0.738
   * - ff_hot
     - 0.891
     - 0.398

Ro of ta alone (4.7 kohm at tt) gives h = 0.966, so most of the drain is
the IOUT node's charge, dumped to VCM every LO cycle. With the measured h
the model core predicts -54.4 dB for bank A of the DR3 record (``make dr3``
prediction rerun with the leakage run), 1.9 dB from the transistor record's
-52.5 dB. The DR3 test asks for 1 dB, so it stays in ``signoff/pending``.
The trim bench now measures h at typical with the sample's draw and gives it
to the trim procedure.

``make dr26`` measures one ss_cold sample (seed 2) and the typical header
with the same seed, with the present cells. The deviations from each bank's
mean, in ppm, are given below.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - ss_cold (ppm)
     - typical (ppm)
   * - A0
     - -20
     - -119
   * - A1
     - -563
     - +93
   * - A2
     - -6
     - -96
   * - A3
     - +89
     - -8
   * - A4
     - -6
     - -66
   * - A5
     - +158
     - +63
   * - A6
     - +338
     - +207
   * - A7
     - +10
     - -74
   * - B0
     - -197
     - -266
   * - B1
     - -273
     - -372
   * - B2
     - +604
     - +516
   * - B3
     - +143
     - +14
   * - B4
     - +424
     - +318
   * - B5
     - -627
     - +9
   * - B6
     - +75
     - -8
   * - B7
     - -150
     - -212

Typical headers with the capacitor corner high, -40 C or 1.62 V alone, and
the ff_hot header, drew the typical deviations within 25 ppm (first-landing
cells). The ss process moves them by up to 650 ppm, so at ss_cold the trim
bench scores its typical codes on capacitors that differ by more than the
mismatch itself. The deviations also moved when the transconductor gained
devices ahead of the bank, since the kit draws mismatch instance by
instance. At 10 fF a code these differences do not change the chosen codes.

7  Chain step and release
=========================

``make dr17`` runs the chain at tt at three forced steps, with the present
transconductor.

.. list-table::
   :header-rows: 1

   * - Forced step
     - Gain (dB)
     - SNDR (dB)
   * - 20 ps
     - 16.035
     - 38.0
   * - 12.5 ps
     - 15.961
     - 58.0
   * - 10 ps
     - 15.979
     - 55.2

The 12.5 and 10 ps runs agree within 0.018 dB, and the chain runs at 10 ps.
At 8, 7 and 5 ps the chain stopped with a timestep too small at the
sequencer's output bridge (first-landing transconductor), so no smaller
step was compared.

``make dr20`` runs the chain at tt with the LO + 1 MHz input at 0 and 180
degrees. After FAST falls the bank offsets at OUT (before Cb) settle at
0.8187 and 0.8405 V, 21.8 mV apart, and the SNDR reads 55.2 and 50.8 dB.
Every run of a rejection record shares its reset and the notch tone starts
after FAST falls, so the capture is common to the three runs. A slower or
filtered release is not built and stands in ``signoff/pending``.


8  Corner crossings (``make crossings``)
========================================

Each block's shortest bench runs at the three locked corners, for reference,
and at the crossings that the specification's ranges allow beyond them. The
headers are in ``benches/headers/`` and carry no mismatch.

.. list-table::
   :header-rows: 1

   * - Header
     - Process
     - Resistors and capacitors
     - Temperature
     - Supply
   * - ss_cold_hv
     - ss
     - high
     - -40 C
     - 1.98 V
   * - ss_hot_lv
     - ss
     - high
     - 85 C
     - 1.62 V
   * - ff_hot_lv
     - ff
     - low
     - 85 C
     - 1.62 V
   * - ff_cold_hv
     - ff
     - low
     - -40 C
     - 1.98 V
   * - ss_cold_rclow
     - ss
     - low
     - -40 C
     - 1.62 V
   * - ff_hot_rchigh
     - ff
     - high
     - 85 C
     - 1.98 V
   * - sf_typ
     - sf
     - nominal
     - 27 C
     - 1.8 V
   * - fs_typ
     - fs
     - nominal
     - 27 C
     - 1.8 V

ss_hot_lv is the transconductor's gm corner, ss_cold_rclow and
ff_hot_rchigh set the passives against the transistors, and the other four
cross temperature and supply. The benches are ``lodrv_tb``, ``swdrv_tb`` and
``sf_tb`` of section 3, two new short benches, and the locked decks
``loop`` and ``startup``:

- ``benches/blocks/ta_tb.sp`` holds LO high so that IOUT sits on CH, and CH
  at VPRE's level, as the rectify bench does. gm is the sum of the four input
  devices' gm at that point, the output resistance comes from CH's AC current
  at 1 MHz while Cc holds the gate, and the replica impedances from AC
  currents into VPRE and VCM with their decoupling (10 and 5 pF).
- ``benches/blocks/bank_tb.sp`` closes ROT0 with CH (6 pF) at 0.85 V and the
  capacitor at 0.55 V, then RD with seven capacitors at 0.85 V and CB (4 pF)
  at 0.55 V, then PRE to VPRE (0.7 V behind the replica's budget of 300 ohm
  and its 10 pF), each for its slot, and prints the time after which the
  node stays within 0.1 % of its step (PRE against VPRE itself, and the
  residue left when the slot ends). Static copies give the ROT switch at both
  ends of the window and the effective capacitance through ROT at code 4.

The sed of ``make crossings`` puts the header in place of the bench's
``.lib`` line, vdd and temperature, and runs two benches at a time
(77 runs, 15 minutes on one core). Budgets are those of the architecture,
section 3; the loop and start-up rows are the locked rows
bias_loop_stability (45 degrees or more) and startup (200 us or less). A
figure outside its budget carries a star. At the locked corners the headers
move the passives, which the kit's ss and ff sections of section 3 do not;
the lodrv, swdrv and sf figures agree with section 3 within the last digit,
except sf's power and settling, which follow its bias resistor.

The table below is from ``make crossings CROSS_JOBS=7`` on commit b7e18f1,
with the series-capacitor ta (2.8 minutes of wall time, 17 core-minutes).
The first landing's table, on the DC-coupled ta, is replaced by it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_hv
     - ss_hot_lv
     - ff_hot_lv
     - ff_cold_hv
     - ss_cold_rclow
     - ff_hot_rchigh
     - sf_typ
     - fs_typ
   * - lodrv overlap, worst edge (ps)
     - <= 30
     - -16
     - -83
     - 11
     - -18
     - -38
     - -15
     - 6
     - -83
     - 11
     - -18
     - -12
   * - lodrv overlap, best edge (ps)
     - none
     - -34
     - -93
     - -19
     - -35
     - -52
     - -36
     - -24
     - -93
     - -19
     - -37
     - -31
   * - lodrv sampling switch at 0.85 V (ohm)
     - none
     - 50
     - 716
     - 32
     - 28
     - 281
     - 110
     - 20
     - 716
     - 32
     - 42
     - 64
   * - lodrv IOUT capacitance (fF)
     - <= 100
     - 81
     - 86
     - 75
     - 84
     - 89
     - 77
     - 72
     - 86
     - 75
     - 73
     - 89
   * - lodrv power (mW)
     - <= 0.6
     - 0.422
     - 0.317
     - 0.599
     - 0.501
     - 0.334
     - 0.356
     - 0.526
     - 0.317
     - 0.599
     - 0.422
     - 0.424
   * - lodrv LOP duty (%)
     - none
     - 50.2
     - 49.2
     - 50.8
     - 50.4
     - 49.0
     - 50.5
     - 51.4
     - 49.2
     - 50.8
     - 51.1
     - 49.4
   * - swdrv ROT delay (ps)
     - none
     - 136
     - 184
     - 112
     - 135
     - 186
     - 137
     - 106
     - 184
     - 112
     - 135
     - 139
   * - swdrv ROT delay spread (ps)
     - <= 50
     - 0.00
     - 0.01
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.01
     - 0.00
     - 0.00
     - 0.00
   * - swdrv readout delay (ps)
     - none
     - 162
     - 222
     - 132
     - 160
     - 223
     - 163
     - 125
     - 222
     - 132
     - 161
     - 166
   * - sf gain, worst slope 0.55 to 0.85 V
     - >= 0.85
     - 0.883
     - 0.879
     - 0.891
     - 0.891
     - 0.864
     - 0.861
     - 0.896
     - 0.877
     - 0.893
     - 0.881
     - 0.886
   * - sf settling of 0.15 V to 0.1 % (ns)
     - <= 60
     - 7.1
     - 7.0
     - 7.0
     - 5.0
     - 10.8
     - 9.5
     - 4.3
     - 5.8
     - 8.4
     - 7.0
     - 7.3
   * - sf power (mW)
     - <= 0.5
     - 0.239
     - 0.175
     - 0.321
     - 0.303
     - 0.159
     - 0.189
     - 0.361
     - 0.218
     - 0.258
     - 0.244
     - 0.234
   * - ta gm (mS)
     - >= 12
     - 12.8
     - 8.5 *
     - 14.8
     - 15.3
     - 8.0 *
     - 11.0 *
     - 20.3
     - 8.5 *
     - 14.8
     - 11.2 *
     - 13.8
   * - ta output resistance (kohm)
     - >= 12
     - 1.55 *
     - 2.34 *
     - 1.13 *
     - 1.67 *
     - 2.11 *
     - 1.31 *
     - 1.13 *
     - 2.03 *
     - 1.26 *
     - 1.71 *
     - 1.33 *
   * - ta power with replicas (mW)
     - <= 2.5
     - 3.18 *
     - 1.07
     - 5.78 *
     - 3.74 *
     - 1.64
     - 2.62 *
     - 5.97 *
     - 1.07
     - 5.76 *
     - 2.55 *
     - 3.73 *
   * - ta VPRE impedance at 1 MHz (ohm)
     - <= 300
     - 363 *
     - 575 *
     - 306 *
     - 303 *
     - 617 *
     - 414 *
     - 222
     - 575 *
     - 306 *
     - 413 *
     - 336 *
   * - ta VCM impedance at 1 MHz (ohm)
     - <= 1000
     - 1476 *
     - 2344 *
     - 1236 *
     - 1244 *
     - 2430 *
     - 1705 *
     - 917
     - 2348 *
     - 1235 *
     - 1672 *
     - 1373 *
   * - ta VPRE level (V)
     - none
     - 0.728
     - 0.702
     - 0.752
     - 0.780
     - 0.690
     - 0.677
     - 0.769
     - 0.702
     - 0.752
     - 0.668
     - 0.785
   * - bias loop phase margin (deg)
     - >= 45
     - 93.4
     - 93.0
     - 94.2
     - 92.5
     - 93.7
     - 94.7
     - 93.0
     - 93.5
     - 93.8
     - 93.5
     - 93.7
   * - bias loop static gain (dB)
     - none
     - 25.6
     - 26.5
     - 24.0
     - 28.6
     - 24.7
     - 22.6
     - 27.0
     - 25.2
     - 24.9
     - 25.3
     - 24.9
   * - start-up to 5 mV (us)
     - <= 200
     - 9.9
     - 30.0
     - 9.9
     - 10.0
     - 260.7 *
     - 9.9
     - 9.9
     - 10.0
     - 9.9
     - 9.9
     - 9.9
   * - bank ROT switch at 0.85 V (ohm)
     - <= 300
     - 201
     - 3834 *
     - 127
     - 112
     - 1179 *
     - 440 *
     - 81
     - 3834 *
     - 127
     - 167
     - 258
   * - bank ROT switch at 0.55 V (ohm)
     - <= 300
     - 96
     - 123
     - 87
     - 68
     - 184
     - 136
     - 55
     - 123
     - 87
     - 90
     - 105
   * - bank Cr at code 4 (fF)
     - none
     - 1129
     - 1273
     - 992
     - 1275
     - 1275
     - 991
     - 991
     - 1002
     - 1264
     - 1118
     - 1139
   * - bank ROT settling, slot 18.4 ns (ns)
     - <= 18.44
     - 1.2
     - 6.7
     - 0.8
     - 0.9
     - 4.7
     - 1.8
     - 0.5
     - 5.3
     - 1.0
     - 1.0
     - 1.4
   * - bank RD settling, 55 ns (ns)
     - <= 55.3
     - 2.3
     - 9.9
     - 1.4
     - 1.8
     - 7.9
     - 3.1
     - 1.0
     - 7.7
     - 1.8
     - 2.0
     - 2.8
   * - bank PRE settling, 37 ns (ns)
     - <= 36.9
     - unsettled *
     - unsettled *
     - 32.4
     - unsettled *
     - unsettled *
     - 34.8
     - 31.6
     - unsettled *
     - unsettled *
     - unsettled *
     - unsettled *
   * - bank PRE residue at slot end (%)
     - <= 0.1
     - 0.117 *
     - 0.610 *
     - 0.041
     - 0.194 *
     - 0.611 *
     - 0.069
     - 0.036
     - 0.157 *
     - 0.200 *
     - 0.107 *
     - 0.131 *

misses = 65
miss ss_cold: ta gm (mS) = 8.5 *
miss ss_hot_lv: ta gm (mS) = 8.0 *
miss ff_hot_lv: ta gm (mS) = 11.0 *
miss ss_cold_rclow: ta gm (mS) = 8.5 *
miss sf_typ: ta gm (mS) = 11.2 *
miss tt: ta output resistance (kohm) = 1.55 *
miss ss_cold: ta output resistance (kohm) = 2.34 *
miss ff_hot: ta output resistance (kohm) = 1.13 *
miss ss_cold_hv: ta output resistance (kohm) = 1.67 *
miss ss_hot_lv: ta output resistance (kohm) = 2.11 *
miss ff_hot_lv: ta output resistance (kohm) = 1.31 *
miss ff_cold_hv: ta output resistance (kohm) = 1.13 *
miss ss_cold_rclow: ta output resistance (kohm) = 2.03 *
miss ff_hot_rchigh: ta output resistance (kohm) = 1.26 *
miss sf_typ: ta output resistance (kohm) = 1.71 *
miss fs_typ: ta output resistance (kohm) = 1.33 *
miss tt: ta power with replicas (mW) = 3.18 *
miss ff_hot: ta power with replicas (mW) = 5.78 *
miss ss_cold_hv: ta power with replicas (mW) = 3.74 *
miss ff_hot_lv: ta power with replicas (mW) = 2.62 *
miss ff_cold_hv: ta power with replicas (mW) = 5.97 *
miss ff_hot_rchigh: ta power with replicas (mW) = 5.76 *
miss sf_typ: ta power with replicas (mW) = 2.55 *
miss fs_typ: ta power with replicas (mW) = 3.73 *
miss tt: ta VPRE impedance at 1 MHz (ohm) = 363 *
miss ss_cold: ta VPRE impedance at 1 MHz (ohm) = 575 *
miss ff_hot: ta VPRE impedance at 1 MHz (ohm) = 306 *
miss ss_cold_hv: ta VPRE impedance at 1 MHz (ohm) = 303 *
miss ss_hot_lv: ta VPRE impedance at 1 MHz (ohm) = 617 *
miss ff_hot_lv: ta VPRE impedance at 1 MHz (ohm) = 414 *
miss ss_cold_rclow: ta VPRE impedance at 1 MHz (ohm) = 575 *
miss ff_hot_rchigh: ta VPRE impedance at 1 MHz (ohm) = 306 *
miss sf_typ: ta VPRE impedance at 1 MHz (ohm) = 413 *
miss fs_typ: ta VPRE impedance at 1 MHz (ohm) = 336 *
miss tt: ta VCM impedance at 1 MHz (ohm) = 1476 *
miss ss_cold: ta VCM impedance at 1 MHz (ohm) = 2344 *
miss ff_hot: ta VCM impedance at 1 MHz (ohm) = 1236 *
miss ss_cold_hv: ta VCM impedance at 1 MHz (ohm) = 1244 *
miss ss_hot_lv: ta VCM impedance at 1 MHz (ohm) = 2430 *
miss ff_hot_lv: ta VCM impedance at 1 MHz (ohm) = 1705 *
miss ss_cold_rclow: ta VCM impedance at 1 MHz (ohm) = 2348 *
miss ff_hot_rchigh: ta VCM impedance at 1 MHz (ohm) = 1235 *
miss sf_typ: ta VCM impedance at 1 MHz (ohm) = 1672 *
miss fs_typ: ta VCM impedance at 1 MHz (ohm) = 1373 *
miss ss_hot_lv: start-up to 5 mV (us) = 260.7 *
miss ss_cold: bank ROT switch at 0.85 V (ohm) = 3834 *
miss ss_hot_lv: bank ROT switch at 0.85 V (ohm) = 1179 *
miss ff_hot_lv: bank ROT switch at 0.85 V (ohm) = 440 *
miss ss_cold_rclow: bank ROT switch at 0.85 V (ohm) = 3834 *
miss tt: bank PRE settling, 37 ns (ns) = unsettled *
miss ss_cold: bank PRE settling, 37 ns (ns) = unsettled *
miss ss_cold_hv: bank PRE settling, 37 ns (ns) = unsettled *
miss ss_hot_lv: bank PRE settling, 37 ns (ns) = unsettled *
miss ss_cold_rclow: bank PRE settling, 37 ns (ns) = unsettled *
miss ff_hot_rchigh: bank PRE settling, 37 ns (ns) = unsettled *
miss sf_typ: bank PRE settling, 37 ns (ns) = unsettled *
miss fs_typ: bank PRE settling, 37 ns (ns) = unsettled *
miss tt: bank PRE residue at slot end (%) = 0.117 *
miss ss_cold: bank PRE residue at slot end (%) = 0.610 *
miss ss_cold_hv: bank PRE residue at slot end (%) = 0.194 *
miss ss_hot_lv: bank PRE residue at slot end (%) = 0.611 *
miss ss_cold_rclow: bank PRE residue at slot end (%) = 0.157 *
miss ff_hot_rchigh: bank PRE residue at slot end (%) = 0.200 *
miss sf_typ: bank PRE residue at slot end (%) = 0.107 *
miss fs_typ: bank PRE residue at slot end (%) = 0.131 *

lodrv, swdrv and sf meet their budgets at every crossing, and no cell was
changed for them. The loop's phase margin stays above 45 degrees at every
corner. The start-up bench does not settle at ss_hot_lv (ss, 85 C, 1.62 V)
before its run ends at 260.7 us, where the DC-coupled ta started in 182 us;
this is pending (crossings-startup-ss-hot-lv).

ta misses at every corner. ta_tb now reads the IF impedance of ta's own
output behind Cs, 1.13 to 2.43 kohm, which the 2 kohm shunt to the trip
replica holds low on purpose (section 10.1); the architecture's 12 kohm was
set for the DC-coupled output. gm misses 12 mS at ss_hot_lv (8.0 mS),
ss_cold and ss_cold_rclow (8.5), ff_hot_lv (11.0) and sf_typ (11.2). Power
exceeds 2.5 mW at tt (3.18) and most crossings, up to 5.97 mW at
ff_cold_hv. The replica impedances miss at every corner: VPRE 303 to
617 ohm against 300 ohm, VCM 1235 to 2430 ohm against 1 kohm.

The bank's ROT switch misses 300 ohm at the window's top at every 1.62 V
corner: 3834 ohm at ss_cold and ss_cold_rclow, 1179 ohm at ss_hot_lv and
440 ohm at ff_hot_lv. The ROT step still settles within 6.7 ns of its
18.4 ns slot, because the switch gains overdrive as CH falls, so the miss
bounds the window (pending window-ss-cold), not the settling. PRE leaves
0.107 to 0.611 % of its step on the capacitors when its slot ends at eight
corners, worst at ss_cold and ss_hot_lv. With VPRE held by an ideal source
(``rvpre`` = 1 mohm, runs in build/crossings/diag) the PRE switches settle
within 0.1 % in 6.1 ns at tt, 18.4 ns at ss_cold, 18.7 ns at ss_hot_lv,
4.8 ns at ss_cold_hv and 5.1 ns at ff_hot_rchigh. The residue is therefore
VPRE's recovery from the eight capacitors' charge through 300 ohm into its
10 pF and the capacitors (about 5.7 ns at tt, 13 % longer at cap high), not
the bank's switches; the replica's own 389 to 704 ohm lengthens it further.


9  Rotation edges against LOP (``make dr11``)
==============================================

This section is of the rotation placed by the sequencer's own delay after
the CLK8 edge, before swdrv retimed it (section 17).

``benches/dr11.sp`` runs swdrv into both banks with lodrv making LOP from the
same LO, and the sequencer as kit cells (the power bench's netlist from
Yosys), so the clock-to-output delay of its flip-flops is the corner's. LO
and CLK8 come from 50 ohm with 50 ps edges, CLK8 rising with an LO rising
edge; the swdrv outputs carry the macro's estimated wire loads, CH its 6 pF,
IOUT a stand-in for the transconductor (0.7 V behind 12 kohm), and VCM and
VPRE sources behind their budgets (1 kohm, 300 ohm) with their decoupling.
Frame 0 opens at the fourth CLK8 edge (73.75 ns), so ROTA k rises at CLK8
edge 4 + k and falls at edge 5 + k. An edge is the time at which the ROT
gate crosses the switch's threshold, V(CH) plus the ROT switch's Vth at the
operating point, the level at which the sampling switch also starts to
conduct as LOP rises. Each edge is timed from the LOP rise that the same
CLK8 edge's LO edge makes, and falls in LO high when it comes after that
rise and before the next LOP fall. A run is one ngspice session with a
forced 5 ps step (about 46,400 timepoints), 13 to 15 minutes on one core;
``make dr11 CORNER=NAME`` takes any header of ``benches/headers/``, and
prints every edge of bank A. Measured times carry about 0.01 ps of
rounding.

.. list-table::
   :header-rows: 1

   * - Corner
     - Threshold (V)
     - LOP after CLK8 (ps)
     - ROT fall / rise after CLK8 (ps)
     - Fall after LOP (ps)
     - Rise after LOP (ps)
     - Least time before LOP falls (ps)
     - Skew fall / rise (ps)
     - In LO high
   * - tt
     - 1.254
     - 291
     - 301 / 337
     - 9.7 to 9.8
     - 45.8 to 46.0
     - 1117
     - 0.10 / 0.15
     - all 16
   * - ss_cold
     - 1.360
     - 417
     - 451 / 565
     - 34.0 to 34.1
     - 148.0 to 148.1
     - 1002
     - 0.10 / 0.14
     - all 16
   * - ff_hot
     - 1.144
     - 230
     - 239 / 245
     - 9.3 to 9.4
     - 15.2 to 15.3
     - 1159
     - 0.10 / 0.10
     - all 16
   * - sf_typ
     - 1.205
     - 285
     - 319 / 338
     - 34.2 to 34.3
     - 53.1
     - 1130
     - 0.10 / 0.04
     - all 16
   * - ss_hot_lv
     - 1.249
     - 419
     - 449 / 533
     - 30.0 to 30.1
     - 114.5 to 114.7
     - 1026
     - 0.10 / 0.15
     - all 16
   * - ff_cold_hv
     - 1.236
     - 202
     - 220 / 235
     - 18.0
     - 32.1 to 32.2
     - 1156
     - 0.00 / 0.10
     - all 16
   * - fs_typ
     - 1.304
     - 302
     - 293 / 345
     - -8.8
     - 43.1 to 43.2
     - 1102
     - 0.01 / 0.10
     - rises only; falls 8.8 ps before

At the three locked corners and at sf_typ, ss_hot_lv and ff_cold_hv all
sixteen edges of bank A fall in LO high, at a common delay: the eight
capacitors' edges agree within 0.15 ps, far below the 50 ps that moves
1.3e-3 of one capacitor's charge (architecture, section 4); 0.15 ps moves about 4e-6. Each falling edge
comes before the next rising one, by 36 ps at tt, 114 ps at ss_cold and
6 ps at ff_hot, while the IOUT current goes to Ch alone, the same for every
capacitor. Every edge leaves at least 1.0 ns before LOP falls.

The falling edges sit close to the LOP rise: 9.4 ps after it at ff_hot,
9.8 ps at tt, and 8.8 ps before it at fs_typ, where the swdrv pull-down
(fast NMOS) beats lodrv's LOP rise (slow PMOS). There the eight capacitors
leave CH at the end of LO low, within 0.01 ps of each other, while the
sampling switch is still open and no current reaches CH, so no charge moves
with the edge and the skew stays what matters; but the statement that every
edge falls in LO high does not hold there, and the margin of about 10 ps at
tt and ff_hot is smaller than the wiring delays that the layout of
the bank and the LO and ROT routes will add. The figures are on the
schematic with equal estimated wire loads; the run must be repeated on the
extracted bank (pending bank-layout), where wiring can make the skew.


10  Series capacitor and ta's own self-bias
===========================================

ta now reaches the sampling and dump switches through a 5 pF kit MIM (Cs),
and a 2 kohm kit resistor from ta's output (TAO) to a quarter-slice replica
at the trip point holds TAO's IF impedance at 1.55 kohm at tt
(``benches/blocks/ta_tb.sp``). The gate chain senses TAO through the FB pin,
so CH has no bias loop and its DC follows VPRE through the precharged
capacitors. Every figure in this section is from the schematic without
mismatch, except the chain runs, which take the extracted bank.

10.1  IF transfer to CH (``make transfer``)
--------------------------------------------

``benches/blocks/ta_if_tb.sp`` holds LO high, so that IOUT sits on CH through
the sampling switch, and holds CH at VPRE's level with a source whose current
is read. T is the power fraction of the inverter's short-circuit current
(gm times the gate voltage) that reaches CH at 1 MHz. The runs take the
headers of ``benches/headers/``, so resistors and capacitors move with the
corner. The DC-coupled cell of the second landing (FB on CH) ran in the same
bench in a plain run, with that cell taken from the history of
``cells/ta.spice``. The table gives T for both cells.

.. list-table::
   :header-rows: 1

   * - Corner
     - gm (mS)
     - T, DC-coupled
     - T, with Cs
     - Change (dB)
     - ta power (mW), DC-coupled / with Cs
   * - tt
     - 12.77
     - 0.742
     - 0.0020
     - -25.6
     - 2.93 / 3.18
   * - ss_cold
     - 8.47
     - 0.749
     - 0.0055
     - -21.3
     - 1.00 / 1.07
   * - ff_hot
     - 14.78
     - 0.741
     - 0.00088
     - -29.2
     - 5.30 / 5.78
   * - ss, 85 C, 1.62 V (ss_hot_lv)
     - 8.00
     - 0.693
     - 0.0042
     - -22.1
     - 1.52 / 1.64

T is referred to gm times the gate voltage, so the DC-coupled cell reads
0.74 and not 1: its cascodes deliver 0.86 of that current. gm at ss, 85 C
and 1.62 V is 8.0 mS against the 12 mS budget, as before the change
(pending crossings-ta-gm). The trip replica adds about 0.25 mW at tt.

Because Cs now keeps ta's rectified DC off CH, the cascode bias no longer
has to hold the input devices at the edge of saturation. Trial runs of the
same bench at tt and at ss, 85 C and 1.62 V, with the cell edited and not
kept, measured what the bias alone gives.

.. list-table::
   :header-rows: 1

   * - Cascode bias
     - gm at ss, 85 C, 1.62 V (mS)
     - gm at tt (mS)
     - ta power at tt (mW)
   * - as built (xmbn w = 1.04 um, xrb2 l = 49 um)
     - 8.00
     - 12.77
     - 3.18
   * - xmbn w = 0.6 um
     - 8.98
     - 13.67
     - 3.22
   * - xmbn w = 0.42 um
     - 9.22
     - 13.95
     - 3.23
   * - xrb2 l = 30 um (PMOS cascode gate lower)
     - 8.85
     - 14.04
     - 3.59
   * - xmbn w = 0.6 um, xrb2 l = 30 um
     - 9.89
     - 14.97
     - 3.64
   * - xmbn w = 0.42 um, xrb2 l = 20 um
     - 10.59
     - 15.93
     - 3.85

No bias reached 12 mS, so the budget needs more inverter current as well,
which the 5 mW power row bounds (3.91 mW for the macro at tt, section 10.6).
The chain, the records and the rectify bench were not run on any of these.

10.2  Noise resistance (``make transfer``)
------------------------------------------

The same bench's .noise run (sparse solver) refers the current noise into CH
to the 50 ohm source and gives the equivalent noise resistance less the
source. The last column is the baseband band's term of the noise estimate,
2.47 T (1 + Rn/50 ohm) with the 1 MHz figures, against the RF bands' term
2.47 (1 + Rn/50 ohm) with the 400 MHz figures. Neither includes kT/C noise,
which the model adds.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rn at 1 MHz (ohm)
     - Rn at 400 MHz (ohm)
     - Baseband term / RF term
   * - tt
     - 1293
     - 208
     - 0.135 / 12.7
   * - ss_cold
     - 1255
     - 255
     - 0.357 / 15.1
   * - ff_hot
     - 1573
     - 200
     - 0.071 / 12.3
   * - ss, 85 C, 1.62 V
     - 2117
     - 344
     - 0.453 / 19.4

Rn is referred to the input, so Cs leaves the flicker-dominated 1 MHz figure
where it was (1222 ohm at tt for the DC-coupled cell in the same bench); what
changes is T, which now keeps the baseband term under 3 % of the RF term at
every corner.

10.3  Self-bias loop and its clocked load (``make dr7``, ``loop``)
------------------------------------------------------------------

``make dr7`` steps the gate by 2 mV in the whole macro with its sequencer and
averages TAO over one frame before and after the step. The loop bench holds
LO high, opens the loop between TAO and FB, and puts no load resistor on
TAO, because Cs blocks the switches' DC. The table compares the clocked gain
with the loop bench's gain at 0.01 Hz, both at the kit's process sections as
``make dr7`` takes them, and gives the loop bench at the sign-off corners
(``signoff sim signoff/betsinc.toml loop``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Gate step (mV)
     - TAO step (mV)
     - Clocked gain
     - Static gain, kit section (dB)
     - Static gain, sign-off corner (dB)
     - Phase margin (deg)
   * - tt
     - 1.671
     - -30.5
     - 18.3 (25.2 dB)
     - 25.6
     - 25.6
     - 93.4
   * - ss_cold
     - 1.683
     - -28.4
     - 16.9 (24.5 dB)
     - 25.9
     - 26.5
     - 93.0
   * - ff_hot
     - 1.674
     - -27.8
     - 16.6 (24.4 dB)
     - 24.5
     - 24.0
     - 94.2

The static deck reads 0.4, 1.4 and 0.1 dB above the clocked gain. The loop
crosses 0 dB at 464 Hz, 143 Hz and 2.49 kHz at the sign-off corners, where
Cs is open, so the load on IOUT does not enter the margin.

10.4  FAST hold (``make hold``)
-------------------------------

``benches/hold.sp`` ramps both supplies in 100 ns with FAST held high and
LO high, and gives the time after the ramp from which each node stays within
5 mV of its operating point with FAST high.

.. list-table::
   :header-rows: 1

   * - Corner
     - TAO (ns)
     - Gate (ns)
     - VCM (ns)
     - VPRE (ns)
   * - tt
     - 16
     - 16
     - 41
     - 104
   * - ss_cold
     - 70
     - 49
     - 94
     - 186
   * - ff_hot
     - 2
     - 5
     - 19
     - 63
   * - ss, 85 C, 1.62 V
     - 58
     - 40
     - 102
     - 184

ta's own self-bias settles within 0.19 us at the slowest corner, so FAST
could fall as frame 3 opens (about 0.49 us after reset, over twice that). The
hold stays at eight frames, because the runs' length is set by the macro's
own start-up from reset and not by FAST. In the chain OUT follows Cb, which
starts from the reset operating point: OUT's first sample reads 90 mV, and
at ss_cold the samples are still 7.5 mV off the fitted sine 0.95 us after
reset, 0.9 mV at 1.25 us and 0.06 mV at 1.54 us, the same with either hold.
A trial chain with FAST falling as frame 3 opens (the sequencer's compare
value 8 set to 3, not kept), its run end and measurement windows moved five
frames earlier (0.737 us) and its sample window still opening 1.0 us after
FAST falls, read the same gain within
0.02 dB but an SNDR of 62.5, 47.6 and 59.3 dB at tt, ss_cold and ff_hot,
against 72.8, 74.0 and 64.6 dB with the eight-frame hold (section 10.6).
Moving the record's A1 window (0.5 us after FAST falls) by the same amount
would put it into the same tail. A shorter run needs Cb to start near its
level, for example by a readout during reset, rather than a shorter hold.

10.5  Start-up (``startup``)
----------------------------

The start-up bench ramps the supplies over 10 us with LO high and releases
FAST at 30 us, and gives the time after which TAO, VCM and VPRE stay within
5 mV of their operating point with FAST low.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling (us)
     - Error at 2 ms (mV)
     - With the FAST gate on VSS (us)
   * - tt
     - 9.9
     - 0.0004
     - 829
   * - ss_cold
     - 30.0
     - 0.68
     - not settled in 2 ms
   * - ff_hot
     - 9.9
     - 0.034
     - 186

The last column is the planted fault ``tests/faults/fast_gate_grounded.patch``
applied by hand to a copy of each run's netlist, which fails the 200 us row
at tt and ss_cold. At ss_cold TAO sits 5.5 mV from its final level while
FAST is high (the inverter's gate leakage across the 6.8 Gohm chain, design
notes 1.2), and after the release it is 4.2 mV off and recovers over
milliseconds, so the figure there is the release itself with 0.8 mV to
spare.

10.6  Chain and power (``signoff sim``)
---------------------------------------

``signoff sim signoff/betsinc.toml chain --corner C`` and ``power --corner
tt`` ran on the extracted bank with the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - SNDR (dB)
     - Power (mW)
   * - tt
     - 16.09
     - 72.8
     - 3.91
   * - ss_cold
     - 13.55
     - 74.0
     - not run (row at tt only)
   * - ff_hot
     - 15.80
     - 64.6
     - not run (row at tt only)

``make dr17`` (schematic bank, tt) reads a gain of 16.097, 16.094 and
16.125 dB and an SNDR of 38.9, 67.7 and 70.6 dB at forced steps of 20, 12.5
and 10 ps, so the two smallest steps agree within 0.031 dB.

10.7  Notch-tone rectification (``make rectify``)
-------------------------------------------------

The rectify bench (design notes, section 1.5) ran on the new cell at the
kit's tt, ss (1.62 V, -40 C) and ff (1.98 V, 85 C) sections. The table gives
the DC current into the held CH with the notch tone at 2 mV, and the
record's dB that the bench converts it to.

.. list-table::
   :header-rows: 1

   * - Mode
     - tt
     - ss
     - ff
   * - ta alone, LO held high
     - +0.18 nA, -93.1 dB
     - +0.27 nA, -85.9 dB
     - +0.14 nA, -96.4 dB
   * - ta and switches, VCM held
     - +0.36 nA, -81.2 dB
     - +0.15 nA, -84.7 dB
     - -0.11 nA, -92.9 dB
   * - as in the macro, VCM self-biased
     - -2.77 nA, -61.6 dB
     - -2.35 nA, -59.4 dB
     - -2.58 nA, -63.2 dB

ta's own share, -11.3 nA (-52.2 dB) at tt in the first landing, is gone.
What remains comes with VCM self-biased, whose replica moves VCM by -11.0,
-11.0 and -7.5 uV under 6.0, 5.5 and 5.8 mV of dump ripple. The phase-free
DC of the rejection record (runs at 180 and 270 degrees) was not recorded
on this circuit.


11  Model bench and agreement
=============================

The model bench (``signoff sim signoff/betsinc.toml model --corner CORNER``)
takes every parameter from block runs at its corner on the netlist that
signoff gives it: schematic ta, lodrv, sf and swdrv, and the extracted bank.
ta is instantiated as the macro connects it, so the same bench serves the
first-landing ta (bias from CH on its FB pin) and the series-capacitor ta
(Cs inside the cell, FB and OUT on its own output). Gain, Ro, IOUT's load
and the sampling switch come from .ac with CH held at the precharge level
and the LO held high, the switch resistances and Cb from .ac through the
macro, each Cr from the capacitance deck, and the effective history
capacitance and its leakage from two clocked transients (0.8 us, forced
10 ps step, one without and one with a 1 MHz current of 0.2 uA into CH).
The clocked runs hold Cs wherever ta holds it. The noise figure is an
estimate from .noise of ta at 1 MHz and at 433.92 MHz, folded as the
single-ended sampler folds, plus the model's sampled kT/C noise.

The injected current leaks within its own slot as the signal's charge does.
The fit of the clocked runs therefore gives (Ch + Cr) and h^8 Ch, each over
the slot's retained share (1 + h + ... + h^7)/8, and Ch and h are solved
from both. Taking the first term less Cr as Ch read Ch 28 % high (8.46
against 6.63 pF at tt) and the gain 1.9 dB low, and agreement with the chain
missed at 1.38 dB.

11.1  Figures of the present circuit
------------------------------------

The table gives the model's figures on the first-landing ta (schematic
blocks, extracted bank, no mismatch). The tt row at 27 C is the model part of
the agree bench's run, and the ff_hot rows are the model bench's own run. The
tt rows at -40 and 85 C were refitted from the model bench's clocked runs of
the same netlist made before the slot's own leakage was undone, without new
simulation.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Gain at 1 MHz (dB)
     - Bandwidth (MHz)
     - Noise figure, estimate (dB)
   * - tt
     - 27 C
     - 17.66
     - 1.248
     - 19.50
   * - tt
     - -40 C
     - 19.55
     - 1.243
     - 17.12
   * - tt
     - 85 C
     - 16.04
     - 1.254
     - 21.23
   * - ff_hot
     - 85 C
     - 16.14
     - 1.290
     - 21.08
   * - ff_hot
     - -40 C
     - 19.68
     - 1.286
     - 17.43
   * - ss_cold
     - 85 C
     - 14.57
     - 1.199
     - 21.81

The noise estimate misses 14 dB at every point on this ta, because its IF
current reaches CH. At tt and 27 C the noise factor is 12.8 from the RF
bands (Rn of 210 ohm at 433.92 MHz), 72.6 from the baseband (Rn of 1.26 kohm
at 1 MHz, T = 1.10) and 3.7 from kT/C, 19.5 dB in all.

At ss_cold the bench fails. At 1.62 V and -40 C the clocked fit leaves 5.5 %
of the injected charge unexplained, against the bench's 5 % guard, and the
residue sits in two samples, the slot that ends with the other bank's
precharge (slots 6 and 14 of the period, -0.30 and -0.07 of the rms
charge), which tt shows at less than half that size (-0.12). At 85 C the first run
stopped on a negative sampling switch resistance at 1 MHz, where the
first-landing ta lifts IOUT above CH through its FB pin; the switch is now
taken at 434.92 MHz only, and the rerun of that point alone gives the
ss_cold row above (gm 6.46 mS, Rn 407 ohm at 433.92 MHz).

11.2  Agreement with the chain
------------------------------

``signoff sim signoff/betsinc.toml agree --corner tt`` runs the chain deck
(3.6 us, forced 10 ps step, records section 7) beside the model's block runs.
The chain reads 17.17 dB and the model 17.66 dB, so gain_error_db is 0.49 dB
against the 1 dB row. Before the fit undid the slot's own leakage the model
read 15.79 dB and the error was 1.38 dB. The run took 10.5 minutes and
16 core-minutes. ss_cold and ff_hot were not run.

11.3  Forced step of the clocked runs
-------------------------------------

``make model-step CORNER=tt`` runs the clocked pair at 10 and 5 ps on the
schematic bank. The two gains agree within 0.002 dB (17.657 and 17.659 dB,
Ch 6.486 and 6.533 pF, h 0.93663 and 0.93706), refitted from that run's
waveforms with the present fit. A forced 20 ps step moved the gain by
0.055 dB against 10 ps at tt, so the bench runs at 10 ps. One bench point
costs about 5.8 core-minutes (2 clocked runs of about 127,000 timepoints),
and a corner with its -40 and 85 C points about 17.

11.4  Planted fault
-------------------

``tests/faults/buffer_units_oversized.patch`` draws each of Cb's four units
for the whole 4 pF. Applied to a scratch copy, the model bench at tt and
27 C read a bandwidth of 0.509 MHz against 1.248 MHz clean, so the
bandwidth row fails. That run used the fit before the slot's own leakage
was undone, which leaves the bandwidth unchanged, since the pole a h^8 is
the ratio of the two fitted terms.

11.5  Series-capacitor ta
-------------------------

The transconductor work puts Cs (5 pF) between ta's output and the
switches, with an IF shunt to a trip replica, and biases ta from its own
output, so ta has the ports RFIN FB FAST OUT IOUT VCM VPRE VDDA VSS and the
macro ties FB and OUT together. Its committed ta and top level (73eda27)
were dropped into a scratch copy of this branch, and the model bench ran
there unchanged. The table gives the figures at tt (schematic blocks,
extracted bank, no mismatch). The ss_cold points ran at -40 and 85 C only.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Gain at 1 MHz (dB)
     - Bandwidth (MHz)
     - Noise figure, estimate (dB)
   * - tt
     - 27 C
     - 18.34
     - 1.197
     - 12.14
   * - tt
     - -40 C
     - 19.78
     - 1.200
     - 10.32
   * - tt
     - 85 C
     - 17.20
     - 1.195
     - 13.55
   * - ss_cold
     - -40 C
     - 16.28
     - 1.124
     - 12.16
   * - ss_cold
     - 85 C
     - 14.88
     - 1.130
     - 14.97

At tt and 27 C gm falls from 10.47 mS at 434.92 MHz to 0.575 mS at 1 MHz
through Cs, so x^2/(1 + x^2) is 0.0030 and T, referred to the pin, is
0.0031. The baseband then adds 0.21 to the noise factor, against 13.05 from
the RF bands and 3.10 from kT/C. The effective history capacitance with the
LO running is 8.59 pF against 6.33 pF static, and h is 0.959, where the
first-landing ta gives 6.63 pF and 0.939.
Cs and its switching therefore add about 2.3 pF to CH at the IF, against
the Cs/4 of the design review's estimate (DR37).

At ss, 1.62 V and 85 C the estimate misses 14 dB by 0.97 dB. gm there is
6.20 mS against the 12 mS of the budget (architecture, section 5) and Rn at
433.92 MHz is 424 ohm, so the RF bands alone give a noise factor of 23.4;
the baseband adds 0.95 (T = 0.0072) and kT/C 7.1. The clocked fit passed its
guard at both ss_cold points on this ta (3.7 and 2.7 %), where the
first-landing ta failed it at -40 C.


11.6  Landed circuit, three corners
-----------------------------------

``signoff sim signoff/betsinc.toml model`` on commit efd3e52 (series-capacitor
ta merged, schematic blocks, extracted bank, no mismatch) gave the figures
below, at each corner's own supply and the noise row's two temperatures.
The bandwidth row is met everywhere and the noise row misses at ss and 85 C
only. ``signoff sim signoff/betsinc.toml agree --corner ss_cold`` read the
chain at 13.55 dB against the model's 16.28 dB, so the agreement row misses
by 2.73 dB there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Gain at 1 MHz (dB)
     - Bandwidth (MHz)
     - Noise figure, estimate (dB)
   * - tt
     - -40 C
     - 19.78
     - 1.200
     - 10.32
   * - tt
     - 85 C
     - 17.20
     - 1.195
     - 13.55
   * - ss_cold
     - -40 C
     - 16.28
     - 1.124
     - 12.16
   * - ss_cold
     - 85 C
     - 14.88
     - 1.130
     - 14.97
   * - ff_hot
     - -40 C
     - 21.00
     - 1.249
     - 9.61
   * - ff_hot
     - 85 C
     - 18.36
     - 1.239
     - 12.77


11.7  Commutation share of the front end
----------------------------------------

The model took the charge per LO cycle from gm into a held CH with the LO
held high, which the first-landing ta matched within 0.49 dB (section 11.2)
and the series-capacitor ta missed by 2.25 to 2.73 dB. The runs below hold
CH at the precharge level with a source and keep the LO running, with ta,
lodrv, Cc, VCM's decoupling and the wire loads as the macro connects them
and 2 mV at LO + 1 MHz behind 50 ohm. They are plain ngspice runs of
scratch decks with the circuit of the model bench's front-end deck
(``benches/model/front.sp``), on the headers and netlist of the CI run on
5cb81f9 (schematic ta and lodrv, no bank in the deck). Each reads the IF
current into CH and the pin's RF amplitude by lock-in over one IF period
from 0.25 us. The table gives that current per
volt at the pin, against the gated gm (divider times gm over pi) of the
same run's .ac figures, with VCM on its own replica and with VCM held at
its level by a source.

.. list-table::
   :header-rows: 1

   * - Corner
     - Divider gm / pi (mS)
     - Clocked, VCM on its replica (mS)
     - Clocked, VCM held (mS)
     - VCM at 1 MHz (mV)
   * - tt
     - 2.854
     - 2.122 (0.743)
     - 2.852 (0.999)
     - 6.27
   * - ss_cold
     - 1.905
     - 1.359 (0.713)
     - 1.897 (0.996)
     - 6.32
   * - ff_hot
     - 3.220
     - 2.357 (0.732)
     - 3.218 (0.999)
     - 5.84

With VCM held the clocked current equals the gated gm within 0.4 %, so the
commutation through Cs loses no charge of its own. The dump switch puts the
opposite of CH's IF current into VCM, and VCM's IF voltage comes back to CH
through IOUT and Cs as they switch. Taken as a conductance G that returns
G times VCM's IF voltage to CH, with VCM's own impedance Z, the two tt runs
give Z/(1 + GZ) of 1.10 kohm (VCM's voltage over the ideal current) and
1/(1 + GZ) of 0.743, so Z is about 1.48 kohm at 1 MHz and G about 0.23 mS. An ideal
resistor from VCM to its own level, added in a scratch copy of the tt run,
raised the share to 0.872 with 1 kohm (VCM at 2.97 mV) and 0.942 with
250 ohm (1.15 mV).

A clocked run with CH and both banks as in the model bench's clocked deck,
the RF tone at the pin in place of the injected current, reads each slot's
charge through the recursion fitted from the injected runs. At tt it gives
2.124 mS per pin volt against 2.755 mS from the model's gm, divider and
sampling share, 2.26 dB low, where the chain read 2.25 dB below the model.
The read-out factors of the model (pole b, settling and follower) therefore
account for the chain within 0.01 dB at tt, and the gap lies in the charge
per slot. The share taken with CH held predicts 2.048 mS, 0.32 dB below that
run. The held run leaves out CH's own motion, the likely source of that
difference, which was not split further.

The model bench now runs ``benches/model/front.sp`` at its corner beside the
clocked pair and prints the IF current and the commutation share, and the
model multiplies the charge per LO cycle by that share. T keeps the IF
current of the held .ac run, so the baseband path's own return through VCM
is not in the noise estimate, while its RF side carries the share.
``make model-step`` does not vary the front-end deck's step. The deck run
alone at tt at a forced 5 ps step read 2.1238 mS per pin volt against
2.1218 mS at 10 ps, 0.008 dB apart (298,066 and 195,917 timepoints). The
front-end run costs about one core-minute at each bench point.

The table gives the agree bench (``signoff sim signoff/betsinc.toml agree
--corner CORNER``, one corner at a time) after the change, on this
branch's 1919f68 with the extracted bank and the other blocks as
schematics, against the CI run on 5cb81f9 before it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Commutation share
     - Model before (dB)
     - Model (dB)
     - Chain (dB)
     - gain_error_db
   * - tt
     - 0.7434
     - 18.34
     - 15.76
     - 16.09
     - 0.33
   * - ss_cold
     - 0.7137
     - 16.28
     - 13.35
     - 13.55
     - 0.20
   * - ff_hot
     - 0.7318
     - 18.36
     - 15.64
     - 15.80
     - 0.16

``signoff sim signoff/betsinc.toml model`` at the three corners on the same
code gave the figures below. The bandwidth does not move, because the
share scales the gain alone. The noise estimate rises where kT/C and the
baseband are referred to the pin through the lower gain, and it now misses
14 dB at tt and 85 C as well as at ss, 1.62 V and 85 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Commutation share
     - Gain at 1 MHz (dB)
     - Bandwidth (MHz)
     - Noise figure, estimate (dB)
   * - tt
     - 27 C
     - 0.7434
     - 15.76
     - 1.197
     - 12.80
   * - tt
     - -40 C
     - 0.7712
     - 17.52
     - 1.200
     - 10.81
   * - tt
     - 85 C
     - 0.7212
     - 14.36
     - 1.195
     - 14.37
   * - ss_cold
     - -40 C
     - 0.7137
     - 13.35
     - 1.124
     - 13.05
   * - ss_cold
     - 85 C
     - 0.6870
     - 11.62
     - 1.130
     - 16.07
   * - ff_hot
     - -40 C
     - 0.7831
     - 18.88
     - 1.249
     - 10.05
   * - ff_hot
     - 85 C
     - 0.7318
     - 15.64
     - 1.239
     - 13.56


12  Phase-free DC with the series capacitor
===========================================

The rejection record with the runs at 180 and 270 degrees (``python3 -m
betsinc.record --opposite``) ran on commit b7e18f1 with the netlist of the
CI run on 5cb81f9 (schematic blocks, extracted bank): at tt without
mismatch, and at ss_cold sample 2 with that run's own header, every code
at 4 as the trim bench chose. Each record's five sessions took 340,183
(ss_cold) and 339,320 (tt) timepoints, and the ROT and RD edges agreed to
0.000 ps. The ss_cold figures equal the CI run's to the last digit. The
table below gives the split.

.. list-table::
   :header-rows: 1

   * - Record
     - Bank
     - Rejection (dB)
     - Alias alone (dB)
     - Phase-free DC (uV)
   * - tt, no mismatch
     - A
     - -58.85
     - -58.85
     - -0.11
   * - tt, no mismatch
     - B
     - -58.71
     - -58.73
     - +0.34
   * - ss_cold sample 2
     - A
     - -60.70
     - -62.66
     - +3.39
   * - ss_cold sample 2
     - B
     - -60.07
     - -61.90
     - +3.73

On the first-landing front end the same ss_cold sample 2 read an alias of
-61.1 and -59.6 dB and a phase-free DC of +27.4 and +27.8 uV. The series
capacitor has taken the DC to about an eighth, inside the 12 uV budget, and
the alias now sets the figure at both records. The other corners and
samples, and the level step at 2 and 1 mV read at CH, CB and OUT, are not
run yet on this front end.


13  Record proof (``make record-proof``)
========================================

The proof runs the trim bench's record on two trim jobs of the CI run on
5cb81f9 (schematic blocks, extracted bank, each job's own header with the
sample's seed, its cells and its codes, every code at 4 in both): tt sample
1 and ss_cold sample 2. Each case is recorded three times: with the CI
settings (forced 15 ps step, reltol 1e-5, xtrtol 700), at half that step,
and at reltol 1e-6 (xtrtol 7000) with the same step. Levels are taken of
the finer record's A1. The bounds are -70 dB of A1 for the residue moved,
for any single sample moved and for the change from one sample of a bank to
its next (drift), and 0.5 dB for the figure moved.

13.1  Reference at 0.5 mV
-------------------------

With the LO + 1 MHz reference at 0.5 mV, reltol 1e-6 moved the residues by
-93.0 and -90.0 dB of A1 at tt and -100.6 and -118.1 dB at ss_cold, and the
figures by 0.05 dB at most. The samples at ss_cold were not flat: bank B
moved by -65.8 dB of A1 from one sample to the next in both records. Over
the eight samples from 2.13 us on (the CI run's own 10 ps record), a
constant per bank plus a 1 MHz sine fits the residue to 0.34 uV (in phase)
and 0.65 uV (quadrature) rms, with a sine of 2.8 and 3.0 uV, while a
constant plus a 0.5 us decay leaves 1.5 uV. The samples therefore carry the
product of the reference and the notch tone, which mixes to 1 MHz at CH,
and the window is settled. Two samples 106 degrees of the IF apart do not
average that product out, and it moved the bank A figure by 1.4 dB against
the fitted constant.

With the reference at 0.1 mV A1 is scaled by 20. At ss_cold sample 2 the
record with 0.1 mV read A1 of 10.940 mV against 10.944 mV at 0.5 mV, and
its residues (+0.61 + 11.78j and -1.13 + 11.31j uV) match the constants of
the fit above within 0.5 uV.

13.2  Reference at 0.1 mV
-------------------------

The table gives the CI record and the comparison with reltol 1e-6. Both
records of a case took the same timepoints (233,813 at tt, 232,422 at
ss_cold), and in each record the three runs put every ROT and RD edge at
the same time within 0.000 ps.

.. list-table::
   :header-rows: 1

   * - Case, bank
     - Rejection, CI (dB)
     - Figure moved (dB)
     - Residue moved (dB of A1)
     - Largest sample moved (dB of A1)
     - Drift, CI / reltol 1e-6 (dB of A1)
   * - tt sample 1, A
     - -58.58
     - -0.09
     - -86.4
     - -85.6
     - -89.0 / -91.7
   * - tt sample 1, B
     - -58.14
     - -0.07
     - -85.7
     - -85.3
     - -94.0 / -94.7
   * - ss_cold sample 2, A
     - -59.35
     - +0.22
     - -88.7
     - -82.4
     - -94.8 / -84.3
   * - ss_cold sample 2, B
     - -59.67
     - 0.00
     - -127.8
     - -113.7
     - -80.0 / -79.8

A1 read 16.047 mV at tt and 10.940 mV at ss_cold. Against the CI run's own
records at 10 ps and reltol 1e-6 (0.5 mV reference), the 15 ps record with
the same reference moved the residues by -96 and -83 dB of A1 at tt and by
-80.5 and -82.7 dB at ss_cold.

The half-step records did not run to their end. At 7.5 ps and at 7.4 ps,
with reltol 1e-5, all six sessions of each stopped at 2.78397 us with a
timestep too small at xdut.xlo.sample1 or xdut.xlo.lop, the LO edge that a
CLK8 rising edge ends with, a few ulps apart (section 5). The half-step
part of the proof is therefore not made, and stands in ``signoff/pending``.
Run n of the tt case alone, at 7.5 ps with CLK8 delayed by 10 ps against
LO (its pulse delay 10 ps, every other line the same), ran to 3.2 us in
446,831 timepoints. A record deck with that delay would have to be proven
again at 15 ps, at 7.5 ps and at reltol 1e-6, and its later ROT edges
checked against ``make dr11``; that is not done yet.

13.3  Cost
----------

A 15 ps session takes 232,000 to 234,000 timepoints against about 340,000
at 10 ps. Run alone, the CI record session costs about 8 core-minutes
(tool notes, item 18), against about 14 at 10 ps and reltol 1e-6. With 18
sessions and two other jobs on 8 cores the 15 ps sessions of this proof
took 7 to 9 core-minutes each, read from ps while they ran.

13.4  The cheaper setting on the trial gm bias
----------------------------------------------

On the trial gm bias of ta (section 13.5),
``signoff sim signoff/betsinc.toml trim --corner ss_cold,ff_hot`` ran the
trim bench with its records at 15 ps and reltol 1e-5 on commit 9f23a40
(schematic blocks, extracted bank, three samples). Every code stayed at 4.
The table gives the figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample 1, A / B (dB)
     - Sample 2, A / B (dB)
     - Sample 3, A / B (dB)
   * - ss_cold
     - -58.79 / -58.82
     - -54.23 / -54.55
     - -59.00 / -58.92
   * - ff_hot
     - -54.53 / -54.49
     - runs parted
     - -52.65 / -52.75

At ff_hot sample 2 the three runs took 237,759, 237,764 and 237,971
timepoints and their ROT and RD edges parted by 11.1 ps, so the record
refused them. The same record at 15 ps and reltol 1e-6 parted by 11.0 ps.
At 10 ps and reltol 1e-5 the three runs kept 337,946 timepoints and equal
edges, and read -54.73 and -54.67 dB, and at 10 ps and reltol 1e-6 they
did too (337,946 timepoints, -55.02 and -54.98 dB, samples flat within
-78.4 dB of A1). A 15 ps step therefore does not hold
the runs together on every sample, and the trim bench keeps the deck's own
10 ps and reltol 1e-6.

13.5  CI run on the trial gm bias
---------------------------------

A trial cascode bias of ta's main inverter, chosen for gm at ss, 85 C and
1.62 V (xmbn w = 0.6 um, the PMOS cascode gate at 0.19 VDDA, the replicas
on gates of their own at the landed density), raised gm to CH there from
6.2 to 8.5 mS. ``signoff sim`` on commit 9f23a40 read the noise estimate
at 14.01 dB at ss_cold and 85 C (16.07 dB before), model agreement of
0.24 dB at tt, macro power 4.27 mW, and chain gain 18.23, 16.50 and
16.59 dB with SNDR 64.0, 69.3 and 66.4 dB at tt, ss_cold and ff_hot.

The clean-clone ``.ci/run`` on commit 70b0e66, with that bias and the
record's reference at 0.1 mV, read rejection after trim from -53.9 to
-60.1 dB at every job but one: at tt sample 3 the record's three runs at
10 ps and reltol 1e-6 put their ROT and RD edges 0.645 ps apart, and the
record refused them, so signoff reported an error on the two rejection
rows. Both changes were taken back, which returns the trim bench to the
record that the CI run on 5cb81f9 held at every job (its deck is the same
byte for byte). Which of the two parted the runs was not found. That run
took 84.8 minutes of test-run wall time and 550.5 core-minutes on 8 cores,
and caught every planted fault (three of three in betsinc, one of one in
the bank).


14  Sign convention of the trim step (``make sign-convention``)
================================================================

The trim procedure accepts tester data only if the first notch moves with
one capacitor's code as the model core predicts, in phase within 30 degrees
and in size within 0.67 to 1.5 times, and only if the model's step lies at
least 30 degrees off the real axis, where a conjugated copy cannot pass
(architecture, section 7). ``make sign-convention`` measures that step on
transistors. It runs two records at tt without mismatch on the schematic
cells, one with every code at 4 and one with bank A capacitor 2 at code 7,
each with runs n, 0 and 90 at a forced 10 ps step and reltol 1e-6. The measured step is the second record's
residue over its A1 less the first record's. The model core's step comes
from the .ac capacitances of the record's own netlist and the leakage h
measured on transistors, as in ``make dr3``. The procedure's own step rule
judges the measured step and its conjugated copy, and the target passes only
if it accepts the first and refuses the second. With ``SIGN_CASE`` and
``SIGN_STEPPED`` the same target steps another capacitor.

The records ran with the inputs of commit 20853bb and the checks on commit
abfeafa, whose changes touch none of the records' inputs. Every session took
339,321 timepoints, the three runs of each record put every ROT and RD edge
at the same time within 0.000 ps, and the measured h was 0.962. The table
below gives the records.

.. list-table::
   :header-rows: 1

   * - Codes
     - A1 (mV)
     - Residue A (uV)
     - Residue B (uV)
     - Rejection A / B (dB)
   * - every code at 4
     - 16.0069
     - +0.31 - 0.89j
     - +0.80 - 0.10j
     - -84.61 / -85.95
   * - A2 at 7
     - 16.0081
     - -16.83 - 22.46j
     - +1.27 + 0.34j
     - -55.12 / -81.73
   * - A3 at 7
     - 16.0086
     - -27.39 - 4.02j
     - +1.77 - 0.14j
     - -55.24 / -79.12

The steps are given below in dB of A1 and in degrees, with the ratio of the
measured step to the model core's and that of its conjugated copy.

.. list-table::
   :header-rows: 1

   * - Step, bank
     - Measured
     - Model core
     - Ratio
     - Conjugated copy
   * - A2 at 7, A
     - -55.28 dB, -128.5
     - -57.92 dB, +72.6
     - 1.354, +158.9
     - 1.354, +55.8
   * - A2 at 7, B
     - -87.91 dB, +43.4
     - -86.63 dB, -107.4
     - 0.863, +150.8
     - 0.863, +63.9
   * - A3 at 7, A
     - -55.18 dB, -173.5
     - -57.73 dB, +117.6
     - 1.340, +68.8
     - 1.340, +55.9
   * - A3 at 7, B
     - -84.37 dB, -1.9
     - -82.52 dB, -62.4
     - 0.808, +60.5
     - 0.808, +64.2

The rule refuses the chip's step of capacitor 2 (+159 degrees) and its
conjugated copy (+56 degrees), so the target fails. The capacitor 3 record
was added to tell a rotation from a conjugation. The model's step turned by
+45 degrees from capacitor 2 to capacitor 3 and the measured step by
-45 degrees, while the conjugated copy held 1.34 to 1.35 times the model at
+56 degrees for both. The record's residue is therefore the conjugate of
the model core's response after that response is turned by about
+56 degrees and made 2.6 dB larger. Bank B's conjugated copy held +64
degrees for both capacitors.

The conjugation follows from the record's definition. For a tone
sin(wt + phi) the alias at DC reads Re(G exp(j phi)) for some complex G, so
(D0 - Dn) + j(D90 - Dn) is the conjugate of G. The turn is not traced yet.
The tone's phase is counted from time zero, and in run n of the A2 record
bank A's ROT0 rises 32.1 LO cycles into each 64-cycle frame, which would
give 180 degrees of it if the model core's slot 0 starts at that edge. The
front end's phase at the RF and the sign of the chain are not measured.

Bank B's steps lie 29 to 33 dB below bank A's (0.6 to 1.0 uV at OUT) and
within 2 dB of the model core. Bank A's step is 2.5 to 2.6 dB larger than
the model core's, against the 1.9 dB gap of ``make dr3`` (section 6), whose
model core took h = 0.933.

Each record session took 8.8 to 9.6 minutes on one core, so each record
cost about 28 core-minutes and the target's two records 56 core-minutes in
19 minutes of wall time. Each check (the .ac capacitances and the leakage
run) took 1.4 minutes on one core. The capacitor 3 record cost another
27 core-minutes.

15  Record grid and settings
============================

15.1  Why the runs parted
-------------------------

In the CI run on 70b0e66 the record at tt sample 3 was refused with its
ROT and RD edges 0.645 ps apart, although its three runs took the same
339,323 timepoints. Their time grids were equal up to 1.3047 us, just
after the notch tone starts, and then parted. The steps that differ are
not forced 10 ps steps but shorter ones that the truncation test chose
(9.80 ps, then 6 to 7 ps), and the difference grew to 0.65 ps. Since d_cosim takes CLK8's
crossing at a timepoint, the sequencer's edges moved with the grid. The
other records of that run show the same parting from the tone's start, by
3e-5 ps (ss_cold sample 2) to 1.05 ps (ff_hot sample 2) at most, and each
was refused or passed according to where its edges fell.

With xtrtol raised from 7000 to 700,000 (0.7/reltol), the truncation test
no longer cuts a step, so every step is the forced one or ends on a
breakpoint. On the same case, runs n and 0 to 1.6 us took the same 168,280
timepoints, equal to 0 s, and at 15 ps to 3.2 us the same 228,254.

15.2  Half step
---------------

The half-step record does not run at 7.5 ps. Run n of the same case
stopped with a timestep too small at 2.78397 us, beside an LO edge
(xdut.xlo.sample1), without the truncation test as with it, and at
0.553 us (xdut.xlo.lop) with CLK8 1 ps behind LO. At 5, 7 and 8 ps, with
KLU and bypass, run n alone ran to 3.2 us (660,348, 473,467 and 418,234
timepoints). The record therefore runs at a forced 14 ps step and its
proof at 7 ps.

15.3  Cost
----------

ngspice's own accounting (rusage) of run n to 1.6 us at 10 ps on the same
case gives the cost of each solver setting. Every run took 169,156
timepoints and about 572,000 Newton iterations, 3.4 a timepoint, and the
device load took about 70 % of the time.

.. list-table::
   :header-rows: 1

   * - Solver
     - Time (s)
     - Device load (s)
   * - Sparse, reltol 1e-6 (the landed deck)
     - 325
     - 223
   * - KLU, reltol 1e-6
     - 296
     - 209
   * - KLU, reltol 1e-5
     - 275
     - 194
   * - KLU with bypass, reltol 1e-6
     - 231
     - 150

reltol 1e-5 saves little, because the iterations per timepoint hardly
change, so the record keeps 1e-6, and the forced step sets the number of
timepoints.

15.4  Device bypass
-------------------

A first proof (``make record-proof`` on commit ab11ba2, with KLU and device
bypass) compared the record at 14 ps with the same record at reltol 1e-7 on
the sparse solver without bypass. At tt sample 1 bank A's residue moved by
2.08 uV (-80.3 dB of A1) and its figure by 0.29 dB. At ss_cold sample 2
both banks' residues moved by 3.15 uV (-75.6 dB), by about the same
+2.2 + 2.2j uV, and the figures by 0.90 and 0.81 dB, over the 0.5 dB bound.
A shift equal in the 0 and 90 degree runs is a DC that the tone runs carry
and run n does not. The same ss_cold record at 14 ps and reltol 1e-6
without bypass, once on KLU and once on the sparse solver, read the tight
record's residues within 0.1 nV (-58.04 and -57.38 dB). Bypass alone moved
them, so the record runs on KLU without it.

The record's settings are now a forced 14 ps step, reltol 1e-6, xtrtol
700,000, KLU, and the reference at 0.1 mV.

15.5  Proof of the present settings
-----------------------------------

``make record-proof SIGNED=build/records/proof_cases`` ran on commit
a45856c with the cases tt sample 1 and ss_cold sample 2 on the cells of
72886d6. The ss_cold case is that job's folder from the ``signoff sim``
trim run of section 16.3. The tt case holds the header that signoff writes
for tt sample 1, the same cells and every code at 4, because the tt run's
folder had been emptied by the next run. In the CI record (14 ps, reltol
1e-6, KLU) and the tight record (14 ps, reltol 1e-7, sparse solver) the
three runs took the same 247,862 timepoints with their edges 0.000 ps
apart. The table compares them, with levels of the tight record's A1.

.. list-table::
   :header-rows: 1

   * - Case, bank
     - Rejection, CI (dB)
     - Figure moved (dB)
     - Residue moved (dB of A1)
     - Drift, CI / tight (dB of A1)
   * - tt sample 1, A
     - -56.16
     - -0.15
     - -86.3
     - -88.0 / -90.8
   * - tt sample 1, B
     - -56.21
     - -0.14
     - -86.0
     - -85.1 / -86.0
   * - ss_cold sample 2, A
     - -58.04
     - 0.00
     - below -160
     - -85.8 / -85.8
   * - ss_cold sample 2, B
     - -57.38
     - 0.00
     - below -160
     - -85.6 / -85.6

Against the tighter solver the record holds within the bounds at both
cases. The half-step record at 7 ps did not run: all six sessions stopped
with a timestep too small at 2.78397 us at xdut.xlo.sample1, the LO edge
that a CLK8 edge ends with a few ulps apart. With device bypass the same
7 ps record had run to its end but parted its grids there by ulps, and its
edges by 0.142 ps. The half-step part of the proof is therefore still not
made.

15.6  CI run on the present settings
------------------------------------

The clean-clone ``.ci/run`` on commit af7ffec printed SIGNOFF OPEN with
only setup_slack_slow pending, and SIGNOFF PASS for the bank. It caught
three of three planted faults in betsinc and one of one in the bank. Every
trim record's three runs took the same 247,862 timepoints with their edges
0.000 ps apart. The test run took 86.4 minutes of wall time and 536.9
core-minutes on 8 cores: 70.7 minutes for the spec check, then 15.2 for
the planted faults. The trim jobs took 24 to 27 minutes each, the chain
runs 28, the model bench's points 10 to 19 and the agree bench's 13 to 16.

16  Gain bias and the VCM replica
=================================

The noise row missed at ss, 85 C and 1.62 V (16.07 dB) and at tt and 85 C
(14.37 dB) on the landed cell. Two changes to ta bring it within 14 dB at
every corner and temperature. First, the main inverter's cascode bias is set
for gm, as in the trial of section 13.5 (xmbn 0.6 um, the PMOS cascode gate
at 0.19 VDDA, the replicas on gates of their own at the landed density).
Second, the dump replica on VCM grows from an eighth to half a slice. The
larger replica lowers VCM's IF impedance, which sets the front end's
commutation share (section 11.7, design notes 1.7).

16.1  Model bench
-----------------

``signoff sim signoff/betsinc.toml model`` ran at tt, ss_cold and ff_hot,
one corner at a time, on the cells of commit 72886d6 (schematic blocks,
extracted bank). The table gives the model's figures at each bench point.
The noise factor terms are those of the estimate (RF bands, baseband with
its T, and sampled kT/C, the last two referred through the commutation
share).

.. list-table::
   :header-rows: 1

   * - Point
     - Gain (dB)
     - Bandwidth (MHz)
     - Noise estimate (dB)
     - RF bands
     - Baseband
     - kT/C
     - Commutation share
   * - tt, -40 C
     - 20.38
     - 1.224
     - 9.59
     - 7.48
     - 0.09
     - 1.52
     - 0.930
   * - tt, 27 C
     - 18.57
     - 1.228
     - 11.36
     - 10.60
     - 0.14
     - 2.95
     - 0.918
   * - tt, 85 C
     - 17.03
     - 1.234
     - 12.83
     - 14.01
     - 0.17
     - 4.99
     - 0.907
   * - ss_cold (-40 C)
     - 17.23
     - 1.166
     - 11.15
     - 9.99
     - 0.28
     - 2.76
     - 0.910
   * - ss, 85 C, 1.62 V
     - 15.69
     - 1.184
     - 13.72
     - 17.22
     - 0.41
     - 5.92
     - 0.900
   * - ff_hot (85 C)
     - 16.93
     - 1.272
     - 12.62
     - 12.33
     - 0.08
     - 5.87
     - 0.901
   * - ff, -40 C
     - 20.73
     - 1.269
     - 9.18
     - 6.64
     - 0.04
     - 1.60
     - 0.928

The worst point, ss at 85 C and 1.62 V, reads 13.72 dB against 14 dB
(16.07 dB on the landed cell, 14.01 dB with the gm bias alone). Against
the gm bias alone, the kT/C term fell from 7.3 to 5.9 and the baseband term
from 0.68 to 0.41. The commutation share at that point is 0.90, against
0.69 on the landed cell.

16.2  Blocks and rows at tt
---------------------------

``make crossings`` on the same cells gives ta's figures at every corner
and crossing. VCM's replica reads 354 ohm at 1 MHz at tt and 221 to 568 ohm
over all eleven, within its 1 kohm everywhere (1232 to 2367 ohm before).
ta's gm is 15.0 mS at tt and 9.9 to 10.2 mS at ss_cold, ss_cold_rclow and
ss_hot_lv. ta with its replicas draws 3.95 mW at tt (3.55 mW with the gm
bias alone). The bias loop's phase margin is 92.1 to 94.2 degrees, and
start-up enters its 5 mV band within 36.1 us at every corner and crossing,
including ss_hot_lv, which did not settle within 260.7 us on the landed
cell.

``signoff sim`` at tt, one bench at a time, read a chain gain of
18.82 dB with an SNDR of 63.7 dB, and macro power of 4.68 mW against the
5 mW row.

16.3  Trim records
------------------

``signoff sim signoff/betsinc.toml trim`` ran at tt and then at ss_cold on
the same cells, with the record of section 15 at a forced 15 ps step on
KLU with device bypass (commit 85edf53), settings that section 15 later
changed. Every code stayed at 4, and in every record the three
runs took the same 228,254 timepoints with their edges 0.000 ps apart.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample 1, A / B (dB)
     - Sample 2, A / B (dB)
     - Sample 3, A / B (dB)
   * - tt
     - -56.23 / -56.28
     - -56.75 / -56.02
     - -56.75 / -56.84
   * - ss_cold
     - -57.22 / -57.41
     - -59.53 / -58.91
     - -58.34 / -58.17

At tt sample 2 bank A's two samples in the window differ by -66.3 dB of
A1 (drift), against -73 to -95 dB elsewhere, so its window is not as flat
as the others. That sample is not one of the proof's cases.

17  Rotation retimed by LO (``make dr11``)
==========================================

swdrv takes the 16 ROT phases on the first LO fall while CLK8 is low. Three
latches on LOP and LON take CLK8 in LO high and delay it by one LO cycle, a
NOR of the two gives an enable that settles in LO high, and the strobe is
LON NAND enable, open for one LO low a slot. Each rotation stage is a
clocked inverter on the strobe with a weak keeper and a driver whose
pull-down is the stronger side. RD, PRE and FAST are buffered as before.

``benches/dr11.sp`` drives swdrv's 21 phase inputs from sources that switch
rot_delay after each CLK8 edge (100 ps edges), with lodrv making LOP and
LON from the same LO, both banks on the gates, the macro's estimated wire
loads, CH at 6 pF, and IOUT, VCM and VPRE behind 2 kohm, 1 kohm and 300 ohm
at 0.7 V. One session sweeps rot_delay from 0.1 to 2.0 ns in 0.2 ns steps
(and 2.0 ns), one transient of 350 ns each with a forced 10 ps step
(37,164 timepoints, about 1.5 minutes on one core). An edge is the time at
which a gate crosses V(CH) plus the ROT switch's Vth at the operating
point, and LOP is read at the same level. Each edge is timed against the
LOP fall that follows its CLK8 edge by half a slot and the LOP rise after
it; ``python -m betsinc.edges`` refuses a run in which an edge falls outside
that window or within 100 ps of either end, in which a gate rises less than
50 ps after the previous gate has fallen (bank B capacitor 7 into bank A
capacitor 0 included), or in which the 16 rising or the 16 falling edges
spread over more than 50 ps.

The table below gives the least margins over the sweep, on the schematic
cells of commit 03e8712, without mismatch. At fs_typ and sf_typ the sweep
holds the routed sequencer's two delays, 0.69 and 2.08 ns (``make dr11
CORNER=fs_typ DR11_DELAYS="0.69n 2.08n"``). Every run of a sweep read the
same figures within 0.1 ps, so no arrival of the sequencer's outputs from
0.1 to 2.0 ns moves an edge.

.. list-table::
   :header-rows: 1

   * - corner
     - switch level (V)
     - fall after LOP fall (ps)
     - rise before LOP rise (ps)
     - break before make (ps)
     - skew (ps)
     - rise after LOP fall (ps)
   * - tt
     - 1.254
     - 266.6
     - 743.0
     - 126.6
     - 8.42
     - 396.9
   * - ss_cold
     - 1.360
     - 405.5
     - 489.2
     - 250.0
     - 14.97
     - 662.5
   * - ff_hot
     - 1.144
     - 196.8
     - 845.4
     - 82.1
     - 5.44
     - 282.1
   * - fs_typ, routed delays
     - 1.304
     - 258.7
     - 764.0
     - 131.2
     - 8.20
     - 393.5
   * - sf_typ, routed delays
     - 1.205
     - 275.5
     - 716.1
     - 123.6
     - 8.67
     - 402.9

The routed sequencer's outputs reach swdrv 0.69 ns after CLK8 at the fast
Liberty view and 2.08 ns at the slow one (``make flow``, commit 0b8c921), so
both fall inside the sweep. At ss_cold the rising gate crosses the switch
level (84 % of the 1.62 V supply) 0.66 ns after LOP falls, which leaves
0.49 ns before LOP rises. At ff_hot the break before make is the least,
82 ps, and the falling edge comes 0.20 ns after LOP falls.

The strobe's LO-rate load (its latches' clock gates and the NAND's LON
input, with the LOP and LON taps) was cut after the first power run, which
read 65 uW in swdrv and 78.6 uW more on VDDD than the macro without the
retiming. A NAND pull-down of 2 um on LON instead of 3 um and pull-ups of
0.84 um, with the strobe placed at lodrv's output stage so that its taps
carry 5 fF of wire rather than 10 fF, moved each edge by up to 26 ps and
cut the break before make at ff_hot from 73 to 59 ps (commit c9e6a5d,
4.7388 mW for the macro, 62.7 uW in swdrv). The stages' and latches'
keepers then went to save simulation time (design notes, section 4), which
gave the figures of the table. The power bench at tt (``signoff sim``,
commit 03e8712) reads 4.7267 mW for the macro, 0.5253 mW on VDDD against
0.4766 mW on the cells of 6dbf632, and 47.9 uW (26.6 uA) in swdrv's own
PMOS channel currents. VDDA carries 4.2014 mW, of which ta takes 3.95 mW
(``make crossings``, section 16), so lodrv, swdrv, the sequencer and sf
together take about 0.78 mW of the 0.8 mW that the architecture allows
them.

The first cut took its strobe from a three-input NAND of LON and both
latches into the 16 pull-up gates, a clocked inverter of minimum devices
and a pull-up of 1.5 um. At tt the gates fell 0.44 ns and rose 0.75 ns
after LOP fell, and the strobe closed 0.49 ns into LO high; at ss_cold the
rise would have come within about 0.2 ns of LOP's rise. The enable is now
settled in LO high, so the strobe is a two-input NAND of 3 um devices, and
the stage's devices are two to three times wider.

Static benches (the capacitances of the trim bench and the model bench's
static deck) hold LO at 0, which never opens the strobe, so the stages kept
whatever state the operating point chose. ``.nodeset`` of every stage's
state gave the right capacitances for most probes but not for all (at
state 0 with every switch open it read 22.6 pF, all sixteen closed). Those
benches now hold the strobe open with sources on its two nets, and the
capacitances at tt (commit 9496806, no mismatch) read 1066.17 fF for every
capacitor at code 4, with 6.2308 pF on CH with every switch open.

The rejection record (``python -m betsinc.record`` at tt, no mismatch,
schematic cells of commit c9e6a5d with the bank's schematic, 14 ps,
reltol 1e-6, reference at 0.1 mV) holds its three runs on one grid with
the retimed rotation: 247,862 timepoints in each, the sequencer's ROT and
RD edges 0.000 ps apart and the buffered gates 0.197 ps apart. It reads
A1 = 22.38 mV and residues of +11.98 + 11.37j uV (bank A) and
+12.13 + 11.78j uV (bank B), -62.6 and -62.4 dB, with the samples flat
within -86 dB of A1.

18  Replicas' own noise and the retimed rotation
================================================

The model bench now counts the noise of the VCM and VPRE replicas in its
noise estimate (DR43), and its clocked deck puts the ROT edges where the
retiming of DR45 puts them. Every figure in this section is from
``signoff sim signoff/betsinc.toml model`` with the blocks as schematics and
the extracted bank, one corner and temperature at a time (``--at temp=T``),
no mismatch.

18.1  Rotation edges in the clocked deck
----------------------------------------

The ROT gates of the clocked deck switch 4.5 LO periods after each slot's
CLK8-equivalent LO rise, on the first LO fall while CLK8 is low. Each ROT
gate falls 0.45 ns after that LO fall and the next one rises 0.15 ns later,
both inside LO low. RD and PRE keep their edges 0.30 and 0.34 ns after the
slot's LO rise. CH is sampled for the history fit 0.35 ns after the LO fall,
before the ROT gate falls, because a sample early in the slot would leave
most of the slot's charge on the capacitor that leaves. The table compares
the bench at tt before (commit 6dbf632) and after (commit 84d1bb0) the move.

.. list-table::
   :header-rows: 1

   * - Run at tt, 27 C
     - Gain (dB)
     - Bandwidth (MHz)
     - Noise estimate (dB)
     - Ch (pF)
     - h
   * - ROT after the LO rise
     - 18.571
     - 1.2282
     - 11.362
     - 7.9130
     - 0.94823
   * - ROT on the LO fall
     - 18.536
     - 1.2287
     - 11.370
     - 7.9203
     - 0.94798

The fit's misfit rose from 0.8 % to 1.4 %, within its 5 % bound.

18.2  Replica measurements
--------------------------

Each replica reaches its node (VCM, VPRE) through a series voltage source
in the model's decks, zero except in three more clocked runs. Runs vcm and
vpre carry 1 mV at 1 MHz on VCM and on VPRE, and run vpre_fold carries 1 mV
at 7.78 MHz on VPRE, which the precharge folds onto 1 MHz. CH's slot
samples from 0.3 us to the end of each 0.8 us run, less those of the quiet
run, are fitted with a 1 MHz tone and its seven frame-rate images below
27.12 MHz. The images are needed because the precharge hands each VPRE
sample to CH one capacitor a slot. With only the first two images the fit of
run vpre left 6 % unfitted at tt, against 1 % with all seven.

.noise of the model's ta deck (LO held high, sparse solver) refers each
replica's noise to its own series source at 1 MHz. VPRE's node noise is summed over its
aliases k x 6.78 MHz -/+ 1 MHz up to 1 GHz, and that sum over the 1 MHz
density is VPRE's folded weight. The weight takes the node's own roll-off
(the replica against its 10 pF decoupling), which is wider than the
precharge's, so it reads high. The bench refuses the weight if the
precharge passes 7.78 MHz more than 5 % above the node's own ratio. The
replicas' cross spectrum at 1 MHz comes from the noise of VCM - VPRE and of
VCM - jVPRE, where jVPRE is a copy of VPRE turned by 90 degrees through
ideal controlled sources and a capacitor, which add no noise. The copy is
checked by the noise of VPRE - jVPRE, twice VPRE's own.

The estimate adds three noise factors, each referred to the pin through
CH's gain for LO + 1 MHz (the model's slot charge through the history pole,
over Cr):

- VCM: its 1 MHz density through its transfer to CH,
- VPRE: its 1 MHz density times its folded weight through its transfer,
- cross: twice the real part of the VCM transfer times the conjugate VPRE
  transfer times the cross spectrum. Only VPRE's 1 MHz part correlates with
  VCM at 1 MHz.

18.3  Figures at every corner and temperature
---------------------------------------------

The bench ran on commit 7ad8b17 with the import wrap of 674dd25, which
changes no figure. The first table gives the replicas' measurements. The
transfers are CH's 1 MHz amplitude per volt at the source, the 7.78 MHz
ratio is run vpre_fold over run vpre (the node's own ratio in brackets),
and CH's gain is per pin volt for LO + 1 MHz.

.. list-table::
   :header-rows: 1

   * - Point
     - VCM to CH
     - VPRE to CH
     - 7.78 MHz ratio
     - VCM, VPRE (nV/rtHz)
     - Folded weight
     - Correlation
     - CH's gain
   * - tt, -40 C
     - 0.751
     - 0.203
     - 0.949 (0.988)
     - 4.21, 4.27
     - 9.49
     - 0.46
     - 14.72
   * - tt, 27 C
     - 0.757
     - 0.192
     - 0.943 (0.984)
     - 5.39, 5.46
     - 8.29
     - 0.50
     - 11.98
   * - tt, 85 C
     - 0.762
     - 0.181
     - 0.935 (0.981)
     - 6.38, 6.46
     - 7.59
     - 0.52
     - 10.05
   * - ss_cold (-40 C)
     - 0.651
     - 0.250
     - 0.915 (0.950)
     - 5.29, 5.44
     - 5.80
     - 0.55
     - 10.35
   * - ss, 85 C, 1.62 V
     - 0.676
     - 0.234
     - 0.895 (0.949)
     - 7.24, 7.38
     - 5.56
     - 0.56
     - 8.77
   * - ff_hot (85 C)
     - 0.838
     - 0.122
     - 0.961 (0.991)
     - 6.05, 6.10
     - 9.20
     - 0.47
     - 9.75
   * - ff, -40 C, 1.98 V
     - 0.821
     - 0.132
     - 0.984 (0.995)
     - 4.09, 4.13
     - 11.42
     - 0.43
     - 15.17

The correlation's phase is 0.3 to 0.9 degrees at every point, so the two
replicas' noise is about half common at 1 MHz, as their shared cascode
gates lead one to expect. The second table gives the noise estimate before
(section 16.1) and after the replicas are counted, with their three terms
as parts of the noise factor.

.. list-table::
   :header-rows: 1

   * - Point
     - Before (dB)
     - After (dB)
     - VCM
     - VPRE
     - Cross
     - Gain (dB)
     - Bandwidth (MHz)
   * - tt, -40 C
     - 9.59
     - 9.65
     - 0.058
     - 0.041
     - 0.012
     - 20.35
     - 1.224
   * - tt, 27 C
     - 11.36
     - 11.45
     - 0.145
     - 0.080
     - 0.029
     - 18.53
     - 1.229
   * - tt, 85 C
     - 12.83
     - 12.94
     - 0.292
     - 0.128
     - 0.056
     - 16.98
     - 1.233
   * - ss_cold (-40 C)
     - 11.15
     - 11.25
     - 0.138
     - 0.125
     - 0.046
     - 17.20
     - 1.166
   * - ss, 85 C, 1.62 V
     - 13.72
     - 13.87
     - 0.389
     - 0.269
     - 0.119
     - 15.67
     - 1.183
   * - ff_hot (85 C)
     - 12.62
     - 12.75
     - 0.338
     - 0.067
     - 0.036
     - 16.83
     - 1.271
   * - ff, -40 C, 1.98 V
     - 9.18
     - 9.23
     - 0.061
     - 0.019
     - 0.007
     - 20.70
     - 1.266

The worst point, ss at 85 C and 1.62 V, reads 13.87 dB against the 14 dB
limit. With the two replicas' 1 MHz noise fully correlated it would read
13.89 dB. Each point took 18 to 20 minutes of one core (10 minutes before
the three replica runs); the bench's time-out is now 45 minutes.

18.4  Limits of the replica terms
---------------------------------

The replica fits left at most 4.6 % of their signal unfitted (run vpre at
ss_cold), against the bench's 5 % bound. There the VPRE transfer still
rises through the window (0.250 from 0.3 us, 0.257 from 0.4 us), so the
VPRE term at ss_cold may read about 6 % low, 0.007 of the noise factor.

VCM's node noise at 433.92 MHz is 0.35 to 0.80 nV/rtHz, under 2 % of its
1 MHz power, and is not counted. The kT/C term already gives each Cr the
kT Cr of charge that a passive source at VPRE would leave, so the VPRE term,
which counts the replica's whole noise, reads high by up to the thermal
noise that such a source would give. The node's own kT/C (about 22 uV rms
on 10 pF at 85 C) is about half of the folded variance at ss, 85 C.

The ta deck of the ss, 85 C run, rerun with VPRE's decoupling at 20 pF and
at 40 pF, reads a folded weight of 3.25 and 1.99 against 5.56, so the VPRE
term would fall from 0.269 to 0.157 and 0.096 and the estimate to about
13.85 and 13.84 dB. VCM's own 1 MHz noise through its transfer is the
largest replica term at every point.

18.5  Replica runs in CI
------------------------

The clean-clone ``.ci/run`` on commit 9b7b110 spent 17.5 minutes of one
core on each model bench point, 9.3 of them in the three replica runs, and
with nine points, their planted-fault rerun and the agree bench after them
it would have run past CI's 120 minutes. The run at 7.78 MHz on VPRE
(``vpre_fold``) only checked that the precharge passes VPRE's first alias
no wider than VPRE's node does, which the seven points above all showed
(0.895 to 0.984 against 0.949 to 0.995). It has left the bench, so the
folded weight still comes from the node's .noise but that check is no
longer made in CI. The agree bench leaves out all three replica runs,
since it compares gain alone.


19  Shorter records and chain runs
==================================

19.1  Record at 28 ps
---------------------

``make record-proof`` ran the record at a forced 28 ps step (3.2 us, reltol
1e-6, KLU) on two trim jobs of the CI run on 9b7b110 (tt sample 1, ss_cold
sample 2, each with its header, cells and codes; schematic blocks and the
extracted bank), against 14 ps and against
28 ps at reltol 1e-7 on the sparse solver. A session took 131,566
timepoints against 247,862 at 14 ps and about 0.55 of its time. At tt the
record held: the figures moved by -0.08 and -0.05 dB and the residues by
-94.1 and -95.5 dB of A1 against 14 ps. At ss_cold it did not. The
figures read -62.96 and -60.92 dB at 28 ps against -57.96 and -56.54 dB at
14 ps, the residues moved by -55.7 and -55.6 dB of A1, and A1 itself by
1.6 %. The tighter solver at 28 ps read the 28 ps record within -132 dB, so
the step and not the solver made the difference, and 28 ps was not taken.

The read-out edges come from the circuit, so records at different steps
sample OUT up to about a step apart (6.4 ps here, in the middle of a held
slot). The proof now compares samples taken within 50 ps of each other and
prints the shift.

19.2  Settling after the tone
-----------------------------

Each bank's residue per sample, read from the 14 ps, 3.2 us records (tt
sample 1 and ss_cold sample 2 from the proof above, ff_hot sample 2 from
the CI run's own job), is given against the last sample of its bank, in dB
of A1. The tone starts at 1.304 us and FAST falls at 1.254 us.

.. list-table::
   :header-rows: 1

   * - Bank, time after the tone's start
     - tt sample 1 (dB)
     - ss_cold sample 2 (dB)
     - ff_hot sample 2 (dB)
   * - A, 0.531 us
     - -53.2
     - -66.4
     - -52.7
   * - A, 0.826 us
     - -72.2
     - -82.2
     - -77.4
   * - A, 1.121 us
     - -89.5
     - -88.0
     - -85.0
   * - A, 1.416 us
     - -87.9
     - -84.5
     - -78.2
   * - B, 0.678 us
     - -63.0
     - -80.1
     - -63.5
   * - B, 0.973 us
     - -81.5
     - -95.0
     - -88.6
   * - B, 1.268 us
     - -89.4
     - -83.4
     - -77.0
   * - B, 1.563 us
     - -86.1
     - -82.5
     - -79.2

From 0.83 us after the tone every sample lies within -72 dB of A1 of the
last, at every corner. The window therefore opens 0.95 us after the tone
(2.254 us). A first try ended the run at 2.75 us with two samples a bank,
but the A1 fit, which starts 0.5 us after FAST falls, then had seven
samples, and the record refuses a sine fit on fewer than eight. The run
now ends at 2.9 us: bank A keeps two samples (2.42 and 2.72 us), bank B
three (2.28, 2.57 and 2.87 us), and A1 spans about 1.15 IF periods. Taken
from the same 14 ps records, the new window moves the residues by -87.5 to
-98.2 dB of A1, the figures by 0.11 dB or less and A1 by 0.04 % or less.

19.3  Record at 20 ps
---------------------

``make record-proof PROOF_CASES="tt_sample_1 ss_cold_sample_2
ff_hot_sample_2" PROOF_ARGS="--half-step 14p"`` ran the record at a forced
20 ps step to 2.9 us with the new window on the same trim jobs, against
14 ps and against 20 ps at reltol 1e-7 on the sparse solver. Its half step,
10 ps, stopped in all three cases at 1.91764 us with a timestep too small at
the strobe latch's internal node (xdut.xsw.xstrobe.xnow.nd), so the finer
record ran at 14 ps. A 20 ps session took 159,035 timepoints and 535 to
542 s, a 14 ps one 224,622 timepoints and 658 to 742 s, with nine
simulations on 8 cores.

.. list-table::
   :header-rows: 1

   * - Case, bank
     - 20 ps (dB)
     - 14 ps (dB)
     - Residue moved (dB of A1)
     - Against reltol 1e-7: figure, residue (dB)
   * - tt sample 1, A
     - -58.19
     - -57.69
     - -80.1
     - -0.24, -87.0
   * - tt sample 1, B
     - -57.84
     - -57.39
     - -80.2
     - -0.21, -87.4
   * - ss_cold sample 2, A
     - -56.04
     - -58.00
     - -69.0
     - 0.00, -136.0
   * - ss_cold sample 2, B
     - -55.02
     - -56.59
     - -69.0
     - 0.00, -140.1
   * - ff_hot sample 2, A
     - -52.57
     - -52.26
     - -79.4
     - -0.01, -114.7
   * - ff_hot sample 2, B
     - -52.26
     - -51.95
     - -79.6
     - -0.01, -116.2

At ss_cold the figures moved by 1.96 and 1.57 dB and the residues by
-69.0 dB of A1, past both bounds, and at tt the figure moved by 0.50 dB,
on its bound. The ss_cold residue moved by 6.8 uV from 14 to 20 ps and by
31.6 uV from 14 to 28 ps, faster than the step grows, so the 14 ps record
itself may sit a few uV from the limit of a fine step there. That half-step comparison of the 14 ps
record cannot be run while 7 and 10 ps stop, so it stays pending. The
record keeps 14 ps and takes the new window and run end, which section
19.2 read on 14 ps records: one 14 ps session to 2.9 us took 224,622
timepoints against 247,862 to 3.2 us.

19.4  Chain step
----------------

``make dr17`` (schematic bank, no mismatch) ran the chain at forced steps
of 15, 12.5 and 10 ps at tt and at 15 and 10 ps at ss_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - Corner, step
     - Gain (dB)
     - SNDR (dB)
     - Timepoints
     - Time (s, eight runs at once)
   * - tt, 15 ps
     - 18.921
     - 60.73
     - 264,595
     - 721
   * - tt, 12.5 ps
     - 18.962
     - 61.89
     - 308,344
     - 842
   * - tt, 10 ps
     - 18.949
     - 61.63
     - 381,757
     - 1005
   * - ss_cold, 15 ps
     - 17.729
     - 58.35
     - 261,678
     - 815
   * - ss_cold, 10 ps
     - 17.696
     - 60.92
     - 382,903
     - 1115
   * - ff_hot, 15 ps
     - 17.533
     - 63.71
     - 263,059
     - 860
   * - ff_hot, 10 ps
     - 17.507
     - 66.00
     - 380,195
     - 1113

At 15 ps the gain is within 0.033 dB of 10 ps at every corner and the SNDR
within 2.6 dB, against rows of 12 and 30 dB, in about 27 % less time. The
chain deck, and with it the agree bench's chain run, now takes 15 ps. The
model's clocked runs keep 10 ps (section 11.3), so the agree bench's gain
error moves by no more than the chain's 0.033 dB.

19.5  Model bench
-----------------

The model bench's clocked runs at a forced 20 ps took 95,000 to 103,000
timepoints against 119,900 to 128,200 at 10 ps, but the bench took 13.3 and
14.9 core-minutes at ss, 85 C and at tt against about 14.4 at 10 ps, and moved
nf_est_db by -0.003 dB and the model's gain by +0.010 and +0.017 dB (runs
outside CI on the headers of the CI run on 9b7b110). With the truncation
test out of step control at 10 ps the clocked runs took the same
timepoints as with it (119,860 to 119,886 at ss, 85 C and 128,091 to
128,234 at tt), so the corners of the pulse sources set the steps. Neither
setting was taken.

19.6  Device bypass in the chain
--------------------------------

The chain at 15 ps with device bypass (``.option bypass=1``) ran in about
0.6 of the time but read a gain of 18.359, 17.520 and 16.791 dB and an SNDR
of 34.8, 33.5 and 26.5 dB at tt, ss_cold and ff_hot (schematic bank),
against 18.921, 17.729 and 17.533 dB and 60.7, 58.4 and 63.7 dB without
it. Bypass was not taken for the chain, nor tried further on the model
bench.


19.7  CI run on the shorter runs
--------------------------------

The clean-clone ``.ci/run`` on commit d81f4fd (schematic blocks, extracted
bank, the model from their block runs) printed SIGNOFF PASS for
betsinc and for the bank, with every spec item met (18 of 18) and every
planted fault caught (3 of 3 and 1 of 1). The test run took 100.1 minutes
of wall time and 546.8 core-minutes on 8 cores: 72 minutes for the spec
check and 28 for the planted faults. The trim jobs took 27.8 to 30.2
minutes each and tt sample 2, whose codes moved (bank B capacitor 0 at
code 3), 55.5; the chain runs 10.0 to 10.2, the agree bench 17.8 to 18.3,
the model bench's points 12.0 to 15.7 and its fault rerun 13.9 to 14.2 a
corner. Rejection after trim read -52.26 and -51.95 dB at ff_hot sample 2,
the worst case, and -57.69 to -58.75 dB before trim at tt. The chain read
an SNDR of 61.0, 57.9 and 62.8 dB and a gain of 18.91, 17.57 and 17.36 dB
at tt, ss_cold and ff_hot.

19.8  CI run on 04ba0fa
-----------------------

The clean-clone ``.ci/run`` on commit 04ba0fa, whose benches, cells and
settings are those of d81f4fd, printed SIGNOFF PASS for betsinc and for the
bank, with 18 of 18 spec items met and 3 of 3 and 1 of 1 planted faults
caught. Every figure of section 19.7 read the same, to the digits given
there. The test run took 121.0 minutes of wall time and 685.7 core-minutes
on 8 cores: 91 minutes for the spec check and 30 for the planted faults.
The long jobs took 10 to 33 % longer than in section 19.7: the trim jobs
35.4 to 38.5 minutes and tt sample 2 72.1, the chain runs 11.1 to 11.4, the
agree bench 21.3 to 22.1, the model bench's points 15.9 to 20.1 and its
fault rerun 14.6 to 16.2 a corner. Between the two commits ``git diff``
touches only the Makefile's dr17 target, the time-outs, the records, the
pending list and the datasheet, none of which a bench reads, so the
difference is taken to be the machine's. The run came out 1.0 minute over
CI's 120, and CI's own run of the commit did not end within its 120
minutes.

19.9  Switches closed in reset, FAST to frame 3
-----------------------------------------------

In reset the sequencer now closes every ROT, RD and PRE switch, so CH, the
sixteen capacitors and Cb are held at VPRE, and FAST falls as frame 3 opens
instead of frame 8 (section 10.4: ta's self-bias settles within 0.19 us).
The operating point at t = 0 does not see the reset state through d_cosim
(CH and Cb read 0 V there), so the benches hold RSTN low for 170 ns: trial
chains showed VPRE back at its level about 150 ns after the switches close.
Released at 170 ns instead of 30 ns, slot 0 opens eight CLK8 periods later,
so FAST falls exactly four frames earlier than before (0.664 us against
1.254 us) and the record's and chain's times after it are the earlier
ones less four frames (0.58997 us): the notch tone starts at 0.71403 us,
the record ends at 2.31 us and the chain at 3.01 us, with the same windows
after FAST falls and the tones in the same phase to each frame. A first
trial released at 150 ns, 33 slots earlier, which is not a whole number of
frames, turned the tone against the frames and read the records 2.9 to
3.7 dB deeper, from the same residues' alias and phase-free parts adding at
another angle; it was not taken.

Runs outside CI on the headers, cells and codes of the CI run on 04ba0fa
(schematic blocks, extracted bank, make seq on the new sequencer):

.. list-table::
   :header-rows: 1

   * - Run
     - Before (2.9 us)
     - Now (2.31 us)
     - Residue moved (dB of A1)
   * - record tt sample 1, bank A / B (dB)
     - -57.69 / -57.39
     - -58.01 / -57.51
     - -85.3 / -94.3
   * - record ss_cold sample 2
     - -58.00 / -56.59
     - -57.85 / -56.56
     - -93.7 / -98.0
   * - record ff_hot sample 2
     - -52.26 / -51.95
     - -52.21 / -51.91
     - -91.5 / -93.5
   * - chain tt, gain (dB) / SNDR (dB)
     - 18.914 / 61.0
     - 18.948 / 61.3
     -
   * - chain ss_cold
     - 17.570 / 57.9
     - 17.575 / 58.0
     -
   * - chain ff_hot
     - 17.356 / 62.8
     - 17.378 / 61.6
     -

A1 moved by 0.03 % or less, the per-bank drift read -76 dB of A1 or less,
and a record session took 178,891 timepoints against 224,622 (20 % fewer).
The largest move, 0.32 dB at tt sample 1 bank A (a residue change of
1.2 uV, -85.3 dB of A1), is above the 0.11 dB and -87.5 dB that the shorter
window moved (section 19.2); the early history differs (the release of
FAST and the switches' state before it), and the half-step proof stays
pending (``record-proof``). The chain ran through ``signoff sim
signoff/betsinc.toml chain``; the records through the record command's own
functions with the three sessions side by side, outside any bench job.

19.10  Model bench's clocked runs at reltol 1e-4
------------------------------------------------

The model bench ran outside CI with its clocked runs at reltol 1e-4 instead
of 1e-5, on the headers and netlists of the CI run on 04ba0fa (schematic
blocks, extracted bank). A session took 92,600 to
96,400 timepoints against 119,900 to 128,300 and the bench about 34 % less
CPU time. At ss, 85 C and 1.62 V nf_est_db read 13.874 against 13.867 dB
and the gain moved by -0.030 dB; at tt the gain moved by +0.084 dB, nf_est_db
by -0.019 dB, and the history fit's misfit rose from 1.2 % to 2.3 %. The
looser setting doubles the error of the fit that sets Ch and h, so it was
not taken.

19.11  Model bench's clocked runs from VPRE's level
--------------------------------------------------

The clocked deck was run with CH, Cb and the sixteen capacitors set to
VPRE's level at the operating point (.ic from the ta deck's VPRE), the
injected tone from 150 ns and the run to 0.65 us, outside CI on the
header and netlist of the CI run on 04ba0fa at ss, 85 C and 1.62 V
(schematic blocks, extracted bank). The bench took
622 s of CPU against 952 s, but refused run vpre: fitted from 150 ns, CH
departed from a 1 MHz tone by 5.8 %, over the 5 % the bench allows. Fitted
again from the same waves from 200 to 250 ns on, the misfit fell to 1.3 to
0.8 %, but VPRE's transfer read 0.2462 to 0.2457 against 0.2328 from the
0.8 us run fitted from 250 ns, 5.5 % larger, which would raise nf_vpre by
about a tenth where the noise row has 0.13 dB to spare. The change was not
taken.

19.12  CI run on eaa91d6
------------------------

The clean-clone ``.ci/run`` on commit eaa91d6 (schematic blocks, extracted
bank, the model from their block runs; reset closing every bank switch,
FAST to frame 3, benches four frames shorter; section 19.9)
printed SIGNOFF PASS for betsinc and for the bank, with 18 of 18 spec items
met and 3 of 3 and 1 of 1 planted faults caught. The test run took 96.4
minutes of wall time and 527.2 core-minutes on 8 cores: 68 minutes for the
spec check and 28 for the planted faults. The trim jobs took 24.8 to 27.5
minutes and tt sample 2, whose codes moved, 49.1; the chain runs 9.1 to
9.5, the agree bench 16.8 to 17.2, the model bench's points 13.0 to 16.3
and its fault rerun 13.7 to 14.5 a corner, and the power bench 8.2. The
codes are those of the run on 04ba0fa (bank B capacitors 0 and 4 at 3 in
sample 2 at every corner, every other code 4). Rejection after trim read
-52.21 and -51.91 dB at ff_hot sample 2, the worst case, and -57.51 to
-59.04 dB before trim at tt. The chain read an SNDR of
61.3, 58.0 and 61.6 dB and a gain of 18.95, 17.58 and 17.38 dB at tt,
ss_cold and ff_hot, the agree bench a gain error of 0.41, 0.37 and 0.55 dB,
and the power bench 4.7197 mW at tt.

19.13  Record proof on the shorter record
-----------------------------------------

The record proof's two comparisons ran outside CI on two trim jobs of the CI
run on eaa91d6 (tt sample 1 and ss_cold sample 2, each with its header,
cells and codes; schematic blocks, extracted bank), against the CI
record of the same job (14 ps, reltol 1e-6, KLU). The finer records used
the record command's own functions with their three sessions side by
side; ``make record-proof`` itself, whose three records run their sessions
one after another, was not run.

.. list-table::
   :header-rows: 1

   * - Job, record
     - Rejection A / B (dB)
     - A1 (mV)
     - Figure moved A / B (dB)
     - Residue moved A / B (dB of A1)
   * - tt 1, CI (14 ps)
     - -58.01 / -57.51
     - 21.82
     -
     -
   * - tt 1, reltol 1e-7, sparse
     - -58.19 / -57.66
     - 21.83
     - 0.19 / 0.15
     - -89.2 / -90.4
   * - tt 1, 7 ps
     - -58.64 / -58.13
     - 21.96
     - 0.64 / 0.62
     - -79.2 / -78.7
   * - ss_cold 2, CI (14 ps)
     - -57.85 / -56.56
     - 19.18
     -
     -
   * - ss_cold 2, reltol 1e-7, sparse
     - -57.85 / -56.56
     - 19.18
     - 0.000 / 0.000
     - -151.7 / -152.6
   * - ss_cold 2, 7 ps
     - -59.91 / -58.17
     - 19.21
     - 2.07 / 1.60
     - -70.3 / -70.3

Every record kept its three runs' ROT and RD edges within 0.0 ps of each
other, and every bank's drift in the window read -76.9 dB of A1 or less.
The tighter solver holds within the proof's bounds (0.5 dB, -70 dB of A1).
The half step now runs to its end, since the record stops at 2.31 us, before
the 2.784 us where 7 ps stopped beside an LO edge (section 19.3), and it
fails the 0.5 dB bound: at 7 ps both jobs read deeper, by 0.6 dB at tt and
1.6 to 2.1 dB at ss_cold, with the samples placed 3.8 ps later. The 14 ps
figures are therefore not proven; in these two jobs they sit on the
shallow side of the finer step's. A 7 ps record takes 341,275 timepoints a
session, 1.9 times the 14 ps one.


20  Notch tone's start phase
============================

20.1  Worst start phase in the trim bench
-----------------------------------------

A tester's notch tone has no fixed phase to the frames, so the trim bench's
records now add the tone at 180 and 270 degrees. Half the differences of
opposite runs give the alias z, and the mean of the four tone runs less run
n gives the phase-free DC Q. A tone that starts at phase p reads the pair
z exp(-jp) + Q (1 + j), so the rows take (|z| + sqrt(2) |Q|) / A1, which
no pair exceeds (``tests/test_rejection.py`` plants z and Q and sweeps the
start phase in 5 degree steps).

``signoff sim signoff/betsinc.toml trim --corner ff_hot`` ran on commit
ea833d6 (schematic blocks, extracted bank). The trim chose the CI run's
codes for sample 2 (bank A 44444444, bank B 34443444). Its run n took
16.0 minutes with seven other ngspice sessions on the machine. To save
time the job was stopped after run n, and its runs at 0, 90, 180 and 270
degrees ran side by side in the same folders from the bench's own decks
(13 minutes each). The record's own functions then measured the five runs:
178,891 timepoints each, ROT and RD edges within 0.000 ps. A second record
of the same job with the LO, CLK8 and RSTN edges at 100 ps instead of 50 ps
ran outside the bench from the same decks.

.. list-table::
   :header-rows: 1

   * - Record, ff_hot sample 2
     - 50 ps edges, A / B (dB)
     - 100 ps edges, A / B (dB)
   * - pair 0 and 90
     - -52.21 / -51.91
     - -51.86 / -51.59
   * - pair 90 and 180
     - -51.47 / -51.06
     - -51.45 / -51.08
   * - pair 180 and 270
     - -57.57 / -56.96
     - -58.20 / -57.64
   * - pair 270 and 0
     - -61.97 / -62.04
     - -60.58 / -60.66
   * - alias alone
     - -57.19 / -56.52
     - -57.21 / -56.49
   * - phase-free DC (uV)
     - +18.43 / +18.56
     - +19.16 / +19.05
   * - worst start phase
     - -51.10 / -50.73
     - -50.96 / -50.63

A1 read 18.569 and 18.648 mV. The pair at 0 and 90 degrees equals the CI
run on eaa91d6 to two decimals. The worst start phase is 1.1 dB shallower
than that pair and holds the -50 dB row by 0.6 to 1.1 dB. The review's case
of the same corner, sample and codes read an alias of -54.6 and -54.0 dB
and a phase-free DC of +17.0 and +17.2 uV, and so -49.0 and -48.6 dB at the
worst start phase. Per sample, the record's alias reads 24.9 to 28.1 uV
from 1.69 us to 2.28 us, about -56.5 to -57.4 dB, so a later window does
not explain the 2.6 dB, and neither do the LO edges. The review's case is
not reproduced (pending ``rejection-review-case``).

20.2  Where the phase-free DC is born
-------------------------------------

Runs of the same job's deck (n, and the tone at 0 and 180 degrees at 2 and
1 mV) saved CH, CB, VCM, VPRE, IOUT and ta's nodes. The table gives
(D0 + D180)/2 - Dn of each node, averaged over four frames from 1.664 us.
Two more sets of runs, to 1.3 us and averaged over two frames from 1.0 us,
replaced lodrv's sampling and dump switches, or the sampling switch alone,
by ngspice switches of 40 ohm that turn on at half the supply, with 30 to
60 fF in place of their junctions.

.. list-table::
   :header-rows: 1

   * - Node
     - 2 mV (uV)
     - 1 mV (uV)
     - both switches ideal, 2 mV (uV)
     - sampling switch ideal, 2 mV (uV)
   * - CH
     - +17.77
     - +4.05
     - -0.04
     - -4.97
   * - CB
     - +20.48
     - +4.60
     - -0.72
     - -3.10
   * - VCM
     - -1.48
     - -0.36
     - -1.04
     - -1.05
   * - VPRE
     - +0.37
     - +0.08
     - -0.01
     - -0.05
   * - IOUT
     - +8.64
     - +1.97
     - -0.38
     - -1.91
   * - TAO (ta's output)
     - -38.67
     - -7.89
     - -50.77
     - -27.98

The DC at CH and CB grows as the square of the level (4.4 times for twice
the level), and OUT reads it through sf. VCM and VPRE move too little to
carry it, and ta's own rectification stays on TAO behind Cs. With both
switches ideal CH does not move, so the DC comes from the two NMOS switches
that steer the tone's current between CH and VCM: about +23 uV from the
sampling switch and -5 uV from the dump switch. The switches also set CH's
tone-free level 18 mV above the level with ideal switches. The switches'
signal-dependent turn-on and turn-off against the LO edges and their
charge are the candidates. No fix was tried in this run.

20.3  Steering bench (``make steer``)
-------------------------------------

The steering bench (benches/blocks/steer_tb.sp) drives lodrv as drawn with
the notch tone's current, 30 uA through Cs from a Norton stand-in for ta, and
leaves CH free: 7 pF with 17.7 kohm to VPRE for the rotating capacitors'
pull, and VCM behind 330 ohm and 5 pF. It prints CH's level and the phase-free
DC from runs n, 0 and 180 degrees at the kit's tt, ss (1.62 V, -40 C) and ff
(1.98 V, 85 C) sections. The rectify bench holds CH with a source, which takes
away CH's RF swing and with it this DC.

.. list-table::
   :header-rows: 1

   * - Section
     - CH level (V)
     - Phase-free DC at CH (uV)
   * - tt
     - 0.7696
     - +35.2
   * - ss
     - 0.7494
     - +39.3
   * - ff
     - 0.8029
     - +66.7

The bench reads 3.3 to 4.4 times the macro's records (+6.6 to +9.8 uV at tt,
+7.2 to +12.9 at ss_cold and +16.5 to +18.6 at ff_hot), since its tone
current and CH's pull are stand-ins, but it orders the corners as the macro
does. It is the bench on which remedies of the steering pair are tried.

20.4  CI run on a0212e8
-----------------------

The clean-clone ``.ci/run`` on commit a0212e8 (the trim bench at the worst
start phase, schematic blocks, extracted bank) printed SIGNOFF PASS for
betsinc and for the bank, with 18 of 18 spec items met and 3 of 3 and 1 of 1
planted faults caught. It ran on a day when a record session took 15 to 16
minutes beside seven others, against 7.3 to 8.2 on eaa91d6's day: the chain
runs took 17.2 to 17.7 minutes against 9.1 to 9.5. The test run took 195.1
minutes of wall time and 1168.8 core-minutes on 8 cores, 150 minutes for the
spec check and 44 for the planted faults. The trim jobs took 66.1 to 83.6
minutes and tt sample 2, with its ten sessions, 143.8; the model bench's
points 19.4 to 24.4, the agree bench 26.3 to 26.8 and the power bench 14.3.
Scaled by the chain runs (1.85 times), the run would take about 105 minutes
on eaa91d6's day. The codes equal those of eaa91d6, and the chain, power,
model and agree rows read the figures that section 19.12 gives. The rejection rows
read -51.10 and -50.73 dB at ff_hot sample 2 at the worst start phase, and
-52.21 and -51.91 dB for the pair at 0 and 90 degrees, as on eaa91d6. The
phase-free DC read +6.6 to +9.8 uV at tt, +7.2 to +12.9 uV at ss_cold and
+16.5 to +18.6 uV at ff_hot.

21  Four-run record
===================

CI's own run of a0212e8 did not end within its 120 minutes, so the record was
cut to the fewest sessions that still read the worst start phase. A tone at
phase p leaves Re(z exp(-jp)) + Q at DC, so runs n, 0, 90 and 180 fix the
four unknowns (the tone-free DC, both parts of the alias z and the
phase-free DC Q), and run 270 only repeated them. The verification record
now runs n, 0, 90 and 180, and the record before trim at tt, where a code
moved, runs n, 0 and 90 and takes Q from the verification record.

21.1  Re-measure of the stored runs
-----------------------------------

The nine trim jobs of the CI run on a0212e8 were measured again from their
stored runs with the four-run estimator (``record.measure`` with reuse, no
session started). The table compares the worst-phase figures with the
five-run figures that the run printed.

.. list-table::
   :header-rows: 1

   * - job
     - bank A, four runs (dB)
     - bank B, four runs (dB)
     - five runs, A and B (dB)
     - Q, A and B, four runs (uV)
     - Q, five runs (uV)
   * - tt sample 1
     - -56.42
     - -55.99
     - -56.42, -55.99
     - +9.82, +9.77
     - +9.81, +9.75
   * - tt sample 2
     - -57.45
     - -56.85
     - -57.46, -56.86
     - +6.65, +6.47
     - +6.67, +6.56
   * - tt sample 3
     - -57.15
     - -56.57
     - -57.14, -56.57
     - +7.90, +8.00
     - +7.88, +8.00
   * - ss_cold sample 1
     - -56.90
     - -56.32
     - -56.91, -56.31
     - +12.63, +12.98
     - +12.65, +12.87
   * - ss_cold sample 2
     - -56.43
     - -55.01
     - -56.44, -55.04
     - +12.52, +12.49
     - +12.60, +12.74
   * - ss_cold sample 3
     - -59.59
     - -57.94
     - -59.60, -57.94
     - +7.17, +7.29
     - +7.18, +7.33
   * - ff_hot sample 1
     - -51.33
     - -51.04
     - -51.33, -51.04
     - +17.57, +17.73
     - +17.58, +17.73
   * - ff_hot sample 2
     - -51.10
     - -50.73
     - -51.10, -50.73
     - +18.42, +18.53
     - +18.43, +18.56
   * - ff_hot sample 3
     - -51.41
     - -51.12
     - -51.41, -51.12
     - +16.52, +16.69
     - +16.52, +16.70

The figures agree within 0.03 dB and Q within 0.25 uV (ss_cold sample 2,
bank B). The difference is D90 + D270 - D0 - D180, the part of the tone's DC
that is neither linear nor second order in its level, which the five-run
record averaged and the four-run record leaves in the quadrature part.

21.2  Phase-free DC before and after trim
-----------------------------------------

At tt sample 2 the CI run on a0212e8 ran both records in full, with bank B
capacitors 0 and 4 at code 3 after trim and every code at 4 before it. From
the stored runs, Q reads +6.669 and +6.559 uV before trim and +6.669 and
+6.562 uV after it (five-run estimator), while the tone-free DC of bank B
moved by 14.5 uV with the codes. The phase-free DC does not move with a code,
so the record before trim takes the verification record's Q in place of a
run at 180 degrees. Measured that way from the same stored runs it reads
-57.60 and -56.76 dB, against -57.61 and -56.76 dB from its own five runs.

21.3  Shorter window, not taken
-------------------------------

The same stored runs were also measured over shorter records, by ending the
window and the A1 fit earlier, which a shorter forced-step run reproduces.
With A1 fitted from 0.3 us after FAST falls and the window from 0.78 us after
the tone, the record could end at 2.15 us (7 % fewer timepoints), but the
figures moved by up to 0.3 dB (tt sample 1, bank B) and A1 by 0.07 dB at
ff_hot; with A1 from 0.2 us A1 read 0.4 dB low. The record keeps its 2.31 us.

21.4  A1 at the buffered output
-------------------------------

The review's case at ff_hot sample 2 read an alias of -54.6 and -54.0 dB and
-49.0 and -48.6 dB at the worst start phase, from each bank's own OUT samples
over A1 at 1 MHz. The trim bench read -57.19 and -56.52 dB and -51.10 and
-50.73 dB from the same codes. The bench fitted A1 after unmixing Cb's
memory, beside the residues. Cb keeps b = 0.325 of the previous sample, which
passes the alias at DC and lowers the 1 MHz reference by 1.8 dB, so A1 read
18.57 mV before Cb and 15.07 mV at OUT, and the rows read 1.8 dB deeper than
at the buffered output, where the conversion gain is taken. The rejection
figures are now relative to A1 at OUT. The residues stay unmixed (DR10) and
``a1_mv`` stays the A1 before Cb that the model core's comparisons use.

The stored runs of the CI run on a0212e8, measured again with four runs and
A1 at OUT, read as below (worst start phase, dB).

.. list-table::
   :header-rows: 1

   * - corner
     - sample 1, A and B
     - sample 2, A and B
     - sample 3, A and B
   * - tt
     - -54.49, -54.05
     - -55.52, -54.91
     - -55.22, -54.64
   * - ss_cold
     - -54.97, -54.38
     - -54.50, -53.08
     - -57.66, -56.00
   * - ff_hot
     - -49.54, -49.25
     - -49.29, -48.91
     - -49.60, -49.31

At ff_hot sample 2 the alias reads -55.37 and -54.68 dB and the pair at 0 and
90 degrees -50.40 and -50.09 dB. The review's case is reproduced within
0.3 dB at the worst start phase; the rest is its 100 ps edges and later
window and the residues, which it read at OUT without unmixing (-48.77 and
-48.84 dB that way from the same runs). The rejection rows are missed at
ff_hot at every sample, by up to 1.09 dB, and met at tt and ss_cold. Before
trim, tt sample 2 reads -55.67 and -54.83 dB.

22  Dummy switch on CH
======================

22.1  Steering bench
--------------------

The steering bench (section 20.3) ran with lodrv changed as below, one
ngspice session at a time beside the CI run on 71985b1, at the kit's tt, ss
(1.62 V, -40 C) and ff (1.98 V, 85 C) sections. The dummy is an LVT NMOS of
the sampling switch's length with drain and source on CH and its gate on LON,
so it takes up channel charge on CH as the sampling switch lets go. The
capacitor is a 10 um by 10 um MIM unit from IOUT to VSS. The table gives
the phase-free DC at CH (uV).

.. list-table::
   :header-rows: 1

   * - lodrv
     - tt
     - ss
     - ff
   * - as drawn
     - +35.2
     - +39.3
     - +66.7
   * - dummy, 12 um
     - +35.8
     - +46.8
     - +53.9
   * - dummy, 24 um
     - +37.8
     - +55.4
     - +21.3
   * - dummy, 36 um
     - +38.5
     - +64.4
     - -9.1
   * - MIM unit at IOUT
     - +23.6
     - +71.9
     - +33.6

The dummy cuts the DC at ff and crosses zero near 32 um, while at ss it adds
about 0.75 uV an um and at tt little. The capacitor at IOUT lowers tt and ff
but nearly doubles ss, and it pulls CH 11 to 26 mV towards VCM, since it
carries charge between CH and VCM every half LO cycle. Scaled to the macro as
the bench scales as drawn (3.1 to 3.6 times), the 24 um dummy would leave
about 6 uV at ff_hot, 18 uV at ss_cold and 10 uV at tt.

22.2  Macro records with a 24 um dummy
--------------------------------------

The 24 um dummy was added to lodrv in copies of the netlists of three trim
jobs of the CI run on 71985b1 (header and extracted bank as in the jobs, codes
as the trim chose them), and each four-run record ran as four ngspice
sessions side by side, beside that CI run's planted-fault stage. The records
are measured as the trim bench measures them (worst start phase, A1 at OUT).

.. list-table::
   :header-rows: 1

   * - job
     - as drawn, A and B (dB)
     - 24 um dummy, A and B (dB)
     - phase-free DC as drawn (uV)
     - phase-free DC with the dummy (uV)
   * - tt sample 1
     - -54.49, -54.05
     - -54.84, -55.19
     - +9.82, +9.77
     - +7.73, +7.57
   * - ss_cold sample 2
     - -54.50, -53.08
     - -54.33, -54.10
     - +12.52, +12.49
     - +12.76, +12.85
   * - ff_hot sample 2
     - -49.29, -48.91
     - -51.92, -51.38
     - +18.42, +18.53
     - -8.39, -9.50

On the macro the dummy turns the DC at ff_hot over, to -8.4 and -9.5 uV,
leaves ss_cold within 0.4 uV and lowers tt by a fifth, so the steering bench
overstates its harm at ss and understates its effect at ff. The alias moved
by 0.1 to 0.3 dB at ff_hot and tt; at ss_cold bank B read 2.7 dB less alias
(-62.08 against -59.42 dB). The three records meet -50 dB with 1.4 dB to
spare at ff_hot. A smaller dummy should bring the DC at ff_hot nearer zero.
The dummy is not in the design yet: the other rows (gain, noise, power,
bandwidth, agreement, stability and start-up) and the other six samples have
not been run with it.

22.3  CI run on 71985b1
-----------------------

The clean-clone ``.ci/run`` on commit 71985b1 (four-run records, A1 at OUT)
printed SIGNOFF OPEN for betsinc, with the rejection rows missed at ff_hot
and listed in signoff/pending, every other row met, and 3 of 3 planted
faults caught; the bank printed SIGNOFF PASS. Every trim figure equals the
re-measure of section 21.4 to the last digit printed. The run took
211.3 minutes of wall time and 1179.9 core-minutes, on a day when the chain
alone took 16.6 minutes (9.1 to 9.5 on eaa91d6's day). It shared the machine
with the runs of sections 22.1 (one session from 16:20 to 17:13) and 22.2
(five sessions from 18:43 to 19:39), which fell on the trim jobs' first hour,
the agree bench and the planted-fault stage, so its times are high. The trim
jobs took 64.6 to 74.4 core-minutes for four sessions and tt sample 2 115.6
for seven, the agree bench 32.5 to 33.1 (26.2 to 26.8 on a0212e8) and the
planted faults' model runs 25.7 to 29.0 (21.1 to 23.7).

22.4  Macro records with a 16 um dummy
--------------------------------------

The same three jobs ran again with a 16 um dummy (eight sessions side by
side, after the CI run of section 22.3). At ff_hot sample 2 the records read
-53.18 and -53.29 dB at the worst start phase, with a phase-free DC of +4.8
and +3.8 uV and an alias of -55.15 and -54.84 dB. At ss_cold sample 2 they
read -54.41 and -54.10 dB, with +12.6 and +12.7 uV, and at tt sample 1
-54.47 and -54.79 dB, with +8.7 and +8.6 uV. The 16 um dummy is not in the
design yet, for the reasons section 22.2 gives.

22.5  The 16 um dummy in the design (attempt 2)
----------------------------------------------

The 16 um dummy of section 22.4 went into cells/lodrv.spice in commit
68ffb05. Runs made with it before the CI run, one ngspice session a bench
beside the others, schematic blocks and the extracted bank:

- ``make steer`` read a phase-free DC at CH of +35.7, +49.3 and +45.8 uV at
  tt, ss and ff (+35.2, +39.3 and +66.7 as drawn, section 22.1).
- The loop and startup benches at the three corners read what the CI run on
  71985b1 read, to the digits printed: phase margin 92.88, 92.32 and
  93.99 degrees, settling 9.9, 30.0 and 9.9 us.
- The chain bench at tt read an SNDR of 57.04 dB (61.31 on 71985b1) and a
  gain of 19.03 dB (18.95). Its fit takes 9 samples, and the banks' offsets
  before Cb moved from 828.10 and 828.10 mV to 827.62 and 827.70 mV.
- The model bench at ss_cold and 85 C, the noise row's worst point, read
  nf_est_db 13.860 dB (13.867), bw_mhz 1.1817 (1.1833) and a model gain of
  15.701 dB (15.669).

The clean-clone ``.ci/run`` on 68ffb05 then ran every bench with it
(schematic blocks, extracted bank; the trim bench with mismatch). The
trim bench read the figures below at the tone's worst start phase, against
the CI run on 71985b1 as drawn (section 22.3). With the dummy every code
stayed at 4, sample 2 included: the leakage h at typical read 0.9521
against 0.9517, and the model core's residue of bank B before trim
-91.67 dB against -87.69, so no step improved it.

.. list-table::
   :header-rows: 1

   * - job
     - as drawn, A and B (dB)
     - phase-free DC as drawn (uV)
     - 16 um dummy, A and B (dB)
     - phase-free DC with the dummy (uV)
   * - tt sample 1
     - -54.5, -54.1
     - +9.8, +9.8
     - -54.47, -54.79
     - +8.67, +8.55
   * - tt sample 2
     - -55.5, -54.9
     - +6.6, +6.5
     - -56.00, -55.73
     - +5.74, +5.55
   * - tt sample 3
     - -55.2, -54.6
     - +7.9, +8.0
     - -54.14, -54.24
     - +9.73, +9.74
   * - ss_cold sample 1
     - -55.0, -54.4
     - +12.6, +13.0
     - -53.71, -54.74
     - +12.62, +12.73
   * - ss_cold sample 2
     - -54.5, -53.1
     - +12.5, +12.5
     - -54.59, -54.03
     - +12.61, +12.72
   * - ss_cold sample 3
     - -57.7, -56.0
     - +7.2, +7.3
     - -55.71, -56.71
     - +8.21, +8.09
   * - ff_hot sample 1
     - -49.5, -49.2
     - +17.6, +17.7
     - -49.02, -49.10
     - +18.87, +19.19
   * - ff_hot sample 2
     - -49.3, -48.9
     - +18.4, +18.5
     - -53.25, -53.33
     - +4.76, +3.77
   * - ff_hot sample 3
     - -49.6, -49.3
     - +16.5, +16.7
     - -48.60, -48.72
     - +19.70, +19.47

The dummy takes 13.6 and 14.7 uV off the phase-free DC at ff_hot sample 2,
but adds 1.3 to 1.5 uV at sample 1 and 2.8 to 3.2 uV at sample 3, so the
rows read -49.02 to -48.60 dB there, shallower than as drawn. At tt and
ss_cold it moves the DC by -1.3 to +1.8 uV, again by sample. Its share of
the DC follows the sample's draw, which the three jobs of section 22.4
(sample 2 at ff_hot and ss_cold, sample 1 at tt) could not show. The cause
within the draw (the dummy's own threshold or the timing of LON against LOP)
was not isolated. The dummy is no mend, and lodrv is again as drawn before
it.

Every other row was met with the dummy: SNDR 57.04 to 63.17 dB, gain 17.48
to 19.03 dB, bandwidth 1.161 MHz or more, noise estimate 13.86 dB or less,
power 4.742 mW, model agreement 0.594 dB or less, and the loop, startup,
logic and flow rows as on 71985b1.

22.6  CI run on 68ffb05
-----------------------

The clean-clone ``.ci/run`` on commit 68ffb05 (the 16 um dummy in lodrv, the
rejection rows taken off signoff/pending, the planted faults listed with the
buffer capacitor's first) printed SIGNOFF FAIL for betsinc: rejection_a and
rejection_b were missed at ff_hot samples 1 and 3 (section 22.5) and were
not pending. Every other spec item was met, 3 of 3 planted faults were
caught, and the bank printed SIGNOFF PASS. The run took 212.4 minutes of
wall time and 1219.1 core-minutes on 8 cores, 155.6 minutes for the spec
check and 56.3 for the planted faults, on a day when the chain took 18.9 to
19.8 minutes. No code moved at any sample, so every trim job ran four record
sessions (36 in all); they took 71.2 to 78.6 core-minutes, the model bench's
points 27.0 to 32.9 and the agree bench 29.5 to 35.2. Listed first, the
planted fault of the buffer capacitor still reran the model bench on two
cores, tt and ss_cold beside each other and then ff_hot (27.5 to 28.9
core-minutes a corner), so the listing order was taken back.

22.7  Steering bench: switch width, transmission gate, IOUT capacitance
-----------------------------------------------------------------------

The steering bench (section 20.3) ran on copies of lodrv, three corner
sessions at a time, with the commit d82d75d otherwise. The table gives the
phase-free DC at CH (uV) at the kit's tt, ss (1.62 V, -40 C) and ff (1.98 V,
85 C) sections. Source and drain areas were left as drawn for the 48 um
switch; the PMOS devices are the kit's 1.8 V LVT PMOS at l = 0.35 um (the
shortest length that the kit bins for it at this width), gate on LON beside
the sampling switch and on LOP beside the dump switch, body on VDDD.

.. list-table::
   :header-rows: 1

   * - lodrv
     - tt
     - ss
     - ff
   * - as drawn
     - +35.2
     - +39.3
     - +66.7
   * - sampling switch 24 um
     - +26.2
     - +42.7
     - +60.1
   * - sampling switch 36 um
     - +31.7
     - +48.0
     - +57.6
   * - sampling switch 96 um
     - +49.3
     - -112.8
     - +171.1
   * - both switches with a 24 um PMOS (transmission gates)
     - +0.8
     - -28.9
     - +65.7
   * - 0.5 pF from IOUT to VSS
     - +16.6
     - +80.9
     - +16.9
   * - 1 pF from IOUT to VSS
     - +9.6
     - +54.5
     - +7.7
   * - 2 pF from IOUT to VSS
     - +4.2
     - +16.7
     - +2.6

No width of the sampling switch lowers ff by more than a seventh. The
transmission gates leave ff as drawn, so the DC at ff is not the NMOS
conductance's curvature that a PMOS beside it would cancel. A capacitance at
IOUT lowers tt and ff, but IOUT then carries its charge between CH and VCM
every LO half cycle, a switched-capacitor resistor of about 2.3 kohm at
1 pF, and CH settles at VCM's 0.75 V instead of 0.77 to 0.80 V; section 22.8
shows what that does in the macro.

22.8  1 pF at IOUT in the macro (attempt 3)
-------------------------------------------

A 1 pF MIM unit (22.2 um by 22.2 um, as the buffer capacitor's) from IOUT to
VSS was added to lodrv in a copy of commit d82d75d, and three benches ran on
it with ``signoff sim`` (schematic blocks, extracted bank), side by side:

- ``trim --corner ff_hot``: the trim chose code 4 for all sixteen capacitors
  at samples 1 and 2 (leakage h 0.901 at tt against 0.952 as drawn). The
  jobs were stopped once their decks were written, and each four-run record
  ran as four sessions side by side; the record's own functions then
  measured them (``betsinc.record.measure`` with reuse, worst start phase,
  A1 at OUT).
- ``chain --corner tt``.
- ``model --corner ss_cold --at temp=85``, the noise row's closest point.

.. list-table::
   :header-rows: 1

   * - figure
     - as drawn (CI run on 71985b1)
     - 1 pF at IOUT
   * - ff_hot sample 1, rejection A and B (dB)
     - -49.54, -49.25
     - -49.53, -49.38
   * - ff_hot sample 2, rejection A and B (dB)
     - -49.29, -48.91
     - -49.63, -49.51
   * - ff_hot, alias alone (dB)
     - -55.5 to -54.7 (samples 1 to 3)
     - -53.5 to -52.9 (samples 1 and 2)
   * - ff_hot, phase-free DC (uV)
     - +16.5 to +18.5 (samples 1 to 3)
     - +5.8 to +6.1 (samples 1 and 2)
   * - ff_hot, A1 at OUT (mV)
     - 18.57 and 18.65 (sample 2)
     - 9.17 and 9.24 (samples 1 and 2)
   * - chain at tt, gain (dB)
     - 18.95
     - 10.99 (row: 12 or more)
   * - model at ss_cold and 85 C, noise estimate (dB)
     - 13.87
     - 19.19 (row: 14 or less)

The capacitance lowers the phase-free DC by two thirds, but A1 halves with
it and the alias rises 2 dB against A1, so the rows move by 0.0 to 0.6 dB
and stay past -50 dB. The leak to VCM takes the gain below its row and
raises the sampled kT/C part of the noise factor from 5.9 to 56.8. It is no
mend and was not put into the design. With attempts 1 and 2 (sections 22.2
and 22.5) this is the third recorded attempt on the phase-free DC at ff_hot.

22.9  The buffer capacitor's planted fault against the chain
------------------------------------------------------------

To see whether a shorter bench than the model bench catches the planted
fault of the buffer capacitor (its units drawn for the whole 4 pF), the
chain ran with the fault's patch applied to copies of commit d82d75d,
``signoff sim signoff/betsinc.toml chain`` at ff_hot and ss_cold (schematic
blocks, extracted bank). The gain read 12.467 and 12.694 dB, within the
12 dB row, and the SNDR 32.9 and 44.4 dB. The gain row does not catch the
fault, so it stays aimed at the bandwidth row and its model bench reruns.

22.10  CI run on d76139d
------------------------

The clean-clone ``.ci/run`` on commit d76139d (lodrv as drawn, the
configuration listing the trim bench first) printed SIGNOFF OPEN for
betsinc: rejection_a and rejection_b were missed at ff_hot and are listed in
signoff/pending, every other spec item was met, and 3 of 3 planted faults
were caught; the bank printed SIGNOFF PASS. Every row's worst figure equals
the run on 71985b1 (section 22.3) to the digits printed: rejection -49.288
and -48.913 dB at ff_hot sample 2, SNDR 57.967 to 61.556 dB, gain 17.378 to
18.948 dB, bandwidth 1.1659 MHz or more, noise estimate 13.867 dB or less,
power 4.7197 mW and model agreement 0.5467 dB or less. The trim chose bank
B capacitors 0 and 4 at 3 in tt sample 2 again, so that job ran seven record
sessions and the others four (39 in all).

The run took 137.8 minutes of wall time and 833.5 core-minutes on 8 cores,
106.4 minutes for the spec check and 31.0 for the planted faults, on a day
when the chain took 13.2 to 14.3 minutes (9.1 to 9.5 on eaa91d6's day, 18.9
to 19.8 on 68ffb05's). The trim jobs took 47.0 to 52.8 core-minutes and tt
sample 2 86.2, the model bench's points 17.0 to 21.8, the agree bench 20.6
to 21.3, the power bench 14.6, and the planted fault's model reruns 15.1 to
15.9 a corner, in two rounds. By the folders' creation times, signoff
started the jobs in the order of the specification's rows, not of the
configuration's listing: the three chain jobs and five trim jobs at once,
the last trim jobs as cores came free, the nine model points from 06:46 to
07:09, and the agree and power jobs only at 07:21, 36 minutes after the
first trim jobs ended, so the agree bench's 21 minutes closed the spec
check. Scaled by the chain (1.45 times), the run would take about
95 minutes on eaa91d6's day, against 96.4 for that landed run.
