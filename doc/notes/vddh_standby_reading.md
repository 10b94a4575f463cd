# VDDH standby current included the bench's pin drivers

The first leakage run at ff_hot printed 53 nA of VDDH standby current with every shifter disabled. The sg13g2 buffers that drive the pins in the whole-macro benches sat on the same VDDH source as the macro, so their own leakage was counted as the macro's.

The stimulus generator now puts the pin buffers on a source of their own (`vdrive`, at the VDDH level), so the VDDH source feeds only the macro. The next leakage run at ff_hot printed 2.96 nA of VDDH standby current. The VDD standby figure, which the specification limits, was not affected, since the buffers never drew from VDD.
