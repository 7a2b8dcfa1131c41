# Held nodes' wiring, attempt 1: a trunk over the array

The first drawn core reached each held node's units through a metal4 trunk over the common-centroid array (commit
dc0dd8b). Magic counts metal4 over capm as coupling to the units' bottom plates, and x_l carried 50 fF of wiring,
17 % of the 300 fF C_H against 5 %.
