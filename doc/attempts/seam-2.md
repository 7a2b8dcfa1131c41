# Seam attempt 2: the comparator's own error

The comparator's input pair became 2/1 with a 2/0.3 latch, and each column samples vth onto a copy of C_H as bank L
holds, so that both inputs are held nodes of equal capacitance and the decision's kick is common-mode (commit
bd3c3ff).

- The offset went from 10.5 mV to 4 mV sigma, 14.4 mV at 3 sigma about the mean (cmpoffset, 30 samples).
- On the schematic core the trip followed the threshold. On the extracted core the seam bench still saw about
  -40 mV of offset at the trip, and the trip was 0.759 of the well at ff_hot.

The spread between ss_cold and ff_hot is that of the threshold, which this attempt does not touch.
