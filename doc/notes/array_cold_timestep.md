# Whole-array runs stop at the cold corners

## First landing

The array bench stopped with "Timestep too small" at ss_cold (28.4 us into the run) and at sf_cold (27.1 us), both times at node `xdut.xctl.clkb`, the output of the clock's pin inverter. In a copy of the ss_cold deck the completion of the read in progress came about 40 ns before the next rising edge, so the completion latch was being set by SAE and DONE while the rising clock was about to clear it. Completion now ends SAE three gates after the last DONE and well inside the low phase (see the notes on column select and completion and on the drawn column's phase lines), and the completion latch is cleared by saen after SAE has already been forced low.

## With the drawn column

The array bench then ran through at ss_cold with no wrong bit, no disturbed cell and a stray line peak of 4.05 mV, in 2622 s of analysis (`signoff sim signoff/kunzite.toml array --corner ss_cold`, drawn column). A run at ss_cold with reltol 1e-3 in place of 1e-4, made to qualify a faster option, stopped at 20.4 us at `xdut.xctl.clkb` in the low phase of a read, so the options keep reltol 1e-4.

At sf_cold the bench stopped at 115 ns, still at `xdut.xctl.clkb`, before the first clock edge. The circuit was only settling from the .ic state there: CLK held low, every pin driver at its first level and the cells at their initial contents, with no edge on any input. The same deck stopped at 1.2 us of simulated time ran through that instant, an .ic on clkb or on the pin drivers moved the stop to 261 ns and 434 ns, and 4 fF of extra load on clkb did not remove it, so the stop follows the time-step sequence rather than an event in the circuit. With the access bench's 10 ns maximum step in place of 20 ns, at every corner, the sf_cold run passes that instant. A smaller maximum step can only make the run more accurate, and it costs run time. In the CI run at commit 45994d3 the array bench ran through at all five corners with no wrong bit and no disturbed cell, sf_cold included (3604 s of analysis).

## Faster step settings tried for the run time

Whole array runs at sf_cold outside CI, on the circuit of commit 45994d3 (`signoff sim signoff/kunzite.toml array --corner sf_cold` in copies of the project), against the CI run at that commit (3604 s of analysis, stray peak 10.49 mV):

| setting | analysis | result | largest shift of a line or Q crossing after the first microsecond |
|---|---|---|---|
| 20 ns maximum step (`.tran 10n ... 0 20n`) | 2846 s | 0 errors, 0 disturbed, stray 10.44 mV | 0.22 ns (283 crossings, none lost) |
| trtol 20 in the options | 2431 s | 0 errors, 0 disturbed, stray 9.99 mV | 0.83 ns (283 crossings, none lost) |
| both | stopped at 418 ns (sf_cold) and at 18.1 us (ss_cold), at xctl.clkb | | |

With trtol 20 and the 20 ns step the access bench also stopped at ss_cold (at 7.2 us, and at 2.6 us in mismatch sample 2). On the circuit with the word-position enables (see the note on read energy), the 20 ns step ran through a whole array run at ss_cold (0 errors, 0 disturbed, stray 5.43 mV), but the sf_cold run stopped at 437 ns at xctl.clki, again while settling from the .ic state before the first edge. Starting from a DC operating point instead of the .ic state passed that instant with the 20 ns step, but the operating point alone took several minutes of dynamic gmin stepping (575 s for the first 2.2 us in all). No faster setting is therefore adopted: the array bench keeps its 10 ns step, and trtol stays at its default.
