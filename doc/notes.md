# Design notes

Each design failure met while building the column, with what was seen, its cause and the fix. A failure that
is still open is also a row in signoff/pending.

## Sequencer in d_cosim counted extra clocks

- Seen: in a first co-simulation the long capture measured 451 clocks instead of 482, and the count moved with
  the transient step (482 at 1 ns and 3 ns, 451 at 2, 5 and 10 ns).
- Cause: the adc_bridge had in_low = 0.6 V and in_high = 1.2 V. A time point that fell between them passed x to
  Icarus, and 0 to x and then x to 1 are two rising edges in Verilog.
- Fix: both thresholds at vdd/2 on every input bridge. The logic bench and the column bench both check the
  clock counts between the reset release and the clamp.

## m on a subcircuit instance

- Seen: `X... pixel3t m=319` gave the current of one pixel, and `X... column m=319` stopped ngspice with
  "Mismatch: 0 formal but 1 actual params".
- Cause: this ngspice passes m down as a parameter instead of multiplying. It is dropped silently where the
  children are kit device subcircuits, and refused where they are subcircuits without parameters. m on a kit
  device itself works.
- Fix: scripts/scaled.py writes the 319-column copy with m on every kit device (build/copy319_*.spice, made by
  `make copies`). Benches never put m on an instance of a project cell.

## gmin drained the photodiode

- Seen: the pixel bench's dark current at tt was twice the corner's idark.
- Cause: ngspice's default gmin of 1e-12 S across the kit photodiode at 1.8 V draws about 1.8 pA, as much as
  idark at tt.
- Fix: benches with the photodiode set gmin to 1e-15 or lower.

## Select saturated at the reset level

- Seen: with the select sized like the follower, the column gain at the reset level fell to about 0.55, which
  broke the 1 % straight-line test of the swing bench.
- Cause: with pd and the select gate both at vdd the select left triode.
- Fix: a narrow, long follower (w 0.42, l 1) and a wide select (w 4, l 0.35), so the select stays a switch.

## Selected pixel drove current into vcl in the mid-row sleep

- Seen: during clocks 36 to 49 the follower pushed 3.0, 6.5 and 10 uA a column (ss, tt, ff) through the park
  switch into vcl, 1 to 3.3 mA over 320 columns.
- Cause: sel stayed high while park held the column at vcl.
- Fix: the sequencer drives sel low whenever park is on.

## Photodiode rules against the pixel pitch

- Seen: the kit photodiode is a deep-nwell device with a 3 um minimum width and 5 um spacing, so the pixel pitch
  is at least 8 um, against the 4.4 um that an 8.8 um two-pixel core assumes.
- Cause: the plan took the pitch before the kit's photodiode rules were read.
- Fix: the pixel pitch is 10 um, with the nwell junction below. The core is drawn 10 um wide and its MIM units
  8.5 um wide, so columns tiled at 10 um keep 1.2 um between bottom plates (capm.2b).

## Dark leakage at 70 C

- Seen: with the smallest legal junction the kit photodiode leaked 2.1 pA at ff_hot, which filled 62 % of the
  40000 e- well in the 1.875 ms short capture.
- Cause: the kit photodiode carries the substrate-to-deep-nwell junction's leakage.
- Attempts, pixel bench at ff_hot: the kit photodiode 62.0 %. The nwell-to-pwell junction with a reset length of
  1 um 6.75 % (a 2.0 um MIM unit) and 6.62 % (2.15 um). Reset length 0.7 um 4.35 %, 0.4 um 3.64 %, 0.5 um 3.44 %.
- Fix: the nwell-to-pwell junction (30 fA at 70 C), the smallest reset drain and a 0.5 um reset length. The short
  capture's dark share is 3.44 % at ff_hot and the long capture's 16.5 %.

## Reset kick with a long reset channel

- Seen: with a 1 um reset length the pixel bench at ff_hot released pd 64 to 67 mV above vdd and the short capture
  took 6.6 % of the well in the dark.
- Cause: the larger channel charge forward-biases the reset drain, which then drains pd during the short capture.
- Fix: 0.5 um (a 27 mV kick), although its off current is larger.

## Bench photodiode replica

- Seen: an operating point put pd at -2179 V at ff_hot and the transient stopped. At ss_cold the column's operating
  point failed with about 2e5 A in the replica sources. A copy of 319 photodiodes gave 194,630 times one pixel's
  current in the pixel bench.
