Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. The
table keeps each fault they showed, with its failing case, its severity, the fix taken into the plan, and the
test or run that covers it now. A second reading of the plan found four more cases, which follow the first
ten.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Reset levels sampled 1 us after release. At the compressed 20 nA the photodiode falls 1.25 V in that
       time, so a pixel saturating both captures reads nearly dark and the long sample is picked. The short
       capture lost 1 us of 1.875 us, so the bench ratio was 33.
     - serious
     - Reset held while the column settles and released 2 clocks before the hold switch opens. Each capture
       counts from its release, so the effective ratio is exactly 16.
     - ``column_typical`` and ``column_corners`` at iph = 0, 1 nA and 20 nA. The column bench prints
       ``long_capture_clocks`` and ``short_capture_clocks`` from its own rst_b, cl and hd edges. The logic
       bench checks 482 and 32 clocks from release to clamp and 2 clocks from release to hold.
   * - 2
     - Source-gated branches re-forming their channels at wake draw 1.4 to 130 pC from 1 uA bias lines,
       taking 1.4 to 130 us against 1 us.
     - serious
     - Drain-side gating in colsink and the OTA, and a low-impedance buffer on every colbias line.
     - ``wake_up`` with the other 319 columns as a copy on the shared lines (scripts/scaled.py writes it,
       because ngspice drops m on a subcircuit instance), both wakes of a row.
   * - 3
     - Folding-source mismatch and charge sharing with the OTA input put the offset FPN at 1.8 to 2.0 mV
       against 2 mV.
     - serious
     - The ADC takes S0 with the OTA input at vcl and delivers S1 - S0 and S2 - S0, so the OTA offset cancels.
       A small input pair keeps the bus small.
     - ``offset_fpn``, 30 mismatch samples a corner, on the delivered difference S1 - S0.
   * - 4
     - Bank S re-clamped on the clock edge where bank L held its reset level, a 0.42 V dip racing a buffer
       skew.
     - serious
     - One clock between every sampling-switch opening and the next event that moves the column.
     - The column bench starts with both banks, the bus and the ADC capacitor at a saturated previous row's
       level. The logic bench checks every edge of the row table.
   * - 5
     - vcl is shared by 320 columns, and a dark-to-saturated row edge draws about 210 pC from it. A 1 kOhm
       line leaves the clamp level 13 mV off. A one-column bench cannot show it.
     - serious
     - vcl and vth buffered below 300 Ohm in colbias.
     - The column bench carries the other 319 columns' banks on vcl. The case with the previous row dark and
       the present row saturated across the array is listed in signoff/pending.
   * - 6
     - The kit photodiode's own leakage, unscaled in benches, is about 12 pA at 70 C for a 16 fF node, so a
       model taking only idark is off by 4 to 6 % of full swing at ff_hot.
     - serious
     - The pixel bench measures the diode's reverse current, the photodiode is square, and the datasheet
       gives the temperature where the long capture saturates in the dark.
     - ``pixel.node_current_fa``, ``pixel.dark_short_pct`` and ``pixel.dark_long_pct`` at every corner.
   * - 7
     - A saturated photodiode forward-biases to about -0.4 V and injects into the substrate.
     - minor
     - The photodiode is the one junction allowed to forward-bias.
     - The column bench prints ``pd_min``, ``x_l_max``, ``x_s_max`` and ``bank_min`` at iph = 20 nA.
   * - 8
     - The power-down budget left out per-column kit-cell drivers, 8 to 18 nA at ff_hot.
     - minor
     - Shared lines are driven once per array. Only the pick logic stays per column.
     - ``powerdown_current`` (stretch).
   * - 9
     - Row-table edges off the 62.5 ns grid let the RTL round t_S to 29 or 31 clocks.
     - minor
     - The row table is written in clock counts.
     - ``logic_bench`` compares every output at every clock with a reference table.
   * - 10
     - The noise budget undercounted the hold-switch release, left out the orst release and did not refer
       terms through k_eff.
     - minor
     - Budget redone with k_eff, both release terms and the OTA sampled twice.
     - ``read_noise``, whose estimate prints each term.
   * - 11
     - The selected pixel drives its follower current through the park switch into vcl during the mid-row
       sleep (clocks 36 to 49): 3 to 10 uA a column, 1 to 3.3 mA over 320 columns into a buffer that sinks
       about 0.24 mA, while bank S clamps to vcl.
     - serious
     - sel is low whenever park is on, in the mid-row sleep too.
     - ``logic_bench`` (sel against the row table). The column bench runs the sleep with sel low.
   * - 12
     - One capture counter and one reset line cannot overlap the long captures of successive rows, so a frame
       would take 240 x 31.9 ms = 7.6 s.
     - serious
     - A frame-reset row address and strobe that release row r + 16 while row r is read. Not built yet.
     - Listed in signoff/pending.
   * - 13
     - At 70 C the kit photodiode's own leakage fills the short capture's well too, so no image is left at the
       top of the temperature range.
     - serious
     - The junction became the kit's nwell-to-pwell diode (finding 15 below). The short capture now takes 3.4 % of
       the well at ff_hot.
     - ``dark_short``, a project row at ff_hot.
   * - 14
     - The colbias buffers are feedback amplifiers whose line load changes more than tenfold (288 pF with the
       clamps closed, a few pF once they open), and no row showed their stability.
     - serious
     - Phase margin of each feedback buffer at its lightest and heaviest load.
     - The ``biasstab`` bench, with project rows at every corner.

