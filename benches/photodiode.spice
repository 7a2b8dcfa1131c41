* PHOTODIODE BENCH MODEL
* Photocurrent and dark current are compressed 1000 times with the capture times, so the collected charge is that of silicon.
* Both currents taper to zero as pd nears -0.18 V, because the kit photodiode's model stops ngspice ("timestep too small")
* at FC times PB of forward bias (0.27 V at 27 C, 0.22 V at 70 C), where its junction charge changes form. A saturated pixel therefore settles
* near -0.18 V in benches instead of its open-circuit level near -0.4 V.
* Each current has its own source because ngspice pastes a braced sum into a B-source expression without parentheses.
.subckt photo pd vss iph=0 idark={idark}
BPH pd vss I = {iph} * (1 - exp(-(v(pd,vss) + 0.18) / 0.02))
BDARK pd vss I = {idark} * (1 - exp(-(v(pd,vss) + 0.18) / 0.02))
.ends photo