- Cause: the replica's current, multiplied by 999 onto pd, let gmin and source stepping throw pd far off, and the
  taper's exponent overflowed. ngspice multiplies a kit device inside a subcircuit given m only when another line
  of the deck gives that kit device an m (colbias's m=50 lines did in the pixel bench).
- Fix: the taper's exponent capped at 10, the replica's current clamped to 1 pA per pixel, explicit m=1 on the
  replica's devices, and the replica's current normalised by a 1 pA unit resistor multiplied alike. The rows
  replica_match and photodiode_copy and tests/test_photodiode.py hold these.

## Noise of the column integrated to 10 GHz

- Seen: the first read-noise estimate took the column-line spectrum up to 10 GHz and gave 790 uV for the
  column alone.
- Cause: the column line itself is not what is sampled. The charge frozen on C_C is the column seen through the
  hold switch, which limits the bandwidth.
- Fix: the noise output is the voltage across C_C with the clamp closed, weighted by the CDS difference of the
  two samples.

## Kit photodiode stopped the transient in forward bias

- Seen: every column run with a saturating pixel (iph = 20 nA) stopped with "timestep too small" as pd passed
  -0.267 V, at every corner. A pixel alone with an ideal current source into pd did the same.
- Cause: the kit photodiode's model changes the form of its junction charge at FC times PB (0.5 x 0.5348 V), and
  ngspice can't follow it with an ideal current source on the node.
- Fix: the bench photodiode model tapers its photo and dark current to zero as pd nears -0.25 V, so a saturated
  pixel settles there instead of near -0.4 V. The column's reading of a saturated pixel does not depend on it,
  because the follower is already off below 0 V.

## Braced sum in a B-source

- Seen: with `I = {iph+idark} * (taper)` the taper had no effect and pd ran on past -0.25 V.
- Cause: ngspice pastes the braced sum into the expression without parentheses, so only idark was tapered.
- Fix: photo and dark current each have their own B-source.

## Gain bench without the ADC switch

- Seen: the first gain bench read both banks on an OTA output tied to 2 pF at all times and showed a systematic
  long-to-short gain error of 1 % (1.84 % at ff_hot).
- Cause: with 2 pF always on its output the OTA could not return to vcl within the one-clock orst between the
  output phases, so the second bank shared charge with a bus that still carried the first read.
- Fix: the fpn and gain benches carry the ADC's sampling switch with the sequencer's adc timing, as the column
  bench does. The systematic error fell to about -0.1 % and its sigma to 0.10 % at tt.

## ADC switch at ss_cold

- Seen: with an nfet_01v8 of w 2 in the ADC switch the 2 pF load dropped out near mid-range at ss_cold.
- Cause: at 1.7 V and 0 C neither half of the switch conducts well at 0.9 V.
- Fix: the ADC switch in every bench is an nfet_01v8_lvt (w 4, l 0.35) with a pfet_01v8 (w 4).

## Read-noise estimate took the wrong nodes

- Seen: the buffer term was 570 uV, and then 0.15 uV.
- Cause: the buffer's noise was read at its output node, where its output devices' noise runs up to 30 MHz, and the
  vcl line's noise reached the bus through the input source. The 0.15 uV came from an ADC switch drawn with its
  gates swapped (both halves off).
- Fix: the bus is held by a quiet source, the noise is read on the ADC capacitor behind a conducting switch, and
  it is weighted by the S1 - S0 difference. The estimate is 413 uV at tt.

## Select turn-on kicks the photodiode

- Seen: a dark pixel delivers about 30 mV (S1 - S0) at tt, where its dark charge accounts for about 2 mV.
- Cause: sel rises at the row start, after the frame reset, and the follower's source moving to the column level
  kicks pd through the follower's gate capacitance by about 57 mV. The reset level is taken with sel already on,
  so CDS does not remove the kick.
- Fix: none yet. It is a fixed offset of every pixel that takes about 12 % of the linear swing, and the model has to
  carry it.

## Reset pfet leaked into the photodiode

- Seen: the model bench's sweep of the net current out of pd, with the reset off, showed 2.3 pA flowing into pd at
  mid-swing at tt and 0.29 nA at ff_hot. On silicon 2.3 pA is about ten times the long capture's full-well
  photocurrent of 213.6 fA, so a dim pixel would never integrate. Compressed benches hid it, because this leakage is
  not scaled up 1000 times as the photocurrent is.
- Cause: the reset pfet had minimum length, and its drain-induced leakage at 1 V across it is 5 pA at tt and
  0.6 nA at ff 70 C.
- Fix: the reset pfet is 0.5 um long. Its off current at 1 V falls to 0.7 fA at tt and 80 fA at ff 70 C.

## Bias reference noise reached every column

- Seen: the read-noise estimate was 495 uV at ff_hot against 450 uV. Of the column term, the largest part between
  100 kHz and 10 MHz came from colbias's reference unit, then the sink's own mirror device, then the follower.
- Cause: the reference unit's noise current is copied 50 times into the line diodes, so the vbn line carries a
  unit's full noise voltage, and each sink of four units turns it back into current at the column.
- Fix: the mirror gates see the reference through a 220 kOhm and 20 pF low-pass (35 kHz). The estimate fell to
  444 uV at ff_hot and 352 uV at tt.

## Hold, clamp and output switches did not conduct at ss_cold

- Seen: under mismatch at ss_cold the bank gain mismatch had a sigma of 4.3 %, with single samples losing up to
  16 % of one bank's gain, while tt and ff_hot stayed near 0.1 %.
- Cause: at 1.7 V and 0 C a column near 0.8 V leaves the nfet_01v8 and pfet_01v8 halves of the minimum
  transmission gates barely on (about 0.86 V of gate drive against thresholds near 0.9 V with body effect), so C_C
  did not settle in some draws.
- Fix: the three transmission gates of the bank are nfet_01v8_lvt and pfet_01v8_lvt, 0.42 by 0.35 um. The nominal
  long-to-short mismatch at ss_cold fell from 0.72 % to 0.08 %.

## Model against transistors at ss_cold

- Seen: model_agreement was 0.30 % at ss_cold when the model bench was written and 1.22 % in the first whole run
  (tt 0.16 %, ff_hot 0.18 %). The transistors read up to 2.4 mV more than the model at a third of the well and
  agreed at the top.
- Attempt 1: the model took a second-order conversion gain fitted to the pixel's ramp. The fit bent the wrong way
  (+3 % over a well), and the error rose to 1.44 % at ss_cold and 0.92 % at tt, so the change was taken out.
- Cause, not isolated further: the error went away with the bank's lvt switches (above). The minimum-size
  switches settled C_C at ss_cold by an amount that depended on the column level.
- Fix: the lvt switches. The error is now 0.12 % at ss_cold.

## Time reversal in the Icarus shim

- Seen: column runs stopped on "time reversal in Icarus Shim VPI" (5 of 9 in the first whole run, then 3 of 9
  with slower bridge edges), always at a clock edge where the sequencer changed an output.
- Cause: d_cosim runs Icarus only after a time step is accepted. When Icarus makes an output more than the model's
  delay (1 ns by default) before that step's end, d_cosim cuts the step back to the output, and if the solver then
  rejects the shortened step its retry lands behind Icarus, which can't go back.
- Fix: the model's delay is 5 ns, longer than the bench's 4 ns step limit, so every output is placed directly and
  no step is ever cut back. All lines move 5 ns after their clock edge, which shifts no interval of the row table.

## ADC capacitor did not reach vcl for S0 at ss_cold

- Seen: row_time was 15 us at ss_cold, from S0. The ADC capacitor, holding the previous row's saturated 1.5 V,
  was still slewing toward vcl 250 ns before the S0 sample.
- Cause: the ADC window for S0 opened at clock 70, 1 us before the sample, and the OTA slews 2 pF at about
  1 V/us at ss_cold.
- Fix: the ADC window for S0 opens as the column wakes from the mid-row sleep (clock 50), 2.25 us before S0.

## Read noise had no margin at ff_hot

- Seen: after the bank's switches became lvt the estimate was 446.7 uV at ff_hot against 450 uV, with the column
  term at 294 uV.
- Cause: the column line carried only the idle pixels, the banks and its wiring, so the sink's and follower's
  thermal noise reached C_C over a wide band.
- Attempt with 1 pF of MIM on the column in colsink: the estimate fell to 398 uV at ff_hot, but model_agreement
  rose to 1.09 % at ss_cold. The column no longer settled within the 2 clocks between a reset release and the hold,
  so every read carried a 2 mV offset that the model's bank run does not see.
- Fix: 0.5 pF instead. The estimate is 414 uV at ff_hot and model_agreement 0.35 % at ss_cold.

## Held node drooped over the real sleep

- Seen: the droop bench (bank L holding for the real 1.875 ms sleep at ff_hot) lost 1.3 mV on x_l against 0.25 mV.
- Cause: in the held state the clamp, output and hold switches each put one n+ and one p+ junction on the x and side
  nodes. At 70 C and the fast corner an n+ drain of 0.42 um takes about 73 fA from its node while the matching p+
  drain returns about 12 fA, and both nodes' currents end on C_H.
- First try: drawing the p+ drains of the clamp and output pfets 1 um long on x. The droop only fell to 1.06 mV.
- Fix: an off pfet (0.42/0.15) with both diffusions on x and its gate and well at vdd returns the missing current.
  With 0.21 um2 on each side the droop is 0.005 to 0.1 mV at every corner, mid-swing and near saturation.

## Comparator offset against the seam band

- Seen: 300 mismatch samples of the comparator at tt gave 10.5 mV sigma, and 5 of them flipped outside a 40 mV
  window. The seam band of 0.85 to 1.1 of the well is about 54 mV wide at x_l.
- Cause: an input pair of 0.5 um2 and a minimum-length latch.
- Fix: a 2/1 input pair and a 2/0.3 latch. The offset is now 4 mV sigma and 14.4 mV at 3 sigma about the mean.

## Kickback on unequal inputs

- Seen: after the larger input pair, the comparator bench decided a +5 mV overdrive the wrong way at ff_hot.
- Cause: when the clock rises the pair's common source falls by about 0.45 V, and its gate capacitance (about 16 fF)
  kicks both inputs. The held x_l carries about 300 fF and the vth line's share of a column about 900 fF, so the
  kick differs by several millivolts while the latch decides.
- Fix: each column samples vth onto its own two MIM units through a copy of the hold switch, driven by hd_l. Both
  inputs are then held nodes of equal capacitance, the kick is common-mode, and the shared vth line no longer sees
  320 comparators decide at once.

## Supply current rang under the trapezoidal rule

- Seen: the column bench's supply current alternated between 8 and 15 uA at every time point of the output phases.
- Cause: trapezoidal integration rings on the 4 ns step limit where a node is stiff.
- Fix: Gear integration in the benches that measure a supply current (column, powerdown, droop).

## colbias decoupling, loops and filter

- Seen: biasstab at tt gave 124 pF of decoupling and a 159 MHz crossover. The MOS capacitors had their drain on the
  line and their gate on vss. Fix: gate on the line.
- Seen: vth - vcl was -1.4 mV at tt. The well-step loop's inputs were swapped, a positive feedback. Fix: the top of
  the replica resistor moved to the diode-side input.
- Seen: with the previous row saturated, vcl was 43 mV low at S0 and 7.1 mV off at a clamp opening, and a dark
  pixel's S1 - S0 moved 7.0 mV (pattern bench, tt). The input pair's 4.5 pF of gate carried the tail's jump into the
  7 kHz reference filter, which takes about 22 us to recover. Fix: a 40 uA follower between the filter and the
  buffer. The shift is now 0.26 mV and vcl within 0.08 mV.
- Seen: the vcl term of the read-noise estimate was 77 uV at ff_hot with 10 pF and 20 uA in the follower. Fix: 37 pF
  of MOS capacitance and 40 uA (47.6 uV).
- Seen: the well-step loop kept 57.9 deg at 9.6 MHz. Fix: a 4 pF dominant-pole capacitor (82.5 deg).
- Seen: a threshold resistor ratio of 7/10 put the trip at 0.873 of the well at tt. Fix: 7/9, then units 1.05 times
  as long, which centres the threshold between ss_cold and ff_hot.

## Drawing the core

- Seen: LVS found all 12 MIM units with floating top plates. Cause: a via4 stacked on the vias into capm left Magic
  no contact to the plate. Fix: no via4 over a plate contact.
- Seen: x_l carried 50 fF of wiring. Cause: Magic counts metal4 over capm as coupling to the bottom plate. Fix: small
  pads at each unit's ends and lanes at the column's edge (23 fF).
- Seen: 9.3 fF between the two banks' side nodes, and x_l jumped 13 mV when bank S's hold switch closed. Cause: side
  trunks under the other bank's units, and coupling units of the two banks side by side. Fix: side trunks step into
  metal1 lanes past the other bank's units, and an array order with no unit of one bank's C_C beside the other's
  (1.8 fF).
- Seen: the core's gain match was 0.18 % at tt (x_l 35.4 fF, x_s 32.4 fF). Cause: the track order and trunk lengths
  favoured one bank. Fix: mirrored rows, both held nodes on one track level nearest the devices, equal trunks
  (0.02 %).

## Extracted droop and the comparator's floating tail

- Seen: the droop bench on the extracted core gave 1.6 and 2.2 mV at ff_hot (mid-swing and near saturation), against
  0.005 and 0.1 mV on the schematic.
- Cause: the leakage-balance pfet had both diffusions on x, and Magic gave its source the whole p+ area of the node
  on top of each switch's own, so the p+ leakage was counted twice.
- Fix: its source moved to vdd, with a 1.2 um drain on x (0.504 um2, the same 187 fA at ff_hot) and a 1 um length
  that keeps its channel near 2 fA. Mid-swing then held everywhere, but near saturation the extracted core still
  drooped 0.48 mV at ff_hot and 0.39 mV at tt.
- Cause: between decisions the comparator's tail floated and charged through the input pair, and x_l followed
  through the larger 2/1 gate and 0.8 fF of wiring beside the tail's trunk.
- Fix: a precharge pfet holds the tail at vdd while cmp is low. The extracted droop is now at most 0.04 mV.

## Input pair wider than the pitch

- Seen: the layout stopped with a 11.28 um row once the input pair grew to 2/1.
- Fix: two rows of three 1 um fingers, turned half a turn against each other, so XIP, XIN and the x_s dummy share
  one centroid. Each input row has its own tap (LU.2).
- Seen: the core's gain match rose to 0.174 % at tt once vth_s joined, because vth_s ran beside x_l only.
  Fix: vth_s mirrored on both edge slots (0.065 %).

## Extracted core against the array rows

- Seen: the first whole run with the extracted core gave pattern_dark_shift 4.65 to 5.74 mV (schematic 0.21 to
  0.39 mV), and the seam trip moved by about -40 mV of comparator offset at every corner (0.759 of the well at
  ff_hot).
- Cause: in the drawn core each held node's edge lane passes the other bank's coupling units and takes about
  2.6 fF from their bottom plates. When bank S's clamp closes at clock 36, x_s jumps from the previous row's level
  to vcl while bank L's side node floats with only about 45 fF of its own, so x_l moves by 0.8 % of the jump. The
  threshold sample's vth_s climbs the middle of the array over every unit and takes 3.4 to 3.5 fF each from x_s
  and both side nodes, which move after it is sampled.
- Attempts: the channel tracks reordered (no change, the coupling sits in the array), and the threshold units
  moved to the array's foot (vth_s to the side nodes fell from 3.4 to 0.56 fF, but the bank gain match rose to
  0.1004 % at ff_hot against 0.1 %, so it was taken back).
