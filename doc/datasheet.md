# aurcol datasheet

aurcol is one readout column of a dual-capture high-dynamic-range image sensor for capsule endoscopy, on SKY130 at
1.8 V. Each 3T pixel is read after a long capture of 30 ms and after a short capture of 1.875 ms. A StrongARM
comparator on the column checks the long sample against a threshold and the column delivers the last sample before
saturation first, which adds 20 log10(16) = 24.1 dB of dynamic range with a linear, CDS-compatible response. Every
figure below is from the whole run named in the README's results table, where the rows whose benches instantiate the
core were run on its extracted layout.

## Differences from a pinned-photodiode design

- SKY130 has no pinned photodiode, so the pixel is a 3T photodiode pixel with a pfet_01v8 hard reset to the
  supply. CDS subtracts two samples whose reset noise is not correlated, so it doubles the kT/C power of the
  16 fF node (about 72 e- rms at 27 C) instead of cancelling it.
- The source follower and select are nfet_01v8_lvt. A standard-threshold follower would leave too little room for
  the column sink at 1.7 V.
- The saturation decision is made on the column, from the long sample held in bank L, so the pixel stays a 3T
  pixel and the array needs no in-pixel comparator.

## Operation

The sequencer (rtl/rowseq.sv, 16 MHz) reads the rows of a frame back to back. It releases the frame reset of row r
during the read of row r - 16 (r - 4 in benches), at the clock that leaves exactly 480,000 clocks of long capture
(480 in benches, where time is compressed 1000 times) up to the read of row r. Bank L clamps the long signal, the pixel is reset, and bank L holds
the reset level two clocks after the release, which starts the short capture. The column sleeps with the row
deselected, then bank S does the same for the short capture. Each column samples vth onto a copy of C_H as bank L
holds, so the comparator decides between two held nodes of equal capacitance. The comparator decides on bank L, the
ADC takes S0 with the buffer input at vcl, then S1 from the picked bank and S2 from the other, and the delivered
values are S1 - S0 and S2 - S0. The flag long_first tells which bank S1 came from. The read ends 138 clocks (8.6 us)
after it starts, within the 12 us allowed. A row takes 30,108 clocks (1.88 ms) on silicon, so a frame of 240 rows
takes 452 ms. In benches a row takes 139 clocks, because one idle clock after S2 moves each frame release off the
sampling edges.

## Ports of the column slice

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| col | analog | column line, shared with the pixels of the column |
| aout | analog out | buffer output into the ADC's 2 pF sampling capacitor |
| bus, x_l, x_s | analog | buffer input and the two held bank nodes, for test |
| sat | digital out | comparator latch, high when the long sample is saturated |
| vbn, vbnc, vbp, vbpc, vcl, vth | bias in | from colbias, one per array |
| pwr, pwr_b, park | digital in | power-down of sink and buffer, column parked at vcl while off |
| cl_l, hd_l, cl_s, hd_s (with _b) | digital in | clamp and hold switches of the banks |
| cmp | digital in | comparator evaluation, one clock |
| orst, orst_b | digital in | holds the buffer input at vcl |
| oph1, oph2 | digital in | output phases; the pick logic routes them to the banks |

## colbias and its standby

colbias serves the whole array: the bias lines, vcl (4/9 vdd, filtered at 7 kHz and buffered into 0.44 nF) and vth,
which two replicas of the pixel follower set one well above vcl. It draws about 2.1 mA while awake. The sequencer's
bias_sleep puts it in standby whenever the array sleeps. Standby cuts the feed of the line diodes, so every line
and every tail hung from vbn stops, while the 1 uA reference, its filter and the vcl filter stay on and the
threshold loop's capacitor floats. colbias wakes 96 clocks (6 us) ahead of each pwr rising edge, which brings vth
back within about 0.1 mV by the comparator edge. On silicon it is then awake 221 clocks of each 30,108-clock row.
In benches the 13-clock mid-row sleep is shorter than that lead, so colbias stays awake through every compressed
row, and the wake bench shows the standby on silicon timing with two 1.875 ms sleeps.

| Port | Direction | Function |
|---|---|---|
| iref | current in | 1 uA reference |
| vbn, vbnc, vbp, vbpc | bias out | sink, cascode and buffer bias lines of every column |
| vcl, vth | bias out | clamp level and comparator threshold |
| sleep | digital in | standby while high, from the sequencer's bias_sleep |

## Sequencer ports

| Port | Direction | Function |
|---|---|---|
| clk, rst_n | in | 16 MHz clock, asynchronous reset released through one flop |
| start | in | reads one frame, taken from the second clock edge after rst_n rises |
| sat | in | comparator latch, sampled one clock after cmp |
| pwr, park, sel, rst_b, cl_l, hd_l, cl_s, hd_s, cmp, orst, oph1, oph2, adc | out | row table of the read row |
| row_addr | out | row being read, for the array's select and reset decoders |
| frame_addr, frame_rst | out | row whose frame reset is held, released on the falling edge of frame_rst |
| long_first | out | S1 is the long sample |
| bias_sleep, busy | out | colbias standby, frame in progress |

