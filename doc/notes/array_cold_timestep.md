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

## The hold latch's start state, and trtol 20

Cause of the stops before the first edge. A copy of the access deck at tt with a 20 ns maximum step stopped at 112 ns, again at `xctl.clkb`, with no edge on any pin. Every node written out from a run to that instant showed the read-flag hold latch (`xctl.rdh`, `xctl.rdhb`) still resolving: under `uic` both its sides start at 0 V, the latch holds through the low phase in which every run starts, and it only came down to its idle state (RDH low, RDHB at VDD) between 100 and 470 ns. The clock pin's inverter is the first device of the control, which is the top's first instance, so clkb is among the first internal nodes that ngspice tests for convergence; it is probably named because it is the first to fail, not because it causes the stop. This was not traced further.

Fix. The stimulus generator now starts that latch in its idle state with an .ic on both sides, in the array, access and energy benches (the leakage bench keeps its random latch states). With it, 4.5 us of the access deck at tt ran through with a maximum step of 20, 50 and 100 ns.

Longer steps still stop the cold runs. On whole array runs in copies of the project (`signoff sim signoff/kunzite.toml array --corner C` with the bench's options edited), with the hold latch started idle:

| setting | ss_cold | sf_cold |
|---|---|---|
| trtol 20, 50 ns maximum step | stopped at 5.68 us, during the write of row 6 | stopped at 17.10 us |
| trtol 12, 50 ns maximum step | stopped at 21.19 us | stopped at 19.63 us |
| trtol 20, 10 ns maximum step | ran through: 0 errors, 0 disturbed, 1953 s of analysis | ran through: 0 errors, 0 disturbed, 2093 s |
| default trtol, 10 ns maximum step, no .ic on the hold latch (the settings of commit 741841a) | 0 errors, 0 disturbed, 2441 s | 0 errors, 0 disturbed, 2579 s |

These runs shared the eight cores with up to seven others. In the ss_cold run with trtol 20 and the 50 ns step, KLU reported a singular matrix (numerical rank 357 of 15,454 equations) just before the stop; a copy of that deck without KLU stopped at the same instant, so the stop does not come from KLU. The other stopped runs reported no singular matrix. With the 10 ns step and trtol 20, a copy of the failing ss_cold deck ran past 5.68 us.

Accuracy of trtol 20 with the 10 ns step, against the runs with the default settings: 283 line and Q crossings after the first microsecond at each cold corner, none lost, the largest shift 1.39 ns (ss_cold) and 0.83 ns (sf_cold). The stray-line peak read 2.07 mV at ss_cold and 4.14 mV at sf_cold, against 5.43 mV and 9.79 mV with the default settings; those two higher figures were both on RWL0 in the first cycle, while the hold latch was still resolving from 0 V, and after that cycle the default runs' highest peaks were 2.07 mV and 4.20 mV. The access bench at ss_cold with trtol 20 and the hold latch started idle took 10,830 iterations against 13,879 with the settings of commit 741841a, and read an access time of 141.08 ns against 141.09 ns, with no wrong bit; its stretch point at 500 ns clock read 12 wrong bits, as it did before. In mismatch sample 1 at ss_cold the access time read 258.39 ns with trtol 20 and 256.69 ns with the default trtol (the same deck otherwise), recovery 42.7 ns against 46.0 ns, no wrong bit in either, with 12,685 iterations against 16,402.

The array bench therefore takes trtol 20 with the 10 ns maximum step. The access bench took it too in the CI run at commit c53a51a, where its run at tt and 0.40 V (the stretch row low_supply) stopped with 'Timestep too small' at 3.06 us, again naming `xctl.clkb`, while its ten other runs went through. It had run through with the default trtol in the CI run at commit 3d6016c, so the access bench went back to the default trtol. The energy, leakage and other benches keep the default too. In the CI run at commit 94ee6f7 the array bench with trtol 20 ran through at all five corners with no wrong bit and no disturbed cell, a stray line peak of at most 5.06 mV (ff_hot) and 1957 to 2172 s of analysis a run, and all eleven access runs, the one at 0.40 V included, went through with the default trtol.

## The stops are NaN iterates, and faster settings for the run time (netlists of commit f17df41)

The CI run at commit f17df41 took 318 CPU-minutes, against the 300 allowed, with the array bench at the default trtol and a 10 ns step (1466 to 1568 s of analysis a run) and the access bench at a 5 ns step (366 to 586 s a run). To find faster settings, the decks of that CI run (run.sp and cells.spice from its run folders) were copied, their options edited and run with ngspice outside signoff, on 2026-12-23, several at once on eight cores.

What a stop is. Every stop names `xdut.xctl.clkb`, and in a copy of the failing access deck with the four pin capacitors placed before the macro the same stop, at the same instant, named `q0` instead: ngspice names the first node of the netlist. With `set ngdebug` that run printed "non-convergence, node q0 is nan": the solution of a Newton iterate is NaN at every node. ngspice's OSDI load routine (read in ngspice's source) hands the models the previous iterate, which would explain why every retry at a smaller step then fails too, down to a step of 1e-20 s; this was not traced in the runs. What makes the first NaN was not found:
- The 4454 MOS devices of the macro, each on its own sources at the biases of the last accepted point before a stop (an operating point and a short transient), gave no NaN, nor did one NMOS and one PMOS at any bias in a grid up to ±20 V.
- Most stops came 20 to 60 ns after a rising edge, under a step of several nanoseconds, as the input latches close (lg falling) and WREN or RDEN rises; the one at 3.18 us in the access bench came as the output latches completed a read.
- No option removed them. KLU off moved the fs_hot stop (reltol 1e-3) from 2.53 us to 3.53 us and left the sf_cold one at 5.56 us; pivrel 0.1 with KLU, KLU off, and gmin 1e-11 or 1e-10 left the access sample at sf_cold stopping at 1.52 us; trapezoidal integration stopped the four decks tried at 2.04 to 5.52 us; vntol 1e-4 stopped at 2.54 us and 5.56 us; rshunt 1e12 moved the stops (table below); copies of the kit's model cards with gate current or GIDL switched off stopped at the same instants, 2.53 us and 5.56 us. An ideal resistor in place of the shifters' rsil left the sf_cold stop at 5.56 us.
- The control netlist of commit c9a88c1, before the closing devices of the input latches took L = 0.25 um, ran through both of those instants with reltol 1e-3, and the write driver of that commit moved the sf_cold stop to 2.04 us. This shows only that the stops follow the time-step sequence; those runs did not go on to the end.