- Open: the lanes need shielding from the other bank's bottom plates. The rows are listed in signoff/pending.

## Shielding the held nodes' lanes

- Fix for the pattern row: units 5 um wide and 14.8 um long, so that a vss metal3 guard beside each lane keeps
  1.34 um from every plate (capm.11), and a metal4 fence beside the lane wherever it passes the other bank's coupling
  units or the threshold units. x_s to bank L's side node fell from 2.58 to 0.03 fF.
- Seen next: the pattern shift was still 0.9 mV at tt. Cause: x_l and x_s met in the input quad, where x_s's dummy
  input sat beside x_l's input and their tracks crossed (0.47 fF). Fix: the dummy on x_s's own side of the quad
  (0.13 fF). pattern_dark_shift is now 0.31 to 0.34 mV on the extracted core.
- Seen: the comparator's offset in the seam bench stayed near -40 mV on the extracted core. Removing only the
  comparator's own wiring capacitors from the extraction took it to -0.45 mV, so the cause was the comparator, not
  vth_s. Cause: the tail's slot ran beside one latch node only (3.69 fF to it against 0.12 fF to the other). Fix: the
  tail in the middle slot between vss slots, and equal-length tracks for the pair's drains. The offset is now -8.5 to
  -9.6 mV. Putting the tail on two side slots first gave -16 mV but coupled x_s to the tail and failed the pattern row.
