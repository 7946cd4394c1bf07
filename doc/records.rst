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

The tt record at a forced 5 ps step (``make step5``) did not run: all three
sessions stopped at 1.57638 us with a timestep too small, where the end of
an LO edge, a breakpoint of the pulse source, falls 6e-24 s from a forced
step. It stands in ``signoff/pending``.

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
