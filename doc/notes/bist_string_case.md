# String case in the self-test bench

The first fault bench chose its fault with a `case` statement on a `string` variable inside an automatic task. Icarus Verilog 13.0 compiled it without a warning, but vvp printed `VVP ERROR: %cmp/u operand width mismatch` at every rising edge and went on, and the clean model came out as FAIL. The bench now converts the `+kind=` plusarg to an enumerated type once, with an if-else chain of string comparisons, and the task switches on the enumeration. An unknown kind stops the run with `$fatal`.

`benches/bist.py` treats any `VVP ERROR` or `FATAL` line and any non-zero exit of vvp as a failed run, so a run like the first one can no longer pass as a result.