- The guards, fences and the taller array (350.7 um) raised the held nodes' wiring from 9.4 % to 14.7 % of C_H, and
  the column's nominal long-to-short gain difference is -0.81 % at tt on the extracted core against -0.29 % on the
  schematic one, although the core bench matches the banks within 0.01 %. Its cause at column level is not found yet.
- Trap: the kit's KLayout deck checks capm.2b, capm.3 and capm.11 against metal2 instead of metal3. Only Magic's
  rules caught the capm.11 spacing.

## Seam threshold across corners

- Seen: on the extracted core the seam bench puts the threshold (the charge at which the held x_l reaches vth) at
  1.149 of the well at ss_cold, 1.030 at tt and 0.914 at ff_hot. With the comparator's offset the trip is 1.103,
  0.992 and 0.877, so seam_trip misses at ss_cold, seam_room_high at ss_cold (-0.6 mV) and seam_room_low at ff_hot
  (7.2 mV).
- Cause: vth - vcl comes from two pixel-follower replicas whose gates differ by 2/9 vdd, a voltage. The well at the
  pd node is a charge, 40000 e- over the node's capacitance, which is 18.9 fF at ss_cold and 13.4 fF at ff_hot
  (MIM and junction corners). A voltage step therefore sets the threshold at a charge proportional to C_pd times
  vdd, 32.1 against 25.5 (fF V), a ratio of 1.26 between ss_cold and ff_hot, and the run gives 1.149 / 0.914 = 1.257.
  x_l moves 188 mV a well at ss_cold and 263 mV at ff_hot, so 15 mV of room at both edges keeps the trip below
  1.020 of the well at ss_cold and above 0.907 at ff_hot, a ratio of about 1.12. No choice of the step's size or of the comparator's offset fits both corners, so the rows are out of reach
  for a replica that steps by a voltage.