## Main curves

![Column transfer curve](transfer.png)

The delivered sample against photocurrent at tt. The line is the model with the parameters that the model bench
took from its own block runs at tt. The markers are the transistors' reads, eight rows of one chained transient of
the whole column with the extracted core, the sequencer in co-simulation and the comparator deciding, with points
at 0.9 and 1.1 of the measured seam. Below the seam the long sample is delivered, above it the short one.

![SNR against photocurrent](snr.png)

The model's SNR at each corner with that corner's block-simulated parameters. The dip at the seam is larger than
10 log10(16), because the short capture's read noise and offset count against a signal 16 times smaller.

## The seam

The comparator trips where the held long sample reaches vth, which colbias sets one replica step above vcl. The
replica is a copy of the pixel's follower and select whose gate steps 2/9 vdd below the reset level, and a resistor
ratio stands for the bank's gain. A 3T pixel's well is a voltage on its node, so the trip is specified as a pd drop,
the collected charge (light and the net dark current) over the node capacitance. It must lie within 0.34 to 0.44 V,
with at least 16 mV of held x_l between a 0.34 V drop and the trip (the comparator's 15 mV offset limit and about
1 mV of droop and kick) and at least 0.1 V of linear column swing above the largest long sample that the comparator
can keep. The select edge's kick counts against that swing.

The kit's capacitor corners move the node from 13.4 fF (ff_hot) to 18.9 fF (ss_cold), so a fixed 40000 e- is a drop
of 0.34 to 0.48 V. The trip as a share of that fixed charge (seam_trip, seam_threshold and seam_room_high)
therefore leaves the 0.85 to 1.1 band at ss_cold whatever the threshold's scale, and those rows stay printed and out
of reach. The trip's pd drop follows the supply through the replica's step and the kick, and it is
lowest at the fast corner at 1.7 V (doc/crossings.md).

## Figures at each corner

<!-- TABLES BEGIN -->
Generated by scripts/plots.py from `signoff run signoff/aurcol.toml` of 2026-12-21 23:00 UTC on commit 6f8becb, whose verdict was SIGNOFF OPEN.

**Model parameters, from the model bench's own block runs at each corner**

| Parameter | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Conversion gain at the column line | uV/e- | 8.832 | 7.495 | 10.538 |
| pd node capacitance | fF | 16.00 | 18.85 | 13.41 |
| Bank gain k_eff (bank L) |  | 0.6134 | 0.6227 | 0.6061 |
| Linear column swing | V | 0.746 | 0.612 | 0.864 |
| Read noise at the column line (estimate) | uV rms | 341.1 | 297.8 | 402.5 |
| Reset noise after CDS | e- rms | 71.9 | 74.4 | 70.3 |
| Offset FPN at the column line, 10 samples | mV | 0.117 | 0.095 | 0.137 |
| Bank gain mismatch, 10 samples | % | 0.088 | 0.126 | 0.120 |
| Net dark current out of pd, silicon | fA | 1.78 | 0.52 | 18.68 |
| Dark long read's offset beyond bank L's own (select edge and releases), delivered | mV | 22.76 | 19.49 | 27.47 |
| Dark short read's offset, delivered | mV | -0.65 | -0.94 | -0.47 |
| Comparator trip, share of the well |  | 1.040 | 1.169 | 0.905 |
| Seam photocurrent, silicon | fA | 220.5 | 249.2 | 174.8 |
| Dynamic range, dual capture | dB | 77.6 | 77.4 | 76.0 |
| Dynamic range, long capture alone | dB | 53.4 | 53.3 | 51.2 |
| SNR dip at the seam | dB | 17.1 | 17.4 | 17.2 |
| Model against transistors, share of full swing | % | 0.409 | 0.551 | 0.419 |

**Current and energy, one column with its 320th of colbias**

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Column, average over a read | uA | 10.72 | 10.32 | 11.20 |
| Column asleep | nA | -0.049 | -0.087 | 3.665 |
| colbias awake (whole array) | uA | 2139 | 2032 | 2240 |
| colbias in standby (whole array) | uA | 14.44 | 14.49 | 14.43 |
| Array asleep, a column with its colbias share | nA | 45.1 | 45.2 | 48.8 |
| Average over a silicon row | nA | 143.3 | 139.1 | 151.5 |
| Energy a pixel read (one 1.88 ms row) | nJ | 0.485 | 0.445 | 0.542 |

