# Names in control scripts

The first sense-amplifier offset bench kept its bisection bounds in vectors named `low` and `high`. The deck also has a net named `high` (the buffered tie to VDD), and after each transient ngspice read `high` as that node's waveform. The bounds became whole waveforms, so the printed offset was a table and not a number. The bounds are now `lower` and `upper`. Give every vector in a `.control` section a name that no net of the deck uses.

The write-margin bench first took each trip level from `meas ... when`. A cell that never flips makes such a measure fail, and signoff voids a run in which a failed measure is used again. The bench now takes the trip level from vector arithmetic over the ramp (the highest bitline level at which the latch has already flipped), which returns the floor of the ramp, -100 mV, for a cell that never flips.
