# Subcircuit parameter names

A parameter named `ln` on a subcircuit of the control block made ngspice stop with "Undefined parameter [l]" on every device that used it, because `ln` is the name of the natural logarithm in ngspice expressions. The gate subcircuits of the control block now take `nwidth`, `nlength`, `pwidth` and `plength`. Avoid the names of ngspice functions (`ln`, `log`, `exp`, `min`, `max`, `abs`) for parameters.
