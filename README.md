# emevga

emevga is a hard macro for the baseband of a zero-IF Bluetooth receiver on SKY130: a fully differential
variable-gain amplifier whose gain is linear in dB, -5 to +35 dB for a control voltage of 0.3 to 1.1 V (50 dB/V).
It takes a differential input at 0.9 V common mode, drives 0.5 pF a side at 0.9 V, and runs from 1.7 to 1.9 V over
-20 to 85 C. A 5-bit intercept trim and a 4-bit slope trim are set once per die by the production trim procedure in
`python/emevga/trim.py`. Every block is a transistor circuit of the sky130A kit.

## Block diagram

```
 inp/inn ---> core: lvt input pair, res_high_po degeneration; steering quads -----> outstage: degenerated ---> outp/outn
 (0.9 V CM)   split its current between the loads (vc) and across (vr)     |      NMOS pair, +15 dB    0.5 pF a side
                                  ^ vcmfb                                   |
                                  +------ cmfb: sense pairs against vcmref, current compare, Miller-compensated stage
 vctrl, vref ---> expgen: control current into a held pivot, translinear gain cell on a UT/R tail, exponential
                  pair against a quad-finger replica; Vc - Vr = I_e R, midpoint held by a buffer ---> vc, vr
 d_int[4:0], d_slp[3:0] ---> trimdac: binary current DAC on the UT/R line into expgen
 iptat (10 uA PTAT) ---> bias: a mirror line a block; a UT/R line from two Widlar stages; vcmref
```

The gain is the input pair's degenerated transconductance, times the share x of its signal current that the quads
send to the loads, times the output stage's +15 dB; expgen makes x grow exponentially with Vctrl. The datasheet
(doc/datasheet.md) gives the pins, the operating conditions, the trim procedure, the plots and the Verilog-A model.

## Results

From `signoff run signoff/emevga.toml` of this revision, the run that CI makes: the core and its CMFB are drawn
(`layout/core.py`, with dummy fingers at the ends of every matched row) and simulated from their extraction
(capacitance only); bias, expgen, trimdac and outstage from their schematics; model rows compare the Verilog-A model
with those transistors. Rows marked stretch gate nothing; held_codes_range and held_codes_law (twenty mismatch dies
trimmed at 27 C and 1.8 V, read with their codes held at -20 C and 1.7 V), startup_gain, trim_reach_slope and
trim_reach_intercept are the project's own rows. Only SIGNOFF PASS, the run's last line, is signed off; what is not
met stands in `signoff/pending`, each row with its best figure and its recorded attempts. The table is written by
`make datasheet` from the run's table, as the datasheet's is.

<!-- results: begin -->
<!-- results: end -->

`signoff run signoff/core.toml` checks the drawn core and cmfb on their own: DRC in Magic and KLayout, LVS,
extraction, the CMFB's phase margin on the extracted core and CMFB alone, and the planted layout fault. How each
block got its sizes, what failed on the way and each block's headroom at the extreme corners and the crossings are
in the design notes; the design review's findings and the runs that cover them are in the review table. Records too
long for the sign-off (the law in 10 mV steps, the gain step) run on the model with `make records`.

## Using the repository

Two commands do everything on a machine of this project's kind (the sky130A kit under `$PDK_ROOT`, ngspice with its
shared library, OpenVAF, Magic, netgen and KLayout, and `signoff` on the PATH):

    make            # installs the Python packages, builds the gm/ID tables, the layout and the model, and runs the sign-off
    make test       # the tests: pytest, then the sign-off of each configuration, then the open items

`.ci/run` is what CI runs: it checks the tools, installs the packages and calls `make test`, and fails on
SIGNOFF FAIL or SIGNOFF ERROR.

`signoff` is the project's sign-off tool and is needed to run the benches (`signoff help` explains it). Its last line
is the verdict: only SIGNOFF PASS is signed off; SIGNOFF OPEN means every check that failed stands in
`signoff/pending` with its reason. While designing, one bench at one corner runs with
`signoff sim signoff/emevga.toml BENCH --corner tt`; the blocks' own benches run with
`signoff sim bench/blocks/blocks.toml BENCH --corner tt` (`make blocks` runs them all at the five corners; the
headroom benches need `--schematic`).

| path | contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block, and emevga.spice, which wires them |
| layout/ | the gdstk script that draws core and cmfb (`make layout`), and the script that renders doc/layout.png |
| bench/ | the macro's benches (plain ngspice decks, and the trim command); bench/blocks/ holds each block's own benches |
| model/ | the Verilog-A model (`make model` compiles it with OpenVAF) |
| python/emevga/ | gm/ID sweeps, the trim procedure, the benches' measurements, the model's fit and bench, the records and the datasheet's plots |
| signoff/ | the sign-off configurations (emevga.toml for the macro, core.toml for the drawn core and cmfb), the locked limits, and the open items |
| tests/ | pytest of the trim procedure, the measurements, the model's fit and the records; tests/cases/ holds inputs written here; tests/faults/ the planted faults |
| doc/ | the datasheet and its plots, the records on the model, design notes, the design review table, the gm/ID curves and the layout picture |

The gm/ID tables (build/gmid/) are generated by `make gmid`; doc/gmid.png is made by `make plots` from the same
script and is committed as a generated file. pygmid was not used: the look-up over our own sweeps is a few lines of
NumPy in `python/emevga/gmid.py`.
