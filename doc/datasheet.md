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

## Main curves

![Column transfer curve](transfer.png)

The delivered sample against photocurrent, with the model's curve and the transistors' reads from the model bench.
Below the seam (about 200 fA on silicon) the long sample is delivered, above it the short one.

![SNR against photocurrent](snr.png)

The model's SNR with the read-noise, FPN and bank-mismatch budgets, with the dip where the merge moves to the short
capture.

## Dark current and temperature

The photodiode is the kit's nwell-to-pwell junction, 3 um square, and a MIM unit makes up the 16 fF node. Its own
leakage out of pd and the reset pfet's drain leakage into pd nearly cancel, so the node's net current is small and
changes sign along the swing. At ff_hot it is about +30 fA at vdd and -21 fA 40 mV lower, against the corner's dark
current of 40 fA. The pixel bench runs a pixel in real time with silicon's currents and gives these dark shares of
the 40000 e- well:

| Corner | Long capture (30 ms) | Short capture (1.875 ms) |
|---|---|---|
| tt, 27 C | 1.19 % | 0.07 % |
| ss_cold, 0 C | 0.15 % | 0.01 % |
| ff_hot, 70 C | 16.5 % | 3.44 % |

The long capture keeps its range over the whole temperature range. Most of the short capture's dark charge at 70 C
is the forward current that drains the reset kick (pd is released 20 to 30 mV above vdd).

## Saturated pixels

A saturated photodiode forward-biases and injects its photocurrent into the substrate (blooming), and it is the
one junction allowed to do so. Its follower cuts off and the held node of the long bank rises to about
vcl + 0.7 V. The kit photodiode's model stops ngspice at about 0.22 to 0.27 V of forward bias, so in benches the
photocurrent tapers near -0.18 V and the blooming current itself is not simulated.