- Attempt 1: the replica resistor ratio (RTH over RWS) retuned three times (7/10, 7/9, then units 1.05 times as
  long), which centres the threshold between ss_cold and ff_hot but cannot narrow its spread.
- Attempt 2: the comparator's own error taken out. A 2/1 input pair and a 2/0.3 latch (offset 4 mV sigma), and vth
  sampled onto a copy of C_H in each column, so both inputs are held nodes and the kick is common-mode.
- Attempt 3: in the drawn core, vth_s moved off the array and the comparator's tail into the middle slot, which
  took the comparator's offset in the seam bench from about -40 mV to -8.5 to -9.6 mV.
- Open: a replica that steps a copy of the pd node by a charge (for example a clocked current of N times 40000 e-
  a period into N copies of the node, as a switched-capacitor resistor) would follow C_pd and vdd. It needs a
  clock in colbias and a start-up in every bench, and it is not built. The same cause gives the 0.793 of the well
  at ff, 70 C and 1.7 V.

## Held nodes' wiring against 5 % of C_H

- Seen: the core configuration's held_node_wiring is 14.7 % of C_H on x_l and 14.6 % on x_s (45.7 fF against the
  15 fF that 5 % of 300 fF allows).
- Cause: the 14 MIM units of both banks sit in one column 350.7 um tall, so that each bank's group shares every
  gradient (bank_gain_match 0.1 %), and each held node must reach units spread over that height. A metal3 lane
  beside a vss guard takes about 0.1 fF/um, so a lane the array's length costs about 35 fF before the units' own
  pads. The guards themselves are needed: without them each lane took 2.6 fF from the other bank's plates and the
  pattern row missed by a factor of ten.
