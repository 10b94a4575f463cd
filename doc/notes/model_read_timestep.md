# Model bench's whole-macro read stops at ss_cold

## Failure

The first run of the model bench at ss_cold (`signoff sim signoff/kunzite.toml model --corner ss_cold --out build/model_ss_cold`, working tree at commit 60724c4) stopped in its whole-macro read deck with "Timestep too small" at 2.19 us, at node `xdut.xctl.clkb`. That instant lies in the low phase of the first read, while completion and precharge run. The block decks of the same run had gone through, and the one-column path deck read an access time of 141.6 ns.

## Cause

This is the stop that the note on the cold array runs describes: with the default trtol and a 10 ns maximum step, whether a cold whole-macro run gets through depends on the time-step sequence, and ngspice names the clock pin inverter because it is among the first internal nodes that it checks. It was not traced further here.

## Fix

Both read decks of the model bench (the one-column path and the whole macro) take trtol 20 with the 10 ns maximum step, the settings that the array bench uses and that the note on the cold array runs qualifies against the default settings (no crossing lost, the largest shift 1.39 ns at ss_cold). A copy of the failing deck with `.option trtol=20` ran through in 102 s of analysis and read an access time of 141.70 ns, against 141.6 ns from the path deck. A copy with a 5 ns maximum step and the default trtol was stopped unfinished, since the first fix had already served.

## One-read deck

The whole-macro read of the model bench later became one read from the state an idle cycle leaves (the note on the model at the crossings). With trtol 20 and a 10 ns maximum step it stopped with "Timestep too small" 55 ns after the rising edge at ss, 0.55 V, 0 C, again at `xdut.xctl.clkb`, and so did copies with the rising edge at 300 ns and at 500 ns. Copies with trtol 20 and a 5 ns step (61 s of analysis) and with the default trtol and a 10 ns step (73 s) ran through. The deck takes trtol 20 with the 5 ns step, and ran through at all five corners and their 20 crossings of 0.45 and 0.55 V with 0 and 70 C.
