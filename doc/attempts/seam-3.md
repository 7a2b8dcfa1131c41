# Seam attempt 3: the drawn core's threshold sample and comparator tail

In the drawn core, vth_s moved off the array to its foot, and the comparator's tail into the middle slot between
vss slots with the pair's drain tracks drawn to equal length (commits e839509 and 6078393).

- The comparator's offset in the seam bench went from about -40 mV to -8.5 to -9.6 mV.
- The trip was then 1.103 of the well at ss_cold, 0.992 at tt and 0.877 at ff_hot, and the threshold 1.149, 1.030
  and 0.914 (clean-clone run of 4a52b46).

The rest of the spread is the node capacitance of finding 32 in the design review. A replica that steps a copy of
the node by a charge would trip at a charge that moves with the MIM corner and spread the pd drop 1.41 times, so it
is not built. The trip is judged as a pd drop by seam_drop, seam_drop_room and seam_linear_room. RTH's units were
later lengthened to 44 um for the low-supply crossing (commit c995d63), which moved the fixed-charge trip to about
1.17 of the well at ss_cold and 0.92 at ff_hot.
