# Density rules on the self-test controller

The kit's minimal KLayout deck, as the stock flow's `make drc` runs it, reported 15 errors on the first routed controller. Every one was a global density or fill rule (AFil.g, AFil.g2, GFil.g, M1.j to M5.j, M1Fil.h to M5Fil.h, TM1.c and TM2.c), which measures the whole 131.6 um square as if it were a die. A second run with the flow's metal fill (`USE_FILL = 1`) still left 13 of them, because the fill covers only the metals and does not reach the required density on such a small area.

Density and fill are judged on the whole chip after its own fill, so `flow/run.py` runs the kit's maximal deck with `densityRules=false`, which is the deck's own switch for these rules. The controller's GDS had no error under that deck. Note that the density rules are therefore not checked on the controller, and the chip's fill must cover them.