Whole array runs (29 cycles), analysis time or the instant of the stop:

| setting | tt | ss_cold | sf_cold | fs_hot | ff_hot |
|---|---|---|---|---|---|
| reltol 1e-4, default trtol, 10 ns step (the CI run) | 1494 s | 1466 s | 1568 s | 1499 s | 1480 s |
| reltol 1e-3, 10 ns | 768 s | stopped at 25.12 us | stopped at 5.56 us | stopped at 2.53 us | 810 s |
| reltol 1e-3, trtol 20, 10 ns | stopped at 9.54 us | 657 s | stopped at 1.52 us | not run | not run |
| reltol 1e-3, rshunt 1e12, 10 ns | stopped at 12.02 us | 738 s | stopped at 5.56 us | stopped at 8.53 us | 747 s |
| reltol 1e-4, trtol 20, rshunt 1e12, 10 ns | stopped at 6.53 us | 937 s | 1016 s | 925 s | 940 s |
| reltol 1e-3, 5 ns | stopped at 11.54 us | not finished | stopped at 13.05 us | not finished | not finished |

The access bench with reltol 1e-3 and its 5 ns step ran through at ss_cold in 279 s (access time 143.02 ns against 141.65 ns in CI), at ff_hot with 200 ns of hold, at tt and 0.40 V and at ss_cold with the 500 ns clock, but its two mismatch samples at sf_cold stopped at 1.52 us and 2.32 us. With reltol 1e-4, rshunt 1e12 and a 10 ns step it stopped at ss_cold at 3.18 us, as before. Where they ran through, the faster settings moved the rows' figures little: at tt reltol 1e-3 read an SAE margin of 11.47 ns against 11.92 ns and a recovery of 453.9 ns against 456.2 ns, and at ff_hot an SAE margin of 4.22 ns against 4.27 ns, with no wrong bit and no disturbed cell.

No faster setting runs through every whole-macro run of the rows, so the options stay as they were. The array bench was shortened instead: row 6 now takes the one-hot words 0001, 0010, 0100 and 1000 and row 9 their inverse, each written over its complement, in place of the checkerboard on those rows and the one-hot words on row 3, so that every cell of both rows still flips and crossed data bits or a stuck mux select still show, in 21 cycles in place of 29. With the 10 ns step this sequence ran through at tt, sf_cold, fs_hot and ff_hot (989 to 1053 s of analysis, `signoff sim signoff/kunzite.toml array --corner C --samples 0` in the working tree) but stopped at ss_cold at 14.18 us, as a read completed, under the settings that CI had used for the 29 cycles. Those settings are therefore no guard against these stops either, and any change of netlist or sequence can meet one. With a 5 ns maximum step, which the access bench already takes for the same kind of stop, the 21 cycles ran through at all five corners in 966 to 1041 s of analysis, with no wrong bit and no disturbed cell, and the timing figures of the 29-cycle CI run within 2 ns (select margin 460.23 ns at ss_cold, SAE margin 4.271 ns at ff_hot) except the SAE margin at sf_cold, 31.8 ns against 25.5 ns, and at ss_cold, 98.2 ns against 69.9 ns; which reads of the 29 cycles gave the lower figures was not traced. The array bench takes the 21 cycles and the 5 ns step. A later try at faster options would have to find the device or node behind the first NaN iterate, for example by stepping a failing deck one iterate at a time through ngspice's shared library.

## The 10 ns step on the shorter sequences

Once the array bench was cut to 14 cycles and the access sequence to 7, both were run again with the 10 ns step, outside CI (`signoff sim signoff/kunzite.toml array --corner tt,ss_cold,ff_hot,sf_cold,fs_hot`, and the access bench at the five corners with its pin-hold, mismatch and stretch points, on the files of commit 11c90aa with the step changed). The array ran through at tt, ff_hot, sf_cold and fs_hot and stopped at ss_cold at 10.18 us. The access sequence ran through at all five corners and with 200 ns of hold, but its first mismatch sample at ss_cold stopped at 5.18 us and its second at sf_cold at 56 ns, in the idle cycle after the start. Every stop named `xdut.xctl.clkb` again. Both benches keep the 5 ns step.
