# emevga

emevga is a hard macro for the baseband of a zero-IF Bluetooth receiver on SKY130: a fully differential
variable-gain amplifier whose gain is linear in dB, -5 to +35 dB for a control voltage of 0.3 to 1.1 V (50 dB/V).
It takes a differential input at 0.9 V common mode, drives 0.5 pF a side at 0.9 V, and runs from 1.7 to 1.9 V over
-20 to 85 C. A 5-bit intercept trim and a 4-bit slope trim are set once per die by the production trim procedure in
`python/emevga/trim.py`. Every block is a transistor circuit of the sky130A kit.

## Block diagram

```
 inp/inn ---> core: lvt input pair, res_high_po source degeneration -----> outstage: degenerated ---> outp/outn
 (0.9 V CM)   drain current split by saturated steering quads,      |    NMOS pair, loads to      0.5 pF a side
              cascode (vc) and cross (vr); res_high_po loads and     |    vref, +15 dB
              PMOS sources (vcmfb)                                   |
                                  ^ vcmfb                            |
                                  +------ cmfb: sense pairs against vcmref, current compare,
                                          CS stage, MIM Miller compensation
 vctrl, vref ---> expgen: control resistor into a held pivot (7/9 vref), translinear gain cell on a UT/R tail,
                  exponential pair against a scale current from a quad-finger replica; the exponential
                  current I_e through one resistor between vc and vr, its midpoint held by a buffer ---> vc, vr
 d_int[4:0], d_slp[3:0] ---> trimdac: binary current DAC on the UT/R line into expgen
 iptat (10 uA PTAT) ---> bias: one mirror line a block; a UT/R line from two Widlar stages for expgen and trimdac;
                         vcmref = vref + 2/9 (vdd - vref)
```

| pin | direction | meaning |
|---|---|---|
| inp, inn | in | differential input, 0.9 V common mode |
| outp, outn | out | differential output, 0.9 V common mode, 0.5 pF a side |
| vctrl | in | gain control, 0.3 to 1.1 V |
| iptat | in | bias current, 10 uA at 27 C, proportional to absolute temperature |
| vref | in | 0.9 V reference; sources or sinks at most 10 uA |
| d_int4..d_int0 | in | intercept trim code, 0.5 dB a code, mid-scale 16 |
| d_slp3..d_slp0 | in | slope trim code, 2 % of slope a code about 0.7 V, mid-scale 8 |
| vdd, vss | supply | 1.7 to 1.9 V |

## Results

From `signoff run signoff/emevga.toml` of this revision, worst over the locked corners (tt; ss and ff at
1.7 / 1.9 V, -20 and 85 C, resistor and capacitor corners) and the points each row names. The core and its CMFB are
drawn (`layout/core.py`) and simulated from their extraction (capacitance only); bias, expgen, trimdac and outstage
are simulated from their schematics. The run ends SIGNOFF OPEN: the model row and what follows it stand in
`signoff/pending` with the other open items.

| row | limit | figure | where | source | status |
|---|---|---|---|---|---|
| gain range, trimmed codes held | >= 40 dB | 40.36 dB | ss_cold | extracted core and cmfb | met |
| law error after trim, 27 C, 1.8 V | <= 1 dB | 0.54 dB | ss_cold (0.40 tt, 0.54 ff_cold) | extracted core and cmfb | met |
| law error after trim, 10 mismatch samples | <= 1 dB | 0.71 dB | tt, sample 7 | extracted core and cmfb | met |
| law error, codes held over supply and temperature | <= 2.5 dB | 1.33 dB | ss_cold process, 85 C, 1.7 V | extracted core and cmfb | met |
| -3 dB bandwidth at +35 dB into 0.5 pF | >= 1 MHz | 3.86 MHz | ff_hot | extracted core and cmfb | met |
| output 1 dB compression at maximum gain | >= 400 mVpp | 1194 mVpp | ff_cold | extracted core and cmfb | met |
| CMFB phase margin, five control points | >= 55 deg | 67.8 deg | ff_hot, 1.1 V | extracted core and cmfb | met |
| control generator loops, least phase margin | >= 45 deg | 55.5 deg | ff_cold, 0.3 V | extracted core and cmfb | met |
| supply power | <= 1.5 mW | 0.676 mW | tt, 1.1 V | extracted core and cmfb | met |
| function at tt: distance from own straight line | <= 1 dB | 0.22 dB | tt | extracted core and cmfb | met |
| output common mode while amplifying | 0.85 to 0.95 V | 0.899 to 0.904 V | all | extracted core and cmfb | met |
| start-up after a 5 us ramp | <= 20 us | 9.26 us | ss_cold, 1.1 V | extracted core and cmfb | met |
| model against transistors | <= 0.5 dB | none | | | open: no model yet |
| input noise, 10 kHz to 1 MHz (stretch) | <= 40 uVrms | 20.7 uVrms | ss_hot (.noise estimate) | extracted core and cmfb | met |
| dB-linear range (stretch) | >= 50 dB | 38.75 dB | ss_hot (55 at tt) | extracted core and cmfb | missed |
| input offset before trim, sigma of 30 (reported) | | 0.64 mV | tt | extracted core and cmfb | |
| core and cmfb alone: CMFB phase margin (signoff/core.toml) | >= 55 deg | 64.4 deg | ff_hot, vsteer 0.3 V | extracted | met |

The same run prints the gain settling after a control step 0.3 to 1.1 V and back (func bench): 3.8 to 5.8 us to
within 0.5 dB of the final gain, 4.7 / 4.8 us at tt. The law at tt before trim is -6.5, 14.4 and 34.6 dB at 0.3,
0.7 and 1.1 V (51.4 dB/V); the trim sets codes 18 / 7. `signoff run signoff/core.toml` checks the drawn core and
cmfb on their own: DRC in Magic and KLayout, LVS, extraction, the phase margin above and the planted layout fault.
How each block got its sizes, what failed on the way and each block's headroom at the extreme corners and the
crossings are in the design notes; the design review's findings and the runs that cover them are in the review
table.

## Using the repository

Two commands do everything on a machine of this project's kind (the sky130A kit under `$PDK_ROOT`, ngspice with its
shared library, and `signoff` on the PATH):

    make            # installs the Python packages, builds the gm/ID tables and the layout, and runs the sign-off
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
| python/emevga/ | gm/ID sweeps, the trim procedure, the benches' measurements |
| signoff/ | the sign-off configurations (emevga.toml for the macro, core.toml for the drawn core and cmfb), the locked limits, and the open items |
| tests/ | pytest of the trim procedure and the measurements; tests/cases/ holds inputs written here |
| doc/ | design notes, the design review table, the gm/ID curves and the layout picture |

The gm/ID tables (build/gmid/) are generated by `make gmid`; doc/gmid.png is made by `make plots` from the same
script and is committed as a generated file. pygmid was not used: the look-up over our own sweeps is a few lines of
NumPy in `python/emevga/gmid.py`.
