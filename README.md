# Kunzite-SRAM

Kunzite-SRAM is a 256-bit near-threshold SRAM hard macro for always-on sensor and imaging chips on IHP SG13G2. It stores 64 words of 4 bits, runs at 1 MHz from a 0.45 to 0.55 V supply over 0 to 70 C, and returns read data on the chip's 1.2 V always-on domain. The array is 16 by 16 differential 12T cells, bit-interleaved 4:1, read by a dynamic DCVSL differential scheme: cross-coupled PMOS keepers cancel the leakage of unselected cells, and a footer-enabled cross-coupled sense amplifier fired by the falling clock edge completes the swing without a strobe delay line.

Every block is a hand-written SPICE subcircuit on the kit's sg13_lv MOS, rsil and cap_cmim, sized from gm/ID tables swept in ngspice. Nothing is drawn yet, so every figure below comes from the schematic with estimated wire loads.

## Block diagram

```
 CLK EN WE A[5:0] D[3:0] (1.2 V)
        |
     control: input latches (open while CLK low) -> AL[5:0], DL[3:0]
        |     hold latches (open while CLK high) -> SEL[1:0], read flag
        |     phases RDEN, WREN, SAE, PRE_B and completion
        v
     decoder -> 16 x RWL/WWL word-line drivers, 4 x WCS drivers, 4 write drivers (WBL, WBLB)
        |
     16 x 16 array of 12T cells, 4 groups of 4 columns
     per column: precharge, keeper, sense amplifier, VGND leg
        |
     16 resolved bitline pairs -> 4 column muxes (both rails) -> 4 output latches (DONE)
        |
     4 level shifters on VDDH (OE) -> Q[3:0] (1.2 V)
```

## Results

RESULTS_TABLE

Figures come from `signoff run signoff/kunzite.toml` as CI runs it, on the schematic with estimated wire loads. A row marked pending stands in `signoff/pending` with its reason.

## Ports

| port | direction | domain | function |
|---|---|---|---|
| CLK | in | 1.2 V | Rising edge starts an access, falling edge senses. |
| EN | in | 1.2 V | Access enable. Low keeps the macro idle. |
| WE | in | 1.2 V | High writes, low reads. |
| A0 to A5 | in | 1.2 V | Word address. A5 to A2 select the row, A1 and A0 the word in the row. |
| D0 to D3 | in | 1.2 V | Write data. |
| OE | in | 1.2 V | Output enable. Low holds Q low and stops all shifter current. |
| Q0 to Q3 | out | 1.2 V | Read data, up to 10 fF. Valid from the access time after the falling edge of the read cycle until the next read's access time. |
| VDD | supply | | 0.45 to 0.55 V |
| VDDH | supply | | 1.08 to 1.32 V |
| VSS | ground | | |

The 1.2 V domain launches EN, WE, A and D on the falling edge of CLK, with at least 200 ns of setup and hold about the rising edge. Sample Q at the next falling edge after a read. After both supplies are up, give one clock cycle with EN low, which sets every control latch.

## Using the repository

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Python 3 and `signoff`, the sign-off command installed on the design machines. The project writes no checks of its own for what `signoff` judges. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

| command | what it does |
|---|---|
| `make` | installs the Python packages, regenerates the netlists and runs the whole macro at typical on the short access bench, printing its figures (a few minutes) |
| `make test` | what CI runs: checks that the generated files are current, runs the Python tests, prints the pending list and runs `signoff run signoff/kunzite.toml` whole |
| `make bench BENCH=column CORNER=ss_cold` | one bench at one corner |
| `make gmid` | sweeps the gm/ID tables again into `doc/gmid/` and `doc/gmid_idw.png` |

CI (`.ci/run`) installs its system and Python packages and calls `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one block a file, the column, the array and the macro top, and the estimated wire loads |
| `benches/` | ngspice decks, the stimulus generator and the readout of the whole-macro benches |
| `scripts/` | the gm/ID sweep and the generator of the array and top netlists |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | Python tests, and in `tests/cases/` the generated stimulus and expected data |
| `doc/` | gm/ID tables, block ports, the design review and the notes on design failures |
