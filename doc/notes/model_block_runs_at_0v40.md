# Model block runs at 0.40 V, ss_cold

The model bench fits each read step from three copies of its block at VDD - 50 mV, VDD and VDD + 50 mV. At ss_cold the lowest copy runs at 0.40 V, below the macro's range, and two faults of the first bench decks showed up there.

## Column phase lines driven by sg13g2 buffers

The first column deck drove PRE_B, RWL, the VGND enable and SAEW through sg13g2 buffers, as the column bench does. At 0.40 V the buf_4 on PRE_B took about 300 ns to lift the three precharge gates, so precharge was still on when the word line rose. Both bitlines then sagged together and the sense amplifier was enabled with no swing to complete.

Fix: the column deck drives every phase line through the project's own word-line driver with its enable at VDD, and PRE_B rises 300 ns before the word line. The column bench itself runs at the corner supply and was not changed.

## Completion on a mux output that has not recovered

The first output deck ran its reads 1.5 us apart. At 0.40 V a read of 0 that followed a read of 1 raised DONE 413 ns before the latch output fell. The mux output of the true rail's complement (MXB) was still low from the read of 1, since the nor4 pulls up through four series PMOS, so the completion pull-down saw a latch that agreed with a stale rail as soon as SAE rose.

Fix: the output deck ran its reads 2 us apart, which left 650 ns for the mux outputs to recover before the next SAE. At 0.45 V the mux output recovers in about 110 ns, well inside the low phase at 1 MHz. Completion depends on the mux outputs having recovered before the next SAE. This matters wherever the phases shrink, for example at 2 MHz (the architecture's section Read at 2 MHz).

## Since the fit spans the range

The block runs now sit at 0.45 and 0.55 V and at 0 and 70 C (the note on the model at the crossings), so no copy runs below 0.45 V. The output deck runs its reads 1 us apart, which leaves 350 ns for the mux outputs to recover before the next SAE, and the control deck ends 1 us after the falling edge in place of 4 us.
