* PHOTODIODE BENCH MODEL
* Every deck that includes this model must set .option gmin=1e-16 or lower. The gmin that ngspice puts across the
* node replica's junctions is multiplied with the replica's current, so at ngspice's default gmin a dark pixel
* saturates within the long capture.
* Photocurrent and dark current are compressed 1000 times with the capture times, so the collected charge is that of silicon.
* Both currents taper to zero as pd nears -0.18 V, because the kit junction's model stops ngspice ("timestep too small")
* at FC times PB of forward bias (0.27 V at 27 C, 0.22 V at 70 C), where its junction charge changes form. A saturated pixel therefore settles
* near -0.18 V in benches instead of its open-circuit level near -0.4 V.
* The taper's exponent is capped at 10 (0.2 V below the taper). An uncapped one overflowed when the first Newton step of an
* operating point threw pd kilovolts negative, and ngspice then accepted pd at -2 kV.
* Each current has its own source because ngspice pastes a braced sum into a B-source expression without parentheses.

* NODE REPLICA
* The pd node's own current is compressed too. A replica of the node (the pixel's nwell junction and an off reset
* pfet of its drain geometry) is held at a fixed bias, and 999 times its DC current is added to pd, so pd carries
* 1000 times silicon's node current while no junction capacitance is multiplied.
* The replica sits 40 mV below vdd. Silicon's node current follows pd: at ff_hot it is +30 fA at vdd (the junction
* alone) and -43 fA 0.1 V lower, once the reset pfet's drain leakage has formed, so no fixed bias suits every pixel.
* A dark pixel's long capture averages -4 fA and one at the seam -39 fA. At 40 mV (-21 fA) benches collect about
* 8 % of the well too little dark charge in a dark long capture and 8 % too much at the seam, the smallest worst
* case of any bias. At tt and ss_cold the node current is under 1 fA and the error under 0.3 % of the well.
* The forward current that drains the reset kick (pd 20 to 30 mV above vdd) is not compressed either, so benches
* miss most of a dark short capture's charge on silicon (3.4 % of the well at ff_hot).
* At gmin=1e-16 the multiplied gmin current adds about 0.16 fA of silicon outflow, 0.08 % of the well over a long
* capture. Probing it with a junction of almost no area was tried and dropped, because that probe's current jumped
* to 0.2 pA in transients.
.param replica_drop=0.04

* COPIES
* ngspice multiplies the B-sources of a photo instance by its m, and the kit devices too once they carry an m of
* their own (m=1 below), while a kit device with none is multiplied only in decks where some other line gives it
* an m. The replica's current is therefore divided by that of a 1 pA unit resistor multiplied alike, so photo m=319
* carries exactly 319 times one pixel's currents in every deck, apart from gmin, which ngspice puts once across a
* junction whatever its m.
* The replica's current is clamped to 1 pA either way, 30 times its largest (ff_hot). gmin and source stepping
* drive amperes through it, and 999 times that on pd stopped the column's operating point at ss_cold.
* The node current's taper stays at zero below -0.18 V instead of turning over as the others do, because a replica
* current into pd would otherwise push a forward-biased pd further down.

.subckt photo pd vss iph=0 idark={idark}
BPH pd vss I = {iph} * (1 - exp(min(-(v(pd,vss) + 0.18) / 0.02, 10)))
BDARK pd vss I = {idark} * (1 - exp(min(-(v(pd,vss) + 0.18) / 0.02, 10)))
BNODE pd vss I = 999e-12 * min(max(i(VREP) / min(i(VUNIT), -0.5e-12), -1), 1) * (1 - exp(min(-(v(pd,vss) + 0.18) / 0.02, 0)))

* REPLICA
VREPVDD repvdd vss {vdd}
VREP rep vss {vdd-replica_drop}
XREPJ vss rep sky130_fd_pr__model__parasitic__diode_pd2nw area=9 perim=12 m=1
XREPR rep repvdd repvdd repvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* UNIT
VUNIT unit vss 1
RUNIT unit vss 1e12
.ends photo
