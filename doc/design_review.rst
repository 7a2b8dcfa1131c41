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
     - ``pixel.pd_leak_fa``, ``pixel.dark_short_pct`` and ``pixel.dark_long_pct`` at every corner.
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
     - The junction is the smallest the kit's photodiode rules allow (3 um square), with a MIM unit making up
       the node. At ff_hot it still fills 62 % of the well in the short capture.
     - ``pixel.dark_short_pct``, a project row, unmet and listed in signoff/pending.
   * - 14
     - The colbias buffers are feedback amplifiers whose line load changes more than tenfold (288 pF with the
       clamps closed, a few pF once they open), and no row showed their stability.
     - serious
     - Phase margin of each feedback buffer at its lightest and heaviest load.
     - The ``biasstab`` bench, with project rows at every corner.