- Attempt 1: a trunk over the array (50 fF). Attempt 2: lanes at the column's edge with small plate pads (23 fF
  before the threshold sample joined the array, 27.6 to 30.6 fF after, over three array orders and two vth_s
  slots). Attempt 3: guarded and fenced lanes with 7 um and then 5 um units (36.8 to 49.3 fF, 45.7 fF kept).
- Open: the row is out of reach while the banks share one common-centroid column at a 10 um pitch. A second
  metal column for the held nodes, or units stacked two a slot, would shorten the lanes and has not been drawn.

## colbias standby

- Seen: wake bench at tt, first standby. refclf was 2.2 mV low after each wake, and vcl drifted 0.2 to 0.3 mV through
  the row. Cause: the reference follower's input channel holds about 40 fC of gate charge on refclf, and cutting
  and restoring its tail pulled that charge through the 7 kHz filter (22 us). Fix: a twin of the input device that
  runs only in standby, at the same gate-source voltage and drain level (0.1 mV left).
- Seen: with colbias alone on lumped line loads at tt, vthref was still 6 mV low at the comparator edge with a
  32-clock lead. Cause: vg1 was pulled to vdd in standby and the loop's 2 uA tail slews its 4 pF back at 0.5 V/us.
  Fix: vg1 is cut from the pair by a small switch and floats on its capacitor, the two current copies are cut at
  their sources, and colbias wakes 96 clocks ahead.
- Seen: biasstab at tt, vth - vcl moved from 0.2543 V to 0.25466 V with switches at the copies' drains. The cause
  was not found. Fix: the switches at the sources (0.25425 V).
- Seen: with both ends of RTH cut, vthref rose 0.2 V over the sleep. Cause: the vth buffer's 400 um2 input gate
  couples its collapsing source into the held node. Fix: no hold, vthref recovers through RTH within those 96 clocks.
- Seen: wake bench at ss_cold, wake_us read the whole window. Cause: the operating point with colbias's held nodes
  floating did not converge and fell back to a transient one. Fix: the wake and powerdown benches start colbias awake
  and put it to sleep in the transient.
- Seen: at the ff_hot crossing with high RC, the standby threshold figure read 1.19 mV, and 0.89 mV with colbias
  never asleep. Cause: vth lags vcl's kick at the column wake through RTH whether colbias slept or not. Fix: the
  figure is taken against a second run with colbias awake (0.28 mV).
- Seen: the logic bench's count of colbias's awake clocks on silicon timing was 157 a row, not 221. Cause: the
  sequencer's BIAS_LEAD was still at its first value of 32 clocks while colbias needs 96. Fix: 96 in the sequencer
  and its testbench.

## Overlapped frames

- Seen: with a 138-clock compressed row the frame release lands on clock 86 of row r + 4, the S0 edge. Fix: the
  sequencer adds the fewest idle clocks after S2 that move the release off every sampling and cmp edge (one when
  compressed, none on silicon).
- Seen: oph1 and oph2 fell half a clock after orst took the bus back at clocks 112 and 138. Fix: the banks open
  half a clock after S1 and S2, before orst, and the logic bench checks break before make.
- Seen: the nine-row column run took 11 min 52 s at tt with a 4 ns step limit. Fix: a 40 ns d_cosim delay and a
  32 ns step limit (232 s). The samples moved by up to 0.7 mV between step limits of 4, 16 and 32 ns, and the pick,
  settling and current figures did not change.
- Seen: with two release flops after rst_n, the benches' start at 160 ns was lost. Fix: one release flop. A start
  must come at least one clock edge after rst_n rises.

## Model on the chained column

- Seen: model_agreement was 33.9 % at tt on the first chained run, where the both-saturated row gave 577.3 mV against
  a 503.9 mV clip. Cause: the bank deck drove pd from vdd - 0.1 V while the pixel resets to 1.834 V, and the block
  decks drove the row lines through 1 kOhm, while the array's kit buffers with 319 pixels on each row line give
  faster edges and more charge onto pd. Fix: the driven decks hold pd at the reset level taken from the pixel ramp,
  the pixel and kick decks drive their row lines with a buf_4 and the 319-pixel row load, and short picks use bank
  S's gain and offset read first with the comparator tripped.
- Seen: the long capture's select offset is 22.3 mV delivered at tt (19.2 at ss_cold, 27.5 at ff_hot), about twice
  the plan's figure. pd steps by 43 mV when a row released deselected is selected. The model carries it.
- Seen: the chained transient took 451 s at tt. Cause: each parallel finger of the kit's line drivers was its own
  instance, about 600 of the deck's 1000 transistors. Fix: identical fingers folded into one instance with m, and a
  20 ns step limit (205 s).
- Seen: after the row table's sleep was added to the core deck, static pwr, park and sel sources still held those
  lines. Fix: the static sources removed, and a test checks that no control line fights a static source.
