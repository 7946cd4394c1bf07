..
   ----------------------------------------------------------------------------
   design_review.rst    findings against the plan and where each is covered
   ----------------------------------------------------------------------------

=========================
betsinc design review
=========================

1  Findings
===========

The plan was broken by hand calculation before design work started (DR1 to
DR13), a second reading added three more cases (R1 to R3), the first landing
was rerun and reviewed (DR14 to DR21), followed by its changed plan (DR22 to
DR26), and the second landing and its changed plan were reviewed in turn
(DR27 to DR37), and so were the third landing and its changed plan (DR38 to
DR48). Each row gives the failing case, its severity, the fix taken,
and the run or test that covers it. Records are cited by section of the
betsinc records. A row whose covering run is not built yet
says so and stands in ``signoff/pending``.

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
     - ``make dr1`` (records, section 4): every code at 4, no mismatch. The
       alias alone (opposite-phase runs) reads -76.6 and -81.5 dB at tt, but
       -65.1 and -63.0 dB at ss_cold. The row's figure reads -53.2 and
       -52.5 dB at tt and -44.6 and -44.3 dB at ss_cold, set by the tone's
       rectification (DR16).
   * - DR2
     - Single-ended sampling folds the baseband, image and odd harmonics,
       pi^2/2 in all; 15.1 dB at ss and 85 C.
     - blocker
     - 12 mS or more at ss, 85 C, 1.62 V; gate bias of 1 Gohm or more;
       Cc of 2 pF; an estimate that folds every band.
     - Estimator test (tests/test_model.py) and the noise_figure row, which
       the model bench measures and the first-landing ta misses (records,
       section 11.1).
   * - DR3
     - Three separate 1.5 us segments leave the 1 MHz reference in the
       aliased DC; a perfect bank reads -10 dB.
     - blocker
     - Three runs from one reset, each its own ngspice session on one
       timepoint grid, subtracted sample by sample.
     - ``tests/test_rejection.py`` (planted residues on the record timing);
       ``make dr3`` (records, section 6): capacitor A2 three codes high reads
       -52.5 dB against the model core's -54.4 dB with the leakage that
       ``make leakage`` measures (h = 0.933 at tt), 1.9 dB apart, so this
       test is missed and pending.
   * - DR4
     - The notch tone's transient outlasts a 1.5 us segment.
     - major
     - Runs of 3.2 us, window from 1.3 us after the tone starts.
     - ``tests/test_rejection.py``: a -55 dB residue with a decaying start
       transient, on the record timing, reads within 1 dB.
   * - DR5
     - The bias loop drifts through a run after the fast start.
     - major
     - FAST held until frame 3 opens after reset, with every bank switch
       closed in reset; drift cancels in the subtraction.
     - Sequencer bench (FAST edge); ``make floor`` (records, section 5), the
       record with the notch tone at 2 uV (DR22 replaced the tone-free
       record, which cannot fail): -90.6 and -83.4 dB at tt, -64.9 and
       -62.9 dB at ss_cold with the attempt 2 transconductor, -69.9 and
       -71.8 dB and -68.1 and -66.3 dB with attempt 3, pending.
   * - DR6
     - At ss_cold an NMOS switch loses its overdrive 0.2 V above VCM, and a
       PMOS follower has no range.
     - major
     - Window of VCM +/- 0.15 V, 2 mV at the pin, an NMOS follower.
     - ``chain`` prints the peak swing at CB and at one Cr;
       ``benches/blocks/sf_tb.sp`` steps +/-0.15 V at every corner. The ROT
       switch resistance at ss_cold shows the window's top has no overdrive
       (records, section 3); listed as pending.
   * - DR7
     - With the LO held high the loop gain is about four times the clocked
       one, so the static decks measure another loop.
     - major
     - Static decks load CH with a kit resistor to VPRE sized to the
       clocked gain.
     - ``make dr7``: clocked gate step against the loop bench's gain at
       each corner, within 1.0 dB (records, section 1).
   * - DR8
     - Conjugated, slot-rotated or bank-swapped trim data keeps the
       conjugate symmetry and trims the wrong capacitors.
     - major
     - One code stepped by one; data refused unless the change matches in
       sign and phase.
     - ``tests/test_trim.py``: conjugated, one-slot and four-slot rotated
       and bank-swapped data are each refused.
   * - DR9
     - A typical point with both records took 36 minutes against 30.
     - major
     - untrimmed is its own bench, each record's three sessions run at
       once, minutes = 45. The sessions now run one after another inside
       the job (DR48), and the untrimmed bench has gone (DR34).
     - The wall time and core-minutes that ``.ci/run`` prints for each
       bench job.
   * - DR10
     - Cb keeps b of the previous sample, so bank figures mix.
     - minor
     - Unmix with x_A = (y_A - b y_B)/(1 - b).
     - ``tests/test_rejection.py``: bank A perfect, bank B at -40 dB, bank A
       reads below -80 dB; A1 is taken at OUT, with Cb's memory, as the
       gain is (records, section 21.4).
   * - DR11
     - Retiming ROT with two flip-flops misses the LO-low half at ss_cold.
     - minor
     - No retiming; the sequencer runs on CLK8 and only skew matters.
     - ``make dr11 CORNER=ss_cold`` (also tt and ff_hot; records,
       section 9): both banks and swdrv with lodrv for LOP and the
       sequencer as kit cells. Every ROT edge of bank A falls in LO high,
       34 to 148 ps after the LOP rise at ss_cold (10 to 46 ps at tt, 9 to
       15 ps at ff_hot) and at least 1.0 ns before LOP falls, with 0.15 ps
       or less of skew among the eight. At fs_typ the falling edges come
       8.8 ps before the LOP rise, still within 0.01 ps of each other
       (pending dr11-fs-falling-edge). ``make blocks`` and ``make
       crossings`` print the ROT delays (records, sections 3 and 8).
   * - DR12
     - The same case seen from the sequencer; the skew error lacked (1 - a).
     - minor
     - As DR11.
     - As DR11: ``make dr11`` (records, section 9).
   * - DR13
     - MIM mismatch taken as 0.13 % for 1 pF.
     - not upheld
     - None; the kit gives 0.021 %.
     - None needed. The trim bench's .ac run reads a spread of about
       0.05 % between the effective capacitances of one sample, switch
       parasitics included.
   * - R1
     - The rejection window opens 0.1 us after FAST falls, while the loop
       still settles and the alias tone has left charge on the gate in runs
       0 and 90 only.
     - major
     - The notch tone starts 50 ns after FAST falls and the window 1.3 us
       after that.
     - ``benches/record.sp`` and ``tests/test_rejection.py`` (record timing).
   * - R2
     - The noise budget takes one thermal Rn for every band, but the
       baseband band (weight 2.47) carries flicker noise at the IF.
     - major
     - Rn taken from .noise at the IF and at RF separately, each band
       weighted with its own.
     - The ``ta`` .noise run (records, section 2) shows the case: Rn is
       1.59 kohm at 1 MHz against 0.19 kohm at 400 MHz. The noise_figure
       row is pending with the model.
   * - R3
     - The tone rectified by the inverter lands at DC like the alias and is
       read as notch residue.
     - major
     - A run at 180 degrees splits it off, and the rejection rows read the
       tone at its worst start phase (DR39).
     - ``tests/test_rejection.py`` (the run at 180 degrees removes a
       planted rectified DC); ``make dr1`` and ``make level`` print the
       split.
   * - DR14
     - Runs of a comparison on the solver's own steps disagree by 0.02 to
       2.4 mV at OUT, because d_cosim takes CLK8's crossing at a solver
       timepoint.
     - blocker
     - Every run of a record uses a forced 10 ps step and ``.option
       xtrtol=7``, and prints its number of timepoints; the record refuses
       runs whose sequencer edges differ by more than 0.1 ps.
     - ``make dr1`` and ``make floor`` (records, sections 4 and 5): 339,333
       timepoints in every tt run and 340,353 at ss_cold, sequencer edges
       equal to 0.000 ps. ``make step5`` stops on a timestep too small
       where an LO and a CLK8 edge end a few ulps apart, after three
       recorded decks, and is pending (records, section 5).
   * - DR15
     - SIN holds VA sin(phase) before its delay; the 90 degree run read
       +6.6 dB.
     - blocker
     - The notch tone is one B source, zero before its start, in all three
       runs (zero amplitude in run n).
     - Every record prints the tone source's largest value before its
       start and fails above 1 uV (0.000 uV in every record of sections 4
       to 6).
   * - DR16
     - The tone leaves a phase-independent DC of about 0.06 mV at OUT; the
       record reads -48 dB with no capacitor error.
     - blocker
     - Bring the DC down in the circuit; the rejection rows read it at the
       tone's worst start phase.
     - The rejection rows at every corner (pending while missed at
       ss_cold); ``make dr1`` and ``make level`` record the split at 2 and
       1 mV (records, section 4). The cascode bias from a diode cut the DC
       from -57 to +25 uV at tt (design notes, section 1.5).
   * - DR17
     - A1 read 20.60 mV at a forced 20 ps step and 19.52 mV on the solver's
       own steps.
     - major
     - The chain runs on a forced 10 ps step, within 0.018 dB of a 12.5 ps
       run; at 8 ps and below ngspice stops on a timestep too small.
     - ``make dr17`` (records, section 7).
   * - DR18
     - The pending list gave a wrong cost and asked for a Verilator view.
     - major
     - Each run of a record is its own ngspice session, in one command
       bench.
     - ``signoff/pending``; the core-minutes that ``.ci/run`` prints for
       each trim job.
   * - DR19
     - Twelve records add about 300 core-minutes to CI.
     - major
     - Records of three 3.2 us runs, no run that CI does not need.
     - ``.ci/run`` prints each bench job's wall time and core-minutes and
       the total (DR48); pending (``ci-time``).
   * - DR20
     - The operating point after FAST falls depends on the IF phase at that
       moment (28 mV apart at OUT for opposite phases).
     - minor
     - No change in this landing, because every run of a record shares its
       reset and the notch tone starts after FAST falls; a slower or
       filtered release is listed in ``signoff/pending``.
     - ``make dr20`` (records, section 7): 21.8 mV between the bank offsets
       at tt.
   * - DR21
     - The chain's SNDR window opened inside the release kick.
     - minor
     - The window opens 1.0 us after FAST falls, and the chain runs 3.01 us.
     - ``chain`` bench.
   * - DR22
     - A floor record without a tone cannot fail.
     - major
     - The floor record carries the notch tone at 2 uV.
     - ``make floor`` at tt and ss_cold (records, section 5): with the
       attempt 3 transconductor -69.9 and -71.8 dB at tt, a residue of 5 to
       6 nV, and -68.1 and -66.3 dB at ss_cold, the circuit's own alias;
       pending.
   * - DR23
     - A count of timepoints neither proves nor refuses a shared grid, and
       a 100 ps sample-time tolerance passes the solver's shifts.
     - major
     - One B-source tone in all runs; sequencer edges equal within 0.1 ps;
       sample times within 1 ps.
     - ``tests/test_record.py`` (a run 2 ps late is read as such);
       ``tests/test_rejection.py`` (samples 2 ps late are refused).
   * - DR24
     - A 2.9 us run leaves one sample per bank.
     - major
     - Runs of 3.2 us, four samples in the window.
     - ``tests/test_rejection.py``: the window holds two samples per bank,
       and a window with one is refused.
   * - DR25
     - A record's three sessions in series hold one slot for 25 minutes.
     - major
     - The three sessions run at once inside the command; the proofs are
       make targets outside CI.
     - ``.ci/run``'s printed wall times: 70.8 minutes and 511.5
       core-minutes on 8 cores with the extracted bank, trim and untrimmed
       jobs 30 to 42 minutes each, over the 60 minutes planned; pending
       (``ci-time``).
   * - DR26
     - The bank's row ran at typical only, and the kit draws MIM mismatch
       instance by instance.
     - major
     - Codes chosen at typical with the same seed and scored at every
       corner; the .ac deck holds the record's instances in the same order.
     - ``make dr26`` (records, section 6): the deviations agree within
       25 ppm for ff_hot, capacitor, temperature and supply changes, but
       move by up to 650 ppm with the ss process; the trim bench prints
       draw_moved_ppm for every sample. The bank's own row,
       bank_residue_after_trim (``signoff/bank.toml``, bench bankcap), runs
       at tt, ss_cold and ff_hot on the extracted bank with codes chosen at
       typical: -76.2 dB worst, at ss_cold sample 1 (design notes,
       section 7.3).
   * - DR27
     - The trim bench passes the procedure notch responses made from .ac
       capacitances, which match to about 0.1 % on the drawn bank, so the
       codes stay at 4 in seven of nine cases while coupling and the
       switches set the records.
     - blocker
     - The tester data's first notch is read from the chip by a record at
       typical with the tone at opposite phases; the other notches may come
       from the model core, each labelled.
     - Belongs to the chip-read trim; not built yet, pending
       (``trim-chip-read``, ``before-trim-depth``).
   * - DR28
     - The 2 uV floor record asks the solver for about 2 nV and reads the
       circuit's own alias at ss_cold; the 5 ps record stops on coincident
       edges.
     - major
     - The CI record is compared, at tt and ss_cold, with the same record
       at half its step and at reltol 1e-6 (residues within -70 dB of A1,
       figures within 0.5 dB, per-sample differences flat in the window).
     - ``make record-proof`` (records, sections 13 and 15). The record's
       runs now keep one grid, because the truncation test no longer cuts
       a step (section 15.1). At 14 ps on KLU it holds against reltol 1e-7
       on the sparse solver at tt and ss_cold (-86.0 dB of A1 or less,
       0.15 dB). The half-step record at 7 ps stops at 2.78397 us on
       coincident LO and CLK8 edges. Pending (``record-proof``).
   * - DR29
     - CI took 70.9 minutes and 556 core-minutes on 8 cores; 2 cores would
       need over four hours.
     - major
     - Fewer and cheaper record sessions, proven as DR28 asks.
     - ``.ci/run`` prints each run's wall time and the core-minutes.
       The untrimmed bench is gone. A record session at 14 ps on KLU takes
       about half the core time of one at 10 ps on the sparse solver
       (records, section 15.3). The CI run on af7ffec took 86.4 minutes
       and 536.9 core-minutes. Pending (``ci-time``, ``record-proof``).
   * - DR30
     - Half of ta's IF-band current reaches CH, carrying its flicker noise
       (noise figure about 19.7 dB at tt) and the tone's rectified DC that
       misses the main figure at ss_cold sample 2.
     - blocker
     - A 5 pF series MIM capacitor between ta and the switches, a 2 kohm
       shunt to a trip replica, and ta biased from its own output.
     - Done in the circuit. ``make transfer`` (records, section 10.1): T of
       a 1 MHz current to CH falls from 0.74 to 0.0009 to 0.0055 at the
       three corners; ``make rectify`` (section 10.7): ta's own rectified
       DC at CH from -11.3 nA to +0.18 nA at tt. In the CI run on 5cb81f9
       the rejection rows are met at every corner and sample (-54.1 dB
       worst, ff_hot; ss_cold sample 2 from -49.7 to -60.1 dB). The noise
       row is met at every corner and temperature since the gm bias and the
       larger VCM replica (13.72 dB worst, records section 16).
       The phase-free DC at ss_cold sample 2 fell from +27.4 to +3.4 uV
       (records, section 12).
   * - DR31
     - Tester data whose banks no single die can produce is accepted.
     - minor
     - The procedure fits one set of capacitor errors to both banks and
       refuses data whose joint misfit exceeds a tenth of the data's rms.
     - Done. ``tests/test_trim.py``: the case of two dies
       (``tests/cases/trim/banks_of_two_dies.trim``) is refused, and one die
       with leakage is accepted.
   * - DR32
     - The README's tt SNDR and the plot beside it come from different runs.
     - minor
     - The plot is made by ``make datasheet`` from the chain run of the
       sign-off run that the README's table names.
     - Done: ``make datasheet`` writes the table and every curve from one
       sign-off run's folder; the README names that run.
   * - DR33
     - Cs still passes T = x^2/(1 + x^2) of ta's IF current, which the
       closed noise estimate dropped.
     - blocker
     - The estimate counts the baseband band with its T at every corner and
       temperature; IOUT's IF impedance is fixed by a shunt to a replica.
     - Done. The model bench prints nf_baseband with T at every corner and
       temperature (0.05 to 0.95 of the noise factor, records section 11;
       0.04 to 0.41 on the present cell, section 16). The row is met at
       every corner and temperature, 13.72 dB worst at ss, 85 C and 1.62 V.
   * - DR34
     - With the chip-read record in every trim bench, CI needs 72 record
       sessions.
     - blocker
     - The before-trim rows read the trim bench's typical record, the
       untrimmed bench goes, the record runs at 15 ps and reltol 1e-5 once
       proven, and FAST ends when ta's self-bias has settled.
     - The untrimmed bench has left the configuration and the lock reads
       the trim bench. The record runs at 14 ps on KLU with one grid for
       its three runs (records, section 15); the runs' start from reset
       is shortened under DR44. Pending (``ci-time``, ``record-proof``).
   * - DR35
     - With the code step from the model, the sign and phase refusal tests
       nothing on the chip.
     - major
     - A recorded make target measures the step on the chip and checks its
       convention against the model.
     - ``make sign-convention`` (records, section 14) measures the step at
       tt. The chip's step is refused, because the record reads the
       conjugate of the model core's response turned by about 56 degrees;
       the conjugated copy is refused as well. Pending
       (``trim-sign-convention``).
   * - DR36
     - Cs removes only ta's share of the phase-free DC.
     - major
     - A budget of 12 uV or less for the phase-free DC at every corner and
       sample, its split recorded, and the level step read at CH, CB and
       OUT.
     - Records, section 12: the split on the changed circuit reads a
       phase-free DC of -0.11 and +0.34 uV at tt and +3.39 and +3.73 uV at
       ss_cold sample 2 (+27.4 and +27.8 uV before), within 12 uV; the alias
       sets both figures. At ff_hot sample 2 the level step places it in
       lodrv's switches (section 20.2). Pending (``phase-free-dc``).
   * - DR37
     - The model does not describe CH's load with Cs.
     - minor
     - The model takes the effective history capacitance and its IF leakage
       from a block simulation that includes Cs.
     - The model bench's clocked runs include Cs (records, section 11.5).
       The model_agreement row then missed by 2.25 to 2.73 dB, because VCM
       returns the dump current's IF voltage to CH through the switched
       IOUT and Cs. The model now multiplies the charge per LO cycle by the
       commutation share of a clocked run into a held CH, and the row
       reads 0.33, 0.20 and 0.16 dB at tt, ss_cold and ff_hot (records,
       section 11.7). The VCM replica is now half a slice, which raises the
       share to 0.90 to 0.93 and reads 0.24 dB at tt (records, section 16).
   * - DR38
     - The slow Liberty puts the routed ROT outputs 1.76 ns after CLK8 and the
       fast one 0.3 ns, wider than the LO-high half, so no window after
       the CLK8 edge holds both (setup slack -1.057 ns).
     - blocker
     - swdrv retimes the 16 ROT phases into LO low on the first LO fall
       while CLK8 is low, with break-before-make made by its stage, and the
       sequencer's constraint ends at that LO fall.
     - Done. ``make dr11`` at tt, ss_cold and ff_hot with the sequencer's
       outputs delayed 0.1 to 2.0 ns, and at fs_typ and sf_typ with the
       routed 0.69 and 2.08 ns: every edge in LO low, 197 ps or more after
       the LOP fall and 489 ps or more before the LOP rise, break before
       make 82 ps or more, skew 15 ps or less (records, section 17). The
       five flow rows are met (``flow`` bench, setup slack 2.29 ns at the
       slow view, records section 17 and design notes section 4).
   * - DR39
     - The notch tone's phase-free DC at ff_hot sample 2 reads +17.7 and
       +18.2 uV against the 12 uV budget.
     - major
     - The split at every corner, the level step at ff_hot, and the source
       mended.
     - The trim bench (CI run on d76139d) reads the worst start phase over
       A1 at OUT: -48.91 dB at ff_hot, DC born in lodrv's switches (records, sections 20 to 22).
       Three attempts missed; unmet, pending (``phase-free-dc``,
       ``betsinc:spec:rejection_a`` and ``rejection_b``).
   * - DR40
     - The trim never moves a code, since the .ac capacitances match to
       0.1 %, while the records' residues are the circuit's own.
     - major
     - A recorded make target trims from the chip's own first notch at tt
       and verifies the codes at three corners beside CI's codes.
     - Belongs to the chip-read trim. Pending (``trim-chip-read``).
   * - DR41
     - ``python -m betsinc.trim FILE`` printed nothing and exited 0 for any
       file.
     - major
     - A tester command that prints the trim word and predicted residues
       and exits non-zero with its refusal; h and the scale are options.
     - Done. The command prints trim_word, the codes and the residues and
       exits 1 with ``trim refused:`` on standard error; ``--h``,
       ``--scale`` and ``--ch`` have stated defaults (datasheet, section
       7.4). ``tests/test_trim_command.py`` runs it on a good, a refused, an
       empty, a byte-order-marked and a tt-leakage file, with exit status.
   * - DR42
     - A whole-bank label swap cannot be refused, while the datasheet said
       bank-swapped data are.
     - minor
     - The datasheet says which swaps are refused and that the bank labels
       are the tester's to keep; a byte-order mark is named.
     - Done: datasheet, section 7.5, and the byte-order-mark test of
       ``tests/test_trim_command.py``.
   * - DR43
     - The noise estimate leaves out the replicas' own noise.
     - minor
     - The estimate counts VCM through its measured IF transfer and VPRE
       through the precharge with its folded band.
     - Done. The model bench measures VCM's and VPRE's clocked transfer to
       CH, their .noise at 1 MHz, VPRE's folded band and their cross
       spectrum (correlation 0.43 to 0.56), and the estimate counts all
       three (records, section 18). The noise row is met at every corner
       and temperature, 13.87 dB worst at ss, 85 C and 1.62 V. The clocked
       check of the precharge's fold at 7.78 MHz is recorded but not in CI
       (pending, ``replica-fold-check``).
   * - DR44
     - The clean-clone CI took 86.4 minutes and 537 core-minutes on 8 cores.
     - major
     - The whole of .ci/run within 200 core-minutes, printed per bench, with
       the records proven at their new settings.
     - Partly done. The record's window opens 0.95 us after the tone, from
       the settling recorded at tt, ss_cold and ff_hot (records section
       19.2), and keeps its 14 ps step, since 28 and 20 ps moved the
       ss_cold figures past the proof's bounds (``make record-proof``,
       records sections 19.1 and 19.3). The chain runs at 15 ps (``make
       dr17`` at three corners). Reset closes every bank switch and FAST
       falls as frame 3 opens, so the record ends at 2.31 us and the chain
       at 3.01 us (records, section 19.9). On that record the tighter
       solver holds but the 7 ps half step reads 0.6 to 2.1 dB deeper
       (records, section 19.13; pending, ``record-proof``). The model
       bench's clocked runs keep their length (records, sections 19.10 and
       19.11). The budget is not met (pending, ``ci-time``).
   * - DR45
     - No retiming on the nearest LO edges holds the ROT arrival spread.
     - blocker
     - Capture on the first LO fall while CLK8 is low, about 10.6 ns after
       the CLK8 edge.
     - Done, as DR38: ``make dr11`` and the four slack rows. The strobe
       opens on that LO fall at every corner and for every arrival swept.
   * - DR46
     - The 200 core-minute budget does not close with the chip-read trim in
       CI.
     - major
     - CI takes the first notch from the model core; the chip-read trim is
       a recorded make target.
     - Belongs to the CI-budget and chip-read trim work. Pending
       (``ci-time``, ``trim-chip-read``).
   * - DR47
     - A free-running LO clock past both banks would overrun the 70 uW left
       for the retiming.
     - major
     - The retiming stages are clocked once a slot by a strobe, and swdrv's
       supply current comes from a transistor run.
     - Done. The strobe's stages switch once a slot. The power bench at tt
       prints swdrv's own supply power from its PMOS channel currents,
       47.9 uW (26.6 uA), and the macro reads 4.7267 mW, 49 uW more than
       without the retiming (records, section 17). lodrv, swdrv, the
       sequencer and sf take about 0.78 mW of their 0.8 mW.
   * - DR48
     - Each trim job ran its record's three sessions at once, so CI held up
       to 24 ngspice processes on 8 cores and the chain timed out.
     - major
     - No job runs more than one simulation at once, each bench's time-out
       comes from its measured core-minutes, and .ci/run prints each
       bench's wall time and core-minutes.
     - Done. A record's sessions run one after another, and so do the
       agree bench's chain and model decks and the model bench's decks.
       Each deck bench prints its ngspice session's CPU and wall time and
       each command bench its own and its children's (python -m
       betsinc.bench_time, ``tests/test_bench_time.py``); ``.ci/run``
       collects them per job, planted-fault reruns included, and marks a
       job whose wall time passes twice its core-minutes. The time-outs in
       ``signoff/betsinc.toml`` state the measured core-minutes they come
       from.