Review of the first landed column
---------------------------------

The first column was read as a design review: its cells, benches, logs and whole-column waveforms, with a few
single-point runs. The findings continue the table's numbering. Findings 19, 22, 26, 30 and 31, the model's half of
18 and the colbias standby of 21 belong to the model and sequencer work that follows, and are listed in
signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - Benches scaled the corner's dark current by 1000 but left the junction's own leakage at silicon's value, and
       the kit photodiode leaked 2.1 pA at 70 C. At ff_hot the long capture filled with dark charge alone while the
       whole-column bench read the dark pixel's long sample at 86 mV.
     - serious
     - The pixel's junction is the kit's nwell-to-pwell diode, 3 um square, with a MIM unit making up 16 fF. The
       bench photodiode adds 999 times the current of a replica of the whole pd node.
     - ``column_corners`` at every corner with the scaled current, ``dark_short`` (ff_hot), and the pixel bench's
       ``dark_long_pct`` and ``node_current_fa``.
   * - 16
     - vcl's own noise, frozen on x by the clamp and put on the bus for S0 4.4 us later, was left out of the
       read-noise estimate (about 310 uV at the column at ff_hot).
     - serious
     - A one-stage vcl buffer into 0.44 nF of MOS decoupling, fed from a 7 kHz reference filter through a 40 uA
       follower on 37 pF. The estimate reads vcl across the clamp-to-S0 interval for each bank.
     - ``read_noise``, with the ``vcl`` terms printed and marked as row noise.
   * - 17
     - vcl was still 9 to 13 mV off when the clamps opened after a saturated row, so a dark pixel's delivered value
       moved by 2.5 mV with the previous row.
     - serious
     - The quieter and stiffer vcl of finding 16. The row table was left as it is.
     - ``pattern_dark_shift`` (at most 0.5 mV) and ``vcl_clamp_level`` (at most 0.25 mV) at every corner, over the
       previous row saturated, the previous row dark and the other 319 columns at 0.9 of each capture's saturation,
       on the extracted core, whose held nodes' lanes are shielded from the other bank.
   * - 18
     - vth - vcl was a fixed share of the supply, so the trip fell at 47 to 70 % of the well across corners, and
       the comparator decided early from kickback on the held x_l.
     - serious
     - vth - vcl comes from two replicas of the pixel follower stepped by 2/9 vdd in colbias. Each column samples
       vth onto its own copy of C_H as bank L holds, so both comparator inputs are held nodes of equal
       capacitance. A 2/1 input pair brings the offset to 4 mV sigma.
     - ``seam_threshold``, ``seam_trip``, ``seam_room_low`` and ``seam_room_high`` (all 320 comparators deciding,
       the figures computed by aurcol/seam.py from the bisection's trials) and ``comparator_offset`` (30 samples).
       On the extracted core the fixed-charge rows miss at ss_cold; they are out of reach, with the analysis and
       three attempts in doc/attempts (a replica that steps by a voltage cannot follow the node's capacitance), and
       finding 32 judges the trip as a pd drop instead. The model takes the trip from its own staircase of comparator decisions and reads
       ``model_agreement`` with points at 0.9 and 1.1 of it, the comparator deciding.
   * - 19
     - The model took read noise, FPN and bank mismatch as fixed figures, not from block runs at its corner.
     - serious
     - The model bench runs the noise deck through aurcol/noise.py, 10 fixed-seed mismatch samples of a short core
       deck, the pixel ramp, the node sweep, a release deck with real resets and a comparator staircase at its
       corner.
     - The model bench prints each parameter with the deck that made it. ``model_agreement`` at every corner, met
       since the repairs of findings 34 and 35.
   * - 20
     - The vcl buffer's heaviest load is the parked array (400 to 580 pF), where the old buffer kept 54.5 deg.
     - serious
     - The biasstab bench loads vcl with the real 320-column array, parked for the heavy case.
     - ``vcl_buffer_margin_heavy`` and the three other locked buffer rows, ``vcl_reference_margin``,
       ``well_step_margin``.
   * - 21
     - colbias draws more than a milliampere at all times and no figure showed it.
     - serious
     - row_current carries colbias's supply current over 320. colbias stands by whenever the array sleeps, driven
       by the sequencer's bias_sleep, and wakes 96 clocks ahead of each pwr rising edge.
     - ``row_current``, ``array_sleep_current`` (stretch, every corner), ``wake_up`` with colbias waking from
       standby on silicon timing, ``standby_clamp_level`` and ``standby_threshold``. The datasheet's power table
       gives the energy of a pixel read from the same run.
   * - 22
     - The select edge kicks the photodiode into the long capture only.
     - minor
     - The model carries the long capture's offset, measured by its select-edge deck at each corner (22.3 mV
       delivered at tt).
     - ``model_agreement`` on eight rows of one chained transient with the row sequence.
   * - 23
     - The kit's n+ junctions leak several times more than its p+ junctions, so x_l lost 1.3 mV over the real
       1.88 ms hold at ff_hot.
     - minor
     - The p+ drain of an off pfet on x (source, gate and well at vdd) returns the missing current, and the
       comparator's tail is held at vdd between decisions so that it does not drag x_l.
     - ``hold_droop_mid`` and ``hold_droop_full`` (at most 0.25 mV, every corner) on the real-time droop bench,
       which also prints the hold switch's feedthrough of the parking column.
   * - 24
     - Benches carried no wire on the column line.
     - minor
     - 240 fF of estimated wire (2.4 mm at the 10 um pitch) in every bench with a column line.
     - Every such bench includes benches/wire.spice.
   * - 25
     - The column bench's supply current rang between 8 and 15 uA under trapezoidal integration.
     - minor
     - Gear integration in the column, powerdown and droop benches.
     - ``row_current``.
   * - 26
     - orst and the output phases overlap at clocks 112 and 138, against the sequencer's comment.
     - minor
     - The bank outputs open half a clock after S1 and S2, before orst takes the bus back.
     - ``logic_bench`` checks the edges and break before make in both modes.
   * - 27
     - A replica junction that follows pd and is multiplied by 999 also multiplies gmin and its capacitance.
     - serious
     - The replica is held at vdd - 40 mV and only its DC current is copied. Benches with a photodiode run with
       gmin at 1e-16 or less.
     - ``replica_match`` (replica against the pixel's swept node at every corner), ``photodiode_copy``, and
       tests/test_photodiode.py.
   * - 28
     - With the nwell junction the reset pfet's drain dominates the node, and a bench that scales the junction
       alone gets the sign wrong.
     - serious
     - The replica is the whole node. The smallest drain and a 0.5 um reset length give the least net current.
     - The pixel bench's ``node_current_fa`` and dark shares at every corner. ``model_agreement`` at ff_hot.
   * - 29
     - A compressed lit column draws 1000 times silicon's current from vcl while a bank is clamped.
     - serious
     - Benches that light the array stop the light 8 clocks before each clamp opening.
     - The pattern bench's lit cases.
   * - 30
     - A model bench with 60 mismatch runs would take 33 to 70 minutes a corner.
     - serious
     - Nominal block runs, 10 mismatch samples of a short core deck, and the transfer points as eight rows of one
       chained transient with folded driver fingers.
     - The model bench prints ``cpu_minutes``, 9.01 to 9.36 at the three corners in the clean-clone run of
       5924eb7 (7.86 to 7.98 in that of 7fd6a98), with the release deck and the breakpoints of finding 34.
       The planted fault ``pixel_node_cap`` aims at the pixel bench.
   * - 31
     - The frame release at row r + 16 exists only on silicon.
     - minor
     - The sequencer derives the number of lead-in rows and the release clock from its parameters (row r + 16 at clock 1742 on
       silicon) and adds one idle clock to the compressed row, which moves the release to clock 90 of row r + 4.
     - ``logic_bench`` in both modes, and ``column_overlap`` (the column bench's pixel released during the read of
       an earlier row).

Review of the drawn core, the model on the chained column and the standby
--------------------------------------------------------------------------

The column with its drawn core was read as a design review: cells, benches, the sequencer, the layout script, the
model bench and the pending list, with the model's decks rerun at ff_hot and tt in full waveforms. The review of the
plan that followed added findings 39 to 43. Findings 33, 36, 37, 38 and 40 and the parts of 42 and 43 that belong to
the programmable ratio are later work and are marked so; each is covered by a row or test of that work.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The seam rows judge the trip as a share of a fixed 40000 e- well, but a 3T pixel's well is a voltage and the
       node moves from 13.4 fF (ff_hot) to 18.9 fF (ss_cold). The trips that missed the band were pd drops within
       6 % of 0.4 V.
     - serious
     - The trip is judged as a pd drop (0.34 to 0.44 V) with 16 mV of held x_l below it and 0.1 V of linear column
       swing above it. The four fixed-charge rows stay printed, and the three that miss carry out_of_reach with
       their three attempts. No charge replica is built.
     - ``seam_drop``, ``seam_drop_room`` and ``seam_linear_room`` at every corner, and the seam bench at ff, 1.7 V and
       70 C in doc/crossings.md.
   * - 33
     - Bank S's dummy input floats its source, and the gain bench mixes bank and read slot. The extracted core's
       nominal long-to-short difference of -0.81 % at tt is unexplained.
     - serious
     - Later work: the dummy copies the input device's state, the core bench steps over the column's real range, the
       gain bench reads each bank in the S1 slot.
     - Later work: a project row on the nominal long-to-short gain difference, at most 0.2 % on the extracted core.
   * - 34
     - The model's decks resolved the reset releases unevenly (a kick of 40.5 mV on a breakpoint, 37.6 to 39.2 mV
       off one), the driven core deck held pd at an extrapolated 1.9355 V where a resolved release leaves 1.945 V,
       and the chain's short light started two clocks before bank L held.
     - serious
     - A breakpoint every 0.5 ns across every reset release in the chain, the release deck and the seam and pattern
       benches. The driven decks hold pd where the release deck's resolved release leaves it at the hold. The short
       light of the chain and the pattern bench starts as bank L holds.
     - ``model_agreement`` at every corner. ``make converge`` at reltol 1e-4, recorded in doc/notes.md.
   * - 35
     - One conversion gain fitted over the whole ramp, and bank S's offset taken from a driven read, left about 1 mV
       on the short picks at ff_hot.
     - minor
     - The gain is fitted over 0.05 to 0.9 of the well, where the picks fall. Both banks' dark offsets come from dark
       reads with real releases on the extracted core, as the chain reads them.
     - ``model_agreement`` at every corner; the model bench prints each parameter with its deck.
   * - 36
     - On silicon row_addr moves while sel is high at the row boundary, and the frame and awake counts in the
       datasheet are off.
     - minor
     - Later work: one clock with sel low at every row boundary.
     - Later work: ``logic_bench`` checks the silicon boundary.
   * - 37
     - vth_s holds 1.88 ms with no leakage balance and droops about 0.37 mV.
     - minor
     - Later work: a balance device on vth_s.
     - Later work: the droop bench prints vth_s, with a project row.
   * - 38
     - The datasheet gives a sleeping column's current below zero, a measurement artefact.
     - minor
     - Later work: a settled window with the solver's own currents accounted.
     - Later work: the powerdown bench.
   * - 39
     - A band of 0.34 to 0.44 V with 15 mV of room at both edges is not reachable with a replica stepped by 2/9 vdd
       and a 15 mV offset limit.
     - serious
     - The upper edge is judged by linearity (0.1 V of linear room), the lower by 16 mV of held room. The replica's
       resistor ratio was raised 4.8 % so that the trip stays above the lower edge's room at ff, 1.7 V and 70 C.
     - ``seam_drop``, ``seam_drop_room``, ``seam_linear_room``; doc/crossings.md for the low-supply crossing.
   * - 40
     - The kit's Magic extraction has no device for the nwell-to-pwell junction, so a drawn pixel would lose about
       4.5 fF of node.
     - serious
     - Later work: the junction moves into the bench photodiode model.
     - Later work: ``pixel_node`` on the extracted pixel.
   * - 41
     - A tolerance rule for every deck within ten times reltol would cost 2 to 3 times the CPU time of a CI already
       at 30 minutes.
     - serious
     - Breakpoints on every release in the decks that compare absolute levels between runs or edges. Convergence
       runs at reltol 1e-4 are a make target outside CI.
     - ``make converge``, recorded in doc/notes.md. The CI time of the whole run.
   * - 42
     - An 8-bit row slot counter cannot index a ratio-32 frame.
     - serious
     - Later work: a 9-bit slot index, and no release address of 240 or more.
     - Later work: ``logic_bench`` at ratio 32.
   * - 43
     - At ratio 8 bank L and vth_s hold 3.75 ms; the silicon row with its boundary clock is 30,109 clocks; the
       model's 213.6 fA test must stay in electrons; the fourth ratio code needs a meaning.
     - minor
     - The model's saturation test stays in electrons (40000 e- in 30 ms). The rest is later work, with the
       programmable ratio.
     - tests/test_model.py (213.6 fA). Later work: the droop rows at the longest hold and ``logic_bench``.


Review of the signed-off column
-------------------------------

The signed-off column was read again as a design review: the seam bench and its figures, the model's release deck,
breakpoints and fit span, the threshold resistor, the out-of-reach records, the convergence script and the pending
list. Findings 44 and 47 are fixed. The others are later work and are marked so, each with the row or run that will
cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 44
     - seam_room_low carried out_of_reach although it is met at every corner (18.6 mV at ff_hot), so a later
       regression would have stood at a release.
     - serious
     - out_of_reach only on the three fixed-charge rows that miss.
     - The configuration: ``seam_room_low`` without out_of_reach, met at every corner.
   * - 45
     - Convergence was shown at ff_hot only, while model_agreement and the seam's rooms are worst at ss_cold and the
       pattern rows at tt. The seam bench at ss_cold and reltol 1e-4 found no operating point, and colbias's
       start-up from a supply ramp is not shown at every corner.
     - serious
     - Later work: each deck converged at the corner of its least margin, and a start-up bench that ramps vdd from 0.
     - Later work: ``make converge`` at those corners, recorded; a start-up project row at every corner.
   * - 46
     - The seam's pd drop divides the collected charge by a differential node capacitance taken near the trip, so
       seam_drop reads about 1.6 % low.
     - serious
     - Later work: the drop read from the trials' own pd at the trip, or as a secant.
     - Later work: ``seam_drop`` from the measured pd at every corner, and a test with a node whose capacitance
       varies.
   * - 47
     - The out-of-reach analysis allowed a spread of 1.197 as if x_l moved like pd. x_l moves 188 mV a well at
       ss_cold and 263 mV at ff_hot, so the allowance is about 1.12 against a spread of 1.26.
     - minor
     - The figure corrected in the configuration's comment, doc/notes.md, the first seam attempt record and the
       pending list. The verdict holds.
     - Reading, and the room rows of the clean-clone run of 040a3b5 (-12.4 mV at a trip of 1.166 at ss_cold, 47.0 mV
       at 0.921 at ff_hot), which give those slopes.
   * - 48
     - The conversion gain is fitted over 0.05 to 0.9 of the well, while the long pick just below the seam sits at
       0.94 (tt) to 1.05 (ss_cold) of it.
     - minor
     - Later work: the span runs to the largest long pick, or its comment says what it covers.
     - Later work: ``model_agreement`` at every corner.
   * - 49
     - The comparator's offset is sampled at tt only (14.45 mV 3 sigma against the 15 mV that the seam's drop room
       assumes at every corner).
     - serious
     - Later work: comparator_offset sampled at every corner, and the pair sized for any corner that misses.
     - Later work: ``comparator_offset`` at tt, ss_cold and ff_hot.