- Seen: at ff_hot the trip search ran off its bracket. Cause: the trip lay between the last fine row and the coarse
  row above it. Fix: the search brackets on both staircases' rows. Two tt runs with different staircases gave
  0.972 and 1.0015 of the well, so the comparator's decision depends on the rows before it by about 3 % of the well.
- Seen: at ff_hot the chained column's short picks read 2.2 to 2.7 mV below the model and the both-saturated row
  3.5 mV above the core deck's clip, 1.37 % of the 255 mV full swing against 1 %. Holding the clip row's pd at
  -0.18 V instead of 0 V changed nothing. The causes and fixes are in the notes that follow.

## Reset releases and the solver's steps

- Seen: with a breakpoint every 0.5 ns across each reset release, the chain's short picks at ff_hot moved from
  -2.2 to -2.7 mV against the model to -1.0 to -1.2 mV, and its dark row from 51.68 to 52.58 mV (model bench at
  ff_hot, one run each way).
- Seen: a block deck on the row table with Gear integration left pd at 1.9369 V at bank L's hold after a release at
  ff_hot. The same deck gave 1.9441 V with the trapezoidal rule, 1.9436 V with Gear at reltol 1e-4, 1.9446 V with
  the trapezoidal rule at reltol 1e-4, and 1.9450 V with Gear and the breakpoints. The chain with breakpoints
  gives 1.9447 V.
- Cause: the reset pfet's kick on pd comes within the row line's few-ns edge. At ngspice's default tolerance Gear
  takes that edge in steps that leave the kick up to 7.7 mV short, and how short depends on where the steps fall.
- Fix: every deck that compares absolute levels between runs or edges puts breakpoints every 0.5 ns from before
  each release's source edge to past the row line's own edge: the chain and the release deck of the model bench
  (modelbench.release_breaks), and the seam and pattern benches (benches/breaks.spice). benches/core.sp has no
  reset release. The other model decks drive pd or hold the reset off.

## Reset level of the driven decks

- Seen: with the releases resolved, the both-saturated row read 4.6 mV above the core deck's clip at ff_hot
  (1.80 % of full swing).
- Cause: the driven decks held pd at the pixel ramp's reset level drawn back to the release, 1.9355 V, where a
  resolved release leaves 1.945 V at the hold. The clip is the bottomed column against the reset level, so it moved
  with it.
- Fix: the model bench runs a release deck first, a pixel on the row table with real releases and the extracted
  core, and the driven decks hold pd at its level at bank L's hold (1.9454 V at ff_hot). The clip row then agrees
  within 0.53 mV.

## Short light before bank L holds

- Seen: every long pick of the chain read about 0.5 % of its charge low.
- Cause: the short capture's light started at its release, two compressed clocks before bank L holds the long
  capture's reset level, so that level carried 2 of the 30 clocks of short light. On silicon the same two clocks
  are 4 parts per million of the long capture.
- Fix: the chain's short light starts 5 ns after hd_l's crossing and the pattern bench's as hd_l opens, with the
  charge of the capture kept. The column bench keeps its constant light, because its photocurrents leave every
  capture whose level it reads dark or saturated.

## Offsets of the dark reads

- Seen: with the releases resolved and the clip mended, the short picks still read 0.7 to 1.1 mV below the model at
  ff_hot.
- Cause: bank S's offset came from a driven read with the reset held off (+0.41 mV), while a dark short read with
  real releases and the comparator tripped gives -0.46 mV once the model's own dark charge is taken off.
- Fix: the release deck reads a dark long row released deselected, as the chain's rows are, and a short pick with a
  dark short capture. Both banks' dark offsets come from it, less the model's dark charge. The long offset is then
  27.47 mV at ff_hot, against 27.44 mV from the kick deck that it replaces.
- Open: the chain's dark row still reads 0.85 to 0.94 mV above the model at every corner, about 0.35 % of full
  swing, although the release deck reads the same row. The chain has the other 319 columns' banks on vcl and
  colbias sleeping between rows, which the release deck has not. It is within the row's limit.

## Fit range of the conversion gain

- Seen: the least-squares gain over the whole ramp (10.517 uV/e- at ff_hot) left the long picks up to 1.4 mV off.
  A line through the ramp's first point gave 10.26 uV/e- and 2.5 %.
- Cause: the column still settles from the release over the first few percent of the well (the secant over the
  first 5 % is 7.4 uV/e-), and the follower's gain falls near the top of the range.
- Fix: the gain is fitted over 0.05 to 0.9 of the well, where the transfer points' picks fall (10.538 uV/e- at
  ff_hot). Recomputed on the same chain, the error fell from 0.54 % to 0.39 %.

## Seam bench's swing copy

- Seen: a DC sweep of a copy of the pixel with pd forced, after the trials, had not finished after 6 minutes at tt,
  with gmin stepping at every point.
- Cause: the held nodes float in a DC analysis, and the benches' gmin of 1e-16 leaves them nearly unconnected.
- Fix: the copy is released at the start of each trial and ramped down by a constant light.
- Seen: ramped through the whole trial at 2.5 nA, the copy's linear swing was 0.603 V at tt against 0.854 V from the
  swing bench.
