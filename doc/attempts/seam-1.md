# Seam attempt 1: the replica's resistor ratio

vth sits above vcl by the difference of two replicas of the pixel follower, whose gates differ by 2/9 vdd, scaled
by RTH over RWS for the bank's gain (colbias, commit 4b497b4). The ratio was set three times: 7/10, 7/9, and then
seven RTH units each 1.05 times an RWS unit (commit f67ff65).

- With 7/10 the trip lay at 0.873 of the well at tt.
- With the units 1.05 times as long the threshold sat at 1.149 of the well at ss_cold, 1.030 at tt and 0.914 at
  ff_hot on the extracted core (clean-clone run of 4a52b46).

A ratio moves the threshold at every corner by the same factor, so it centres the threshold between ss_cold and
ff_hot but leaves their ratio at 1.257. The step is a voltage, and the well at a fixed 40000 e- is a charge on a
node of 18.9 fF (ss_cold) to 13.4 fF (ff_hot), so the threshold as a share of that charge follows the node
capacitance times vdd, 32.1 against 25.5 fF V. x_l moves 188 mV a well at ss_cold and 263 mV at ff_hot, so room of
15 mV at both edges of the 0.85 to 1.1 band allows a ratio of about 1.12.