**Seam, all 320 comparators deciding on the vth line (seam bench)**

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| pd node capacitance, from the trials' pd fall | fF | 16.27 | 19.12 | 13.62 |
| Trip as a pd drop (limit 0.34 to 0.44 V) | V | 0.410 | 0.391 | 0.427 |
| Held x_l from a 0.34 V drop to the trip (limit 16 mV) | mV | 39.5 | 28.7 | 48.8 |
| Linear column swing | V | 0.721 | 0.598 | 0.836 |
| Column excursion at the trip, select edge included | V | 0.405 | 0.381 | 0.427 |
| Linear room above the trip (limit 0.1 V) | V | 0.292 | 0.194 | 0.385 |
| Comparator's decision against vth, at x_l | mV | -9.4 | -8.1 | -10.5 |
| Trip, share of a fixed 40000 e- well (out of reach) |  | 1.042 | 1.166 | 0.921 |

**Dark charge of a pixel read in real time (pixel bench), share of the 40000 e- well**

| Corner | Net node current at the replica's bias (fA) | Long capture, 30 ms | Short capture, 1.875 ms |
|---|---|---|---|
| tt | -0.42 | 1.19 % | 0.07 % |
| ss_cold | -0.01 | 0.15 % | 0.01 % |
| ff_hot | -21.42 | 16.51 % | 3.44 % |
<!-- TABLES END -->

Every figure above comes from the whole run named in its first line. The model parameters are block runs of the
model bench, on the schematic pixel and banks and on the extracted core where a deck instantiates it (the chained
transient, the release deck, the core deck and the trip staircase). The seam table comes from the seam bench,
whose trials measure the node capacitance themselves. The current figures come from the whole-column bench (extracted
core) and the powerdown bench (extracted core). The read noise is an estimate from .noise plus sampled kT/C, because
ngspice has no periodic noise analysis. The energy of a pixel read counts one silicon row: the column reads for 139
clocks and sleeps for the rest, and colbias is awake for 221 clocks and in standby for the rest.

## Dark current and temperature

![Dark share against temperature](darkshare.png)

The photodiode is the kit's nwell-to-pwell junction, 3 um square, and a MIM unit makes up the 16 fF node. Its own
leakage out of pd and the reset pfet's drain leakage into pd nearly cancel, and the drain wins: a dark pixel's net
node current flows into pd at every corner, about -21 fA at 70 C, and would hold the darkest signals at the reset
level if it were alone. The curve is that net current of a held dark pixel swept from 0 to 70 C (darktemp bench, a
dark pixel's pd held at vdd - 40 mV). The corner's dark current of the bench photodiode model (0.3, 2 and 40 fA at
0, 27 and 70 C) flows the other way and is larger, so the pixel bench, which runs a pixel in real time with both,
gives the positive dark shares in the table above. The long capture keeps most of its range over the whole
temperature range.

## Drawn core

![Drawn core](core.png)

The core holds both banks, the per-column threshold sample and the comparator in a column 10 um wide and 350.7 um
tall (layout/core.py). The 14 MIM units sit in one column in the order E E A C A D B B B B D A C A, between vss
dummies, so that each group of units has one centroid, and the comparator's input pair is a common-centroid quad.
The held nodes reach their units through guarded lanes at the column's edge. The core configuration
(signoff/core.toml) passes DRC and LVS, and the extracted netlist matches the banks' gain within 0.011 % (limit 0.1 %), and every
bench that instantiates the core simulates that netlist.

## Figures not met

The clean-clone run named above leaves these rows unmet. Each is out of reach after analysis and three recorded
attempts (doc/attempts), stays printed and is listed in signoff/pending with its reason. seam_room_low, the fourth
fixed-charge row, is met at every corner since the threshold was raised for the low-supply crossing.

| Row | Limit | Worst figure | Cause |
|---|---|---|---|
| seam_trip | 0.85 to 1.1 of a fixed 40000 e- well | 1.166 at ss_cold | the well is a voltage on a node that moves from 13.4 fF (ff_hot) to 18.9 fF (ss_cold), while vth steps a replica by a voltage |
| seam_threshold | 0.85 to 1.1 | 1.209 at ss_cold | as above |
| seam_room_high | at least 15 mV | -12.4 mV at ss_cold | as above |
| held_node_wiring (core) | at most 5 % of C_H | 14.7 % | the lanes that reach units spread over the whole array, beside the guards that the pattern row needs |

## Saturated pixels

A saturated photodiode forward-biases and injects its photocurrent into the substrate (blooming), and it is the
one junction allowed to do so. Its follower cuts off and the held node of the long bank rises to about
vcl + 0.7 V. The kit photodiode's model stops ngspice at about 0.22 to 0.27 V of forward bias, so in benches the
photocurrent tapers near -0.18 V and the blooming current itself is not simulated.