- Cause: the array's wake and mid-row sleep move the shared bias lines, and the copy's column follows them.
- Fix: a 5 nA ramp judged only before the row starts (0.831 V at tt).

## Trip counted with the node's own current

- Seen: the fixed-charge rows count only the corner's dark current in the collected charge, 0.19 of the well over
  the long capture at ff_hot, while the node's own current flows in at -21 fA on silicon and takes about 0.1 of
  the well back.
- Fix: seam_drop counts the net dark current, with the node's current read from the photodiode model's
  replica source. The fixed-charge rows keep their old count and stay printed, out of reach.

## Seam at ff, 1.7 V and 70 C

- Seen: seam_drop_room was 7.2 mV at the crossing (trip at a pd drop of 0.353 V), while ss_cold gave 16.9 mV, tt
  29.3 mV and ff_hot 37.3 mV (seam bench through signoff sim at each corner, RTH's units at 42 um).
- Cause: the replica's step of 2/9 vdd and the select edge's kick both follow the supply, and the crossing has the
  fast corner's kick at the lowest supply.
- Fix: RTH's units from 42 to 44 um, which raises the threshold 4.8 %. The trip is now at 0.371 V with 16.9 mV of
  room at the crossing (doc/crossings.md), and 0.391 V (ss_cold), 0.410 V (tt) and 0.427 V (ff_hot) at the table's
  corners (clean-clone run of 5924eb7). The fixed-charge trip moved from 1.103 to 1.166 of the well at ss_cold and
  from 0.877 to 0.921 at ff_hot, where seam_room_low is now met (18.6 mV) and seam_room_high misses at tt too
  (12.9 mV).

## Convergence at a tenth of the tolerance

`make converge` ran on the tree of commit c995d63: each deck that compares absolute levels between runs or edges,
at its worst corner, at ngspice's default reltol and at 1e-4. A figure must move by less than a tenth of its row's
limit, and each model point by less than 0.1 % of full swing.

| Deck and corner | Figure | Default | reltol 1e-4 | Allowed move |
|---|---|---|---|---|
| model, ff_hot | model_agreement | 0.419 % | 0.354 % | 0.1 % |
| model, ff_hot | largest move of the eight points | | 0.18 mV (below_seam) | 0.26 mV |
| seam, ff_hot | seam_drop | 0.42729 V | 0.42730 V | 10 mV |
| seam, ff_hot | seam_drop_room | 48.80 mV | 48.80 mV | 1.6 mV |
| seam, ff_hot | seam_linear_room | 0.3848 V | 0.3832 V | 10 mV |
| seam, ff_hot | seam_room_high | 46.95 mV | 47.24 mV | 1.5 mV |
| pattern, ff_hot | pattern_dark_shift | 0.346 mV | 0.349 mV | 0.05 mV |
| pattern, ff_hot | vcl_clamp_level | 0.014 mV | 0.014 mV | 0.025 mV |
| core, ff_hot | bank_gain_match | 0.01055 % | 0.01055 % | 0.01 % |

Every figure converged. The model bench took 8.3 CPU-minutes at the default tolerance and 12.7 at reltol 1e-4.
- Seen: the seam bench at ss_cold and reltol 1e-4 found no operating point (gmin and source stepping failed), and
  the transient start left vcl at 0.365 V against 0.749 V, so that run read nothing of the seam.
- Cause: not found. The default tolerance finds the operating point at every corner.
- Kept: the seam bench converges at ff_hot, where seam_drop is nearest its edge, and make converge runs it there.

## Whole run's time

- Seen: the clean-clone CI of 08ba1f7 took 38.8 minutes on 8 cores, and those of 7fd6a98 and 5924eb7, with the
  same benches and figures, 33.5 and 39.6 minutes, where the CI of 2a1c0bf was recorded at 29.5 minutes. In the first, the aurcol run's spec check took
  2151 s, of which the nine column runs (about 540 s each), the 90 gain samples (about 51 s each) and the 90 FPN
  samples (about 25 s each) are 68 % of the core time.
- Measured: the three benches changed here, run at tt at commit 2a1c0bf and at c995d63 side by side on the same
  loaded machine, took 417 and 422 s (model), 289 and 321 s (seam) and 191 and 191 s (pattern). The release deck and
  the chain's breakpoints cost what the kick deck saved, and the seam bench's swing copy and breakpoints add about
  30 s a corner. The rest of the difference lies in benches that did not change, run on this machine.
- Seen: the clean-clone CI of 040a3b5, with the same benches and figures and no other job of the project on the
  machine, took 11.3 minutes, its spec check 617 s. The benches being the same, the longer times above are most
  likely the machine's load at the time. The load was not recorded.
- Seen: signoff starts a bench when it reaches the first row that uses it, the locked rows first, so the seam and
  pattern benches started after every locked bench. Fix: their rows come first among the project rows, which
  shortened the spec check by 55 s.

