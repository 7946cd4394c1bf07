..
   ----------------------------------------------------------------------------
   design_review.rst    findings against the plan and where each is covered
   ----------------------------------------------------------------------------

=========================
betsinc design review
=========================

1  Findings
===========

The plan was broken by hand calculation before design work started, and a
second reading added three more cases (R1 to R3). Each row gives the failing
case, its severity, the fix taken, and the run or test that covers it. A row
whose covering run is not built yet says so and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Precharge from VCM puts the IF ripple of the dump current on all eight
       capacitors at once; -38 dB residue with perfect capacitors.
     - blocker
     - Precharge from VPRE, a second replica with no signal current; VCM
       takes the dump only (``ta``, ``bank``).
     - ``make dr1``: untrimmed bench at tt without mismatch, below -70 dB.
       Pending, the untrimmed bench is not built yet.
   * - DR2
     - Single-ended sampling folds the baseband, image and odd harmonics,
       pi^2/2 in all; 15.1 dB at ss and 85 C.
     - blocker
     - 12 mS or more at ss, 85 C, 1.62 V; gate bias of 1 Gohm or more;
       Cc of 2 pF; an estimate that folds every band.
     - Estimator test and the noise_figure row. Pending, the model is not
       built yet.
   * - DR3
     - Three separate 1.5 us segments leave the 1 MHz reference in the
       aliased DC; a perfect bank reads -10 dB.
     - blocker
     - One session, three runs from one reset, subtracted sample by sample.
     - ``tests/test_rejection.py`` (planted residues); trim bench with one
       capacitor three codes high pending, the trim bench is not built yet.
   * - DR4
     - The notch tone's transient outlasts a 1.5 us segment.
     - major
     - Runs 0 and 90 of 1.9 us, window from 1.3 us; run n of 2.9 us.
     - ``tests/test_rejection.py``: a -55 dB residue on the run timing reads
       within 1 dB.
   * - DR5
     - The bias loop drifts through a run after the fast start.
     - major
     - FAST held until eight frames after reset; drift cancels in the
       subtraction.
     - Sequencer bench (FAST edge) passes; ``make dr5``, the trim record with
       no notch tone below -80 dB, pending with the trim bench.
   * - DR6
     - At ss_cold an NMOS switch loses its overdrive 0.2 V above VCM, and a
       PMOS follower has no range.
     - major
     - Window of VCM +/- 0.15 V, 2 mV at the pin, an NMOS follower.
     - ``chain`` prints the peak swing at CB and at one Cr;
       ``benches/blocks/sf_tb.sp`` steps +/-0.15 V at every corner. The ROT
       switch resistance at ss_cold shows the window's top has no overdrive
       (betsinc records, section 3); listed as pending.
   * - DR7
     - With the LO held high the loop gain is about four times the clocked
       one, so the static decks measure another loop.
     - major
     - Static decks load CH with a kit resistor to VPRE sized to the
       clocked gain.
     - ``make dr7``: clocked gate step against the loop bench's gain at
       each corner, within 1.0 dB (betsinc records, section 1).
   * - DR8
     - Conjugated, slot-rotated or bank-swapped trim data keeps the
       conjugate symmetry and trims the wrong capacitors.
     - major
     - One code stepped by one; data refused unless the change matches in
       sign and phase.
     - Trim procedure tests. Pending, the trim procedure is not built yet.
   * - DR9
     - A typical point with both records took 36 minutes against 30.
     - major
     - untrimmed is its own bench, each record 6.7 us, minutes = 45.
     - CI log's per-bench wall times; pending with the trim benches.
   * - DR10
     - Cb keeps b of the previous sample, so bank figures mix.
     - minor
     - Unmix with x_A = (y_A - b y_B)/(1 - b).
     - ``tests/test_rejection.py``: bank A perfect, bank B at -40 dB, bank A
       reads below -80 dB.
   * - DR11
     - Retiming ROT with two flip-flops misses the LO-low half at ss_cold.
     - minor
     - No retiming; the sequencer runs on CLK8 and only skew matters.
     - ``make blocks`` prints the ROT delays at each corner (betsinc
       records, section 3); the bank and swdrv run against LOP at ss_cold
       is pending.
   * - DR12
     - The same case seen from the sequencer; the skew error lacked (1 - a).
     - minor
     - As DR11.
     - As DR11.
   * - DR13
     - MIM mismatch taken as 0.13 % for 1 pF.
     - not upheld
     - None; the kit gives 0.021 %.
     - None needed.
   * - R1
     - The rejection window opens 0.1 us after FAST falls, while the loop
       still settles and the alias tone has left charge on the gate in runs
       0 and 90 only.
     - major
     - The notch tone starts after FAST falls and the window 1.3 us after
       that; the record and CI budget grow to match.
     - Pending with the trim and untrimmed benches.
   * - R2
     - The noise budget takes one thermal Rn for every band, but the
       baseband band (weight 2.47) carries flicker noise at the IF.
     - major
     - Rn taken from .noise at the IF and at RF separately, each band
       weighted with its own.
     - The ``ta`` .noise run (betsinc records, section 2) shows the case:
       Rn is 1.59 kohm at 1 MHz against 0.19 kohm at 400 MHz. The
       noise_figure row is pending with the model.
   * - R3
     - The tone rectified by the inverter lands at DC like the alias and is
       read as notch residue, a floor near -51 dB.
     - major
     - Runs at 180 and 270 degrees as well, and half the differences.
     - ``tests/test_rejection.py`` (four-run set removes a planted
       rectified DC); pending with the trim bench.
