* RELEASE BREAKPOINTS
* A source of no effect whose PWL corners put a breakpoint every 0.5 ns from just before a reset release's 1 ns source
* edge to past the row line's own edge, so that every release is taken with the same small steps. Gear integration
* at ngspice's default tolerance took the reset pfet's kick on pd 7.7 mV short at ff_hot without them.
.subckt release_breaks vss t=0
VB b vss PWL(0 0 {t-0.5n} 0 {t} 1m {t+0.5n} 0 {t+1n} 1m {t+1.5n} 0 {t+2n} 1m {t+2.5n} 0 {t+3n} 1m {t+3.5n} 0
+ {t+4n} 1m {t+4.5n} 0)
RB b vss 1meg
.ends release_breaks
