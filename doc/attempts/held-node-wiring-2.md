# Held nodes' wiring, attempt 2: edge lanes and small plate pads

The trunks became lanes at the column's edge, with small top-plate pads at each unit's ends (commits a0edd00 and
a34093c). x_l carried 23 fF before the threshold sample joined the array, and 27.6 to 30.6 fF after it, over three
array orders and two slots for vth_s.

The lanes then coupled each held node to the other bank's side nodes by about 2.6 fF, and pattern_dark_shift on the
extracted core was 4.65 to 5.74 mV against 0.5 mV.
