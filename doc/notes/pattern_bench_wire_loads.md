# Pattern bench left on the old wire-load subcircuits

Failure. In the CI run at commit 3d6016c the drawn column's configuration ended SIGNOFF FAIL: every run of the pattern bench stopped with "Too many parameters for subcircuit type group_wires", so the bench printed no errors figure at any corner.

Cause. Commit 3d6016c gave each word position its own sense and VGND enables and moved SAE and RDEN out of the group and phase wire loads of `cells/wire_loads.sp` (`group_wires` kept WBL and WBLB, `phase_wires` kept PRE_B, and the new `word_phase_wires` took SAEW and VEN). The macro's top and benches were changed with it, but the column's pattern bench, which includes the same wire-load file, still instantiated `group_wires wbl wblb vgnd` and `phase_wires pre_b sae rden`. It runs only in the column's own configuration, which was not run before that CI run.

Fix. Commit 741841a instantiates `group_wires wbl wblb vss`, `phase_wires pre_b vss` and `word_phase_wires sae rden vss`; `signoff sim signoff/column.toml pattern --corner tt` then read 0 errors. A later commit adds the three other columns of the word position on SAE and RDEN (see the note on the column layout). In the CI run at commit 94ee6f7 the column's configuration ended SIGNOFF PASS with 0 errors at all five corners. Of the benches, only the pattern bench includes `cells/wire_loads.sp` itself (`grep -l wire_loads benches/*.sp`); the others take the loads through the macro's netlists, which the generator writes with the subcircuits.
