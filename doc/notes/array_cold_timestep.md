# Whole-array runs stop at the cold corners

## First landing

The array bench stopped with "Timestep too small" at ss_cold (28.4 us into the run) and at sf_cold (27.1 us), both times at node `xdut.xctl.clkb`, the output of the clock's pin inverter. In a copy of the ss_cold deck the completion of the read in progress came about 40 ns before the next rising edge, so the completion latch was being set by SAE and DONE while the rising clock was about to clear it. Completion now ends SAE three gates after the last DONE and well inside the low phase (see the notes on column select and completion and on the drawn column's phase lines), and the completion latch is cleared by saen after SAE has already been forced low.

## With the drawn column

The array bench then ran through at ss_cold with no wrong bit, no disturbed cell and a stray line peak of 4.05 mV, in 2622 s of analysis (`signoff sim signoff/kunzite.toml array --corner ss_cold`, drawn column). A run at ss_cold with reltol 1e-3 in place of 1e-4, made to qualify a faster option, stopped at 20.4 us at `xdut.xctl.clkb` in the low phase of a read, so the options keep reltol 1e-4.

At sf_cold the bench stopped at 115 ns, still at `xdut.xctl.clkb`, before the first clock edge. The circuit was only settling from the .ic state there: CLK held low, every pin driver at its first level and the cells at their initial contents, with no edge on any input. The same deck stopped at 1.2 us of simulated time ran through that instant, an .ic on clkb or on the pin drivers moved the stop to 261 ns and 434 ns, and 4 fF of extra load on clkb did not remove it, so the stop follows the time-step sequence rather than an event in the circuit. With the access bench's 10 ns maximum step in place of 20 ns, at every corner, the sf_cold run passes that instant. A smaller maximum step can only make the run more accurate, and it costs run time. In the CI run at commit 45994d3 the array bench ran through at all five corners with no wrong bit and no disturbed cell, sf_cold included (3604 s of analysis).
