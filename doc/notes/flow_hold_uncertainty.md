# Hold repair of the self-test controller

The first flow run of the controller gave the clock 0.5 ns of uncertainty on setup and hold alike. At clock tree synthesis the hold repair found 51 endpoints short by up to 0.433 ns at the fast corner, inserted 101 buffers and stopped with `RSZ-0060` (maximum buffer count reached), so the flow failed. The shortest register-to-register paths of the controller are a flip-flop and one gate, about 0.15 ns at the fast corner, and cannot cover 0.5 ns without a chain of delay buffers on each.

The clock tree is propagated from this step on, so its skew is already in the timing and the uncertainty only needs to cover jitter. The constraints now give 1.0 ns for setup and 0.05 ns for hold. The flow bench then routed the controller with no violation in `signoff sim signoff/kunzite.toml flow`, with a worst hold slack of 0.131 ns at the fast corner and a worst setup slack of 8.165 ns at the slow corner.
