# aurcol

aurcol is a dual-capture high-dynamic-range pixel column for a capsule-endoscope image sensor on SKY130 at
1.8 V. Each 3T pixel is read after a long capture (t_int = 30 ms) and after one 16 times shorter. A saturation
comparator on the column keeps the long sample unless it is saturated (Last Sample Before Saturation), which
adds 20 log10(16) = 24.1 dB of dynamic range and keeps the response linear, so CDS still applies.

Three things differ from a pinned-photodiode design. SKY130 has no pinned photodiode, so the pixel is a 3T
photodiode pixel with a pfet_01v8 hard reset to the supply, and CDS doubles its kT/C noise instead of
cancelling it. The source follower and select are nfet_01v8_lvt, to keep headroom on the column at 1.7 V. The
saturation decision is made on the column. The capsule reads a few frames a second, so the column powers down
between rows and must wake fast.

## Block diagram

```
 row lines sel, rst_b                 shared column lines, one driver per array
        |                                            |
 +------v-------------+  col  +----------------------v--------------------+        +-----+
 | pixel3t (1 + 15    |------>| core: cdsbank L, cdsbank S, satcomp       |--bus-->| ota |--> aout, 2 pF ADC load
 | idle on the line)  |   |   +-------------------------------------------+        +-----+
 +--------------------+   |          | sat
                       colsink       v
                                 pick logic (kit cells) -> out_l, out_s
 colbias (one per array): iref -> buffered vbn vbnc vbp vbpc vcl vth        rtl/rowseq.sv drives every line
```

| Block | File | Function |
|---|---|---|
| pixel3t | cells/pixel3t.spice | kit photodiode with a MIM unit to 16 fF, pfet hard reset, lvt follower and select |
| colsink | cells/colsink.spice | 4 uA cascode sink, drain-side power-down, column parked at vcl |
| cdsbank | cells/cdsbank.spice | clamp CDS bank, C_C of 4 and C_H of 2 cap_mim_m3_1 units, transmission gates |
| satcomp | cells/satcomp.spice | StrongARM comparator with a NAND latch, on the long bank against vth |
| core | cells/core.spice | both banks, the comparator and a matching dummy gate on the short bank |
| ota | cells/ota.spice | folded-cascode unity-gain buffer into the 2 pF ADC sampling load, orst on its input |
| colbias | cells/colbias.spice | bias lines and buffered vcl and vth from a 1 uA reference |
| column | cells/column.spice | the column slice with its pick logic |
| rowseq | rtl/rowseq.sv | row sequencer: frame reset, both sample pairs, decision and output phases |

## Results

<!-- RESULTS BEGIN -->
No sign-off run has been recorded yet.
<!-- RESULTS END -->

## Verification

Each row of the specification has a plain ngspice bench in benches/, run by `signoff` at tt, ss_cold (ss, 1.7 V,
0 C) and ff_hot (ff, 1.9 V, 70 C) with fixed-seed mismatch where the row asks for it. The whole-column bench reads
one frame reset and one row of a dark pixel, one saturating only the long capture and one saturating both, with the
sequencer RTL running in Icarus through d_cosim and every line driven by kit buffers. The other 319 columns hang on
the shared lines as one copy with every device multiplied (scripts/scaled.py, because ngspice drops m on a
subcircuit instance).

| Bench | Rows | What it runs |
|---|---|---|
| column | row_time, row_current, column_typical, column_corners | frame reset and one row, sequencer in the loop |
| noise | read_noise | .noise of the column onto C_C and of the buffer onto the ADC capacitor, CDS-weighted, plus sampled kT/C |
| swing | linear_swing | a photocurrent ramp through the pixel, straight-line fit (aurcol/swing.py) |
| fpn, gain | offset_fpn, bank_gain_mismatch | one read per bank through the ADC switch, 30 mismatch samples a corner |
| wake | wake_up | both wakes of a row with the 319-column copy on the bias lines |
| powerdown | powerdown_current | supply current of one column asleep, from a transient |
| stability, biasstab | ota_phase_margin and project rows | loop gain of the output buffer and of the vcl and vth buffers |
| pixel, comparator | project rows | node capacitance, follower gain, photodiode leakage, comparator decision |
| model | model_agreement | block runs for the model's parameters, then 12 reads of the transfer curve |
| logic, flow | logic and flow rows | the sequencer's testbench in Icarus, and the stock OpenROAD flow at slow and fast corners |

Two bench limits must be kept in mind. The kit photodiode's model stops ngspice at about 0.22 to 0.27 V of
forward bias, so the bench photodiode model tapers its current near -0.18 V and a saturated pixel settles there
rather than near -0.4 V. Read noise is an estimate from .noise, because ngspice has no periodic noise analysis.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice
(with XSPICE and d_cosim), Icarus Verilog, Python 3 with pytest, and the sky130A kit under `PDK_ROOT`. The
last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in signoff/pending, with its reason.

## Commands

```
make column     # whole-column transient at typical, prints the picks
make test       # what CI runs: unit tests, sequencer bench and signoff run
make gmid       # gm/ID tables of the kit's core devices, for sizing (build/gmid)
make logic      # sequencer testbench in Icarus
```

Every build product goes to build/. Benches are plain ngspice decks in benches/, judged by
signoff/aurcol.toml, which includes the specification's rows (signoff/aurcol.limits.toml).
