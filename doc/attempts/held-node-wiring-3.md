# Held nodes' wiring, attempt 3: guarded and fenced lanes

Units 5 um wide and 14.8 um long leave room for a vss metal3 guard beside each lane, 1.34 um from every plate, and
a metal4 fence wherever the lane passes the other bank's units (commits 2cf2f74 and 83797e4). Units 7 um wide were
tried first.

- The held nodes carried 36.8 to 49.3 fF over the variants, and 45.7 fF (14.7 % of C_H on x_l, 14.6 % on x_s) in the
  core kept.
- x_s to bank L's side node fell from 2.58 to 0.03 fF, and pattern_dark_shift came to 0.31 to 0.34 mV.

Each lane runs the array's length of 350.7 um at about 0.1 fF/um before its pads, so 5 % is out of reach while both
banks share one common-centroid column at the 10 um pitch. The rows the bound protects (read_noise through k_eff,
bank_gain_match and the pattern rows) are met on the extracted core.