Review of the column ADC plan
-----------------------------

The plan's column single-slope ADC was reviewed against the column as built. The ADC is not built yet, so every
finding is later work, covered by a row of that work.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 50
     - A ramp that starts from vcl starts from an undriven node, onto which a saturated row dumps up to 0.2 V.
     - serious
     - Later work: the ramp's start from colbias's filtered reference through rampgen's own follower, and an S0
       window of about 256 clocks.
     - Later work: a conversion after a saturated row at every corner, and the S0 window row.
   * - 51
     - A two-way input switch shares the comparator's input capacitance between C0 and C1 and keeps the last row's
       level.
     - serious
     - Later work: the comparator's input reset to the ramp's start before each connection, break before make.
     - Later work: the dark-after-saturated row (within 1 LSB) and the whole column's word row (within 2 LSB).
   * - 52
     - Converting in the next row's sleep loses the frame's last row and the pick flag.
     - serious
     - Later work: a trailing slot in every frame, and sat registered at its own row's S0 edge.
     - Later work: ``logic_bench`` checks every row and its flag at every ratio.
   * - 53
     - A per-column 12-bit counter costs about 1.5 nJ a pixel against a 0.5 nJ budget.
     - serious
     - Later work: one Gray-code counter per array broadcast to per-column S0 and S1 registers.
     - Later work: the energy row from simulation and the flow's power report.
   * - 54
     - A real-time conversion appended to every row of the whole-column deck adds about 1,000 s a run.
     - serious
     - Later work: block rows on short rampgen, adcin and sscomp decks, one whole-column ADC deck a corner, and the
       compressed row padded so that the release follows the conversion.
     - Later work: the CI time, and ``logic_bench`` in the compressed ADC mode.
