# Crossings of the specification's ranges

Each block's shortest bench ran once, nominal only, at four corners that the lock's three do not reach: slow and
cold with nominal passives, fast and hot at the lowest supply, slow and cold with low passives, and fast and hot with
high passives. `make crossings` runs them through crossings/aurcol-crossings.toml, which includes the column's
configuration and adds these corners, so every row without its own corner list is judged there too. The figures
below are from the run of commit 3dcfae6 (2026-12-21), with the core's extracted layout in every bench that
instantiates core (gain, droop, noise, swing). The comparator benches instantiate satcomp alone and ran on its
schematic. Mismatch rows were not judged here, because the crossings run nominal only.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_nominal_rc | ss | 1.7 V | 0 C | nominal |
| ff_hot_low_supply | ff | 1.7 V | 70 C | low |
| ss_cold_rc_low | ss | 1.7 V | 0 C | low |
| ff_hot_rc_high | ff | 1.9 V | 70 C | high |

Every row judged at the crossings was met. The tightest figures:

| Row | Limit | ss_cold_nominal_rc | ff_hot_low_supply | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| read_noise | at most 450 uV | 317.1 | 400.1 | 338.3 | 356.9 |
| linear_swing | at least 0.4 V | 0.708 | 0.795 | 0.709 | 0.991 |
| wake_up | at most 1 us | 0.654 | 0.607 | 0.599 | 0.641 |
| ota_phase_margin_light | at least 45 deg | 61.6 | 71.5 | 58.0 | 75.3 |
| vcl_buffer_margin_heavy | at least 60 deg | 94.5 | 92.2 | 94.2 | 91.9 |
| well_step_margin | at least 60 deg | 82.5 | 84.0 | 83.1 | 82.2 |
| vth_impedance | at most 300 Ohm | 160.5 | 177.5 | 160.5 | 168.9 |
| hold_droop_full | at most 0.25 mV | 0 | 0.182 | 0 | 0.033 |
| dark_short | at most 10 % | 0.009 | 3.21 | 0.009 | 3.32 |
| comparator_decision | at most 62.5 ns | 3.06 | 2.25 | 3.07 | 2.10 |
| powerdown_current (stretch) | at most 20 nA | 0.004 | 10.3 | 0.004 | 11.3 |

Two nominal figures without a row are worth noting. The comparator's nominal offset stays within 0.19 to 0.23 mV.
The gain bench's nominal long-to-short mismatch on the extracted core of that commit is 2.7 % at the slow crossings
and -2.4 to -2.5 % at the fast ones, against about -0.2 % on the schematic core. The bank_gain_mismatch row judges
only the spread under mismatch, which stays within its limit. That layout coupled each held node's lane to the other
bank's side node. The shielded layout that followed was not run at the crossings.

## Seam at the low-supply crossing

The seam bench is a whole-array run, so it runs at one crossing only, ff_hot_low_supply, where the replica's step
of 2/9 vdd is smallest and the fast corner's select kick largest (`make crossings` runs it last). The seam rows in
the pixel's own terms were judged there on the extracted core with RTH's units at 44 um, in a run of the tree of
commit c995d63:

| Row | Limit | ff_hot_low_supply |
|---|---|---|
| seam_drop | 0.34 to 0.44 V | 0.371 V |
| seam_drop_room | at least 16 mV | 16.9 mV |
| seam_linear_room | at least 0.1 V | 0.261 V |

The same run puts the trip at 0.809 of a fixed 40000 e- well (seam_trip, out of reach), with the node at 13.8 fF.
With RTH's units at 42 um the crossing gave 0.353 V and 7.2 mV, and the units were lengthened for it
(doc/notes.md, "Seam at ff, 1.7 V and 70 C"). The pattern bench was not run at the crossings.
