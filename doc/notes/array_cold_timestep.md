# Whole-array runs stop at the cold corners

The array bench stops with "Timestep too small" at ss_cold (28.4 us into the run) and at sf_cold (27.1 us), both times at node `xdut.xctl.clkb`, the output of the clock's pin inverter. Both corners run the periphery at 0.45 V and 0 C. The whole-array bench at tt and the shorter benches at these corners do not stop there.

A first run of the array bench with `.option interp` stopped the same way at ss_cold at 24.5 us, and a copy of that deck that saved other nodes, without interpolated output, ran through the same instant. In that copy the completion of the read in progress came about 40 ns before the next rising edge, so the completion latch was being set by SAE and DONE while the rising clock was about to clear it. The likely cause is therefore a race in the circuit, not in the simulator: at the cold corners completion ends so close to the next rising edge that set and reset of the completion latch overlap, and the latch can go metastable. The same late completion starves precharge (see the note on reads at ss_cold).

Not fixed yet. The rows of the array bench at ss_cold and sf_cold stay open on the pending list until completion ends well inside the low phase at these corners. Stepping the simulator round the race (for example by a looser tolerance at these corners only) would hide a real hazard, so it was not done.
