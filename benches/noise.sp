aurcol read noise at the column line, estimated from .noise and sampling kT/C

.include "benches/wire.spice"

* The default gmin of 1e-12 S across the kit photodiode draws pA, as much as a dark current.
.option gmin=1e-16

.param vidle=1.2

.include "cells/core.spice"
.include "cells/column.spice"
.include "build/copy15_pixel3t.spice"
.include "build/copy319_column.spice"
.include "build/copy319_pixel3t.spice"

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF vdd iref 1u
RREF vdd iref 10meg
CREF iref 0 1p
XBIAS vdd 0 iref vbn vbnc vbp vbpc vcl vth 0 colbias

* PIXEL AT ITS RESET LEVEL
* The photodiode node is held by the noise input source, so photodiode reset noise is left out as the row asks.
VPD pd 0 dc {vdd} ac 1
XPIX vdd 0 pd vdd vdd col pixel3t
VIDLE pdi 0 {vidle}
XIDLE vdd 0 pdi 0 vdd col copy15_pixel3t

* SINK AND BOTH BANKS, BANK L SAMPLING
XSINK vdd 0 col vbn vbnc vdd 0 vcl colsink
XWIRE col 0 colwire
XCORE vdd 0 col x_l x_s bus vcl vth vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 vdd 0 0 sat core

* OUTPUT BUFFER WITH A QUIET BUS
* The bus is held by the noise input source at the clamp level, so the buffer's own noise is read alone. The vcl
* line's noise reaches the samples through the banks and is counted in the column term.
VBUS busn 0 dc 0.8 ac 1
XOTA vdd 0 busn aoutn aoutn vbp vbpc vbn vbnc vdd 0 0 vdd vcl ota
XADCN aoutn vdd adcn 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XADCP aoutn 0 adcn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCADC adcn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* OTHER 319 COLUMNS AT S0
* vcl's noise is read with the array as it stands at S0: every clamp and park switch open, the buffers' inputs on vcl.
XCOLM vdd 0 colm busm aoutm x_lm x_sm satm vbn vbnc vbp vbpc vcl vth vdd 0 0
+ 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 0 0 copy319_column
CWIREM colm 0 {319*240f}
XPIXM vdd 0 pdi vdd vdd colm copy319_pixel3t

* NODE CAPACITANCE OF A BANK, HOLD CLOSED AND OPEN
* Read at 1 kHz, because at ss_cold the hold switch near mid-rail is slow enough to hide C_C at 1 MHz.
VCOLK colk 0 {vdd/2}
VXON xon 0 dc 0.8 ac 1
XBON vdd 0 colk xon bon vcl 0 vdd vdd 0 0 vdd cdsbank
VXOFF xoff 0 dc 0.8 ac 1
XBOFF vdd 0 colk xoff boff vcl 0 vdd 0 vdd 0 vdd cdsbank

* BUS CAPACITANCE, OTA FOLLOWING
VBB busc 0 dc 0.8 ac 1
XCOREB vdd 0 colk xlb xsb busc vcl vth 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 0 satb core
XOTAB vdd 0 busc aoutb aoutb vbp vbpc vbn vbnc vdd 0 0 vdd vcl ota

.control
set num_threads=1
option sparse
op
ac lin 1 1k 1k
let c_x_on = abs(imag(i(vxon))) / (2 * pi * 1e3)
let c_x_off = abs(imag(i(vxoff))) / (2 * pi * 1e3)
let c_bus = abs(imag(i(vbb))) / (2 * pi * 1e3)
echo "c_x_on_f = $&c_x_on"
echo "c_x_off_f = $&c_x_off"
echo "c_bus_f = $&c_bus"
* COLUMN SPECTRUM AND ITS PATH ONTO C_C
* The column is filtered by the hold switch onto C_C. The switches' own noise is left out here, because their kT/C
* is counted at each release.
ac dec 20 1 1e10
let path = mag(v(xcore.xl.side) - v(x_l)) / mag(v(col))
wrdata transfer_col.txt path
noise v(col) vpd dec 20 1 1e10
setplot previous
wrdata noise_col.txt onoise_spectrum
noise v(adcn) vbus dec 20 1 1e10
setplot previous
wrdata noise_ota.txt onoise_spectrum
noise v(vcl) vpd dec 20 1 1e10
setplot previous
wrdata noise_vcl.txt onoise_spectrum
.endc
.end
