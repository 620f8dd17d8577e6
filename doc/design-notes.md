# emevga design notes

These notes keep what each block of emevga taught us: its design, every design failure met on the way with its cause
and fix, and its headroom at the four extreme corners and at the crossings. Block figures come from the block benches
in bench/blocks/ (`signoff sim bench/blocks/blocks.toml BENCH`, schematic, sky130A models). Macro figures come from
`signoff run signoff/emevga.toml` of this revision, with the core and its CMFB simulated from their extracted layout
and the other blocks from their schematics; each table says which.

## Kit facts that shaped the design

- pfet_01v8 has |Vth| of about 1.0 V: |Vgs| is 1.15 to 1.25 V at moderate inversion (build/gmid/pfet_01v8.csv, L 1 to
  8 um). PMOS devices therefore serve as sources and mirrors; where a PMOS gate must sit on a low node, pfet_01v8_lvt is
  used and its table was added to the sweeps.
- The kit sets `.option scale=1u`, so junction geometry is written in the same scaled units as W and L
  (ad = as = W * 0.29, pd = ps = 2 (W + 0.29), no "u" suffix). With a "u" the junction capacitance silently drops to the
  default: a W = 5 nfet_01v8 showed capbd 0.70 fF with "1.45u" and 2.28 fF with "1.45".
- `reset` after `alterparam` restores the deck's `.temp`; a temperature set by `option temp` must come after it
  (seen in a mismatch run: the device's vth kept its 27 C value until the order was swapped). Mismatch draws are kept
  across `alterparam` and `reset`.
- A `{...}` expression inside a B-source is pasted in as text, without parentheses: `v(vdd)*{a - b}` is
  evaluated as `v(vdd)*a - b`. The first macro benches drove the trim bits this way and set d_int3 to 1.6 V at code 16,
  which looked like a 1 dB intercept step; the expressions are now wrapped, `v(vdd)*({...})`.
- Single nfet_01v8 units of W 1, L 2 differ by 4.7 % sigma a pair in their current (bias unit-mismatch probe, 30 samples),
  so a current ratio between two bias lines cannot hold 1 % sigma; a block that needs a ratio builds it locally from one
  line.
- The res_high_po model splits each resistor into a contact head (about 345 Ohm a square of width, no temperature
  coefficient) and a body (TC1 0.51e-3/K). A short unit therefore has a lower temperature coefficient than a long
  one of the same type, and a ratio between them drifts with temperature. res_generic_nd has TC1 1.42e-3/K.
- The subthreshold slope factor of nfet_01v8 hardly moves with process (1.50 at tt, ss and ff, W 10 L 1, 10 to 100 nA)
  but rises about 1 % at -20 C; an exponential law on a gate difference inherits that.
- pfet_01v8_lvt in weak inversion drops to 0.11 to 0.22 V of Vsg at ff_hot; a diode of it then has too little Vsd to
  match a mirror output, and a translinear cell of it works with drain voltages near 0.2 V.
- The longest binned length of nfet_01v8_lvt is 20 um (L 30 has no model); lvt PMOS behaves the same at L 8 and L 16
  at a given W/L.

## bias

PTAT input into a master diode (4 x nfet_01v8 W 1 L 2), unit sinks into PMOS diodes for pb_out and an internal PMOS
reference, which feeds one PMOS source and one nfet diode for each iptat line (nb_core, nb_cmfb, nb_exp, 2.5 uA each).
pb_out is a unit diode on iptat that the outstage's pb pin receives and does not use. vcmref is a divider of nine equal res_high_po units, two between
vcmref and vref (k = 2/9).

The lines that set the gain law's slope (pb_exp and nb_dac) and the outstage's line (nb_out, so that the outstage's
gm R_L holds) are UT/R of res_high_po rather than copies of iptat: two
source-degenerated Widlar stages in cascade, 1.25 uA and 2.5 uA, eight fingers against one, with cascodes on vref on
the degenerated sides. In each stage the resistor carries UT ln(8 I_in / I_out); the second stage takes the first
one's dependence on R down by its own log, so current times R over UT holds within -1.5 / +2.1 % of tt over the five
corners and four crossings, while the current itself moves -22 / +32 % with R and T. There is no loop and nothing to
start.

Figures (bench/blocks/bias_lines.sp, schematic; x19 = ss_cold at 1.9 V, x17 = ff_hot at 1.7 V, lrc = ss_lowrc,
hrc = ff_highrc):

| | tt | ss_cold | ss_hot | ff_cold | ff_hot | x19 | x17 | lrc | hrc |
|---|---|---|---|---|---|---|---|---|---|
| nb unit, iptat lines (uA) | 2.491 | 2.061 | 2.946 | 2.122 | 3.017 | 2.108 | 2.966 | 2.061 | 3.017 |
| line error against ideal PTAT (%) | -1.37 | -3.27 | -1.98 | -0.73 | +0.18 | -1.32 | -1.37 | -3.27 | +0.18 |
| pb_exp unit (uA) | 2.492 | 1.940 | 2.555 | 2.514 | 3.296 | 1.946 | 3.288 | 2.531 | 2.528 |
| Widlar 2 drop (mV / UT) | 68.1 / 2.63 | 58.5 / 2.68 | 81.3 / 2.63 | 58.0 / 2.66 | 80.3 / 2.60 | 58.7 / 2.69 | 80.1 / 2.59 | 57.1 / 2.62 | 82.2 / 2.66 |
| vcmref (V) | 1.100 | 1.078 | 1.078 | 1.122 | 1.122 | 1.122 | 1.078 | 1.078 | 1.122 |
| current into vref (uA) | 1.79 | 1.44 | 1.37 | 2.35 | 2.23 | 1.80 | 1.78 | 1.93 | 1.67 |
| bias power (mW) | 0.067 | 0.052 | 0.072 | 0.064 | 0.087 | 0.060 | 0.077 | 0.056 | 0.082 |

Every line settles within 2 % 4.4 to 4.6 us after the start of a 5 us supply ramp. Every device keeps at least
124 mV over Vdsat at the four extreme corners and the crossings (bench/blocks/bias_headroom.sp); the least are the
Widlar cascodes, 0.157 V at ss_lowrc.

Design failures:

- Cascoded line sources did not buy matching (first cut): random error of the unit devices dominates. The
  cascodes went, nb_out came from the pb_out diode, and the outstage builds its own ratio: nb_out against pb_out read
  3.27 % sigma over 30 samples, against the 1 % sigma that the output CM budget gave a mirror. No block uses a ratio
  between two lines now (nb_out is a copy of the UT/R line since the outstage's gain-spread fix); the mirror that sets
  the output CM is the outstage's local one (3.57 mV sigma of output CM, 0.56 % of I R_L, outstage section).
- The first Widlar stages moved the UT/R line 1 % between 1.7 and 1.9 V: the degenerated fingers' drains followed
  vdd, and DIBL at L 1 in weak inversion turned that into current. NMOS cascodes with their gates on vref fixed it
  (+-0.14 %).

## core

Input pair nfet_01v8_lvt, 16 fingers of W 14 L 1 a side at gm/ID 21, 96 uA a side from 40 nb units; 250 Ohm of
res_high_po degeneration a side (two 500 Ohm units in parallel); each input drain feeds a steering quad of a cascode
(gate vc, same-side output) and a cross device (gate vr) of 8 fingers of nfet_01v8_lvt W 24.5 L 20 each, 48 uA a
device at balance, Vov about 0.19 V; R_L of 17 kOhm a side (two units) to vdd with pfet_01v8 sources (16 x W 4 L 2,
55 uA a side) on vcmfb. In saturation the signal splits by the gate difference, x = (Vc - Vr) / (2 Vov) at small
splits (2.56 per volt at tt, 1.9 to 3.4 over the corners), so no current ratio sets the low end of the law.

Figures (bench/blocks/core_ac.sp, schematic, outstage as load):

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| ceiling, Vc - Vr 0.5 V (dB) | 26.47 | 26.59 | 27.08 | 25.37 | 26.02 |
| bandwidth at the ceiling (MHz) | 3.41 | 4.80 | 2.96 | 3.80 | 2.18 |
| input-drain pole (MHz) | 4.20 | 5.68 | 3.53 | 4.84 | 2.52 |
| input noise, 10 kHz to 1 MHz (uVrms) | 10.2 | 9.77 | 11.7 | 8.86 | 10.8 |
| core / cmfb power (mW, core_op) | 0.346 / 0.046 | 0.268 / 0.035 | 0.385 / 0.050 | 0.311 / 0.042 | 0.445 / 0.059 |

The quads' gates (about 2.6 pF a finger) against two quad devices' 1/gm put the input-drain pole at 2.5 to 5.7 MHz;
the macro's bandwidth at +35 dB is 3.9 to 4.7 MHz (trim bench, extracted core and cmfb), against 1 MHz.

Headroom, Vds - Vdsat in V, at balance / Vc - Vr 0.2 V / 0.3 V (bench/blocks/core_op.sp, schematic):

| device | ss_cold | ss_hot | ff_cold | ff_hot | x19 | x17 | lrc | hrc |
|---|---|---|---|---|---|---|---|---|
| tail sink | 0.147 | 0.103 | 0.190 | 0.151 | 0.145 | 0.152 | 0.147 | 0.151 |
| input pair | 0.170 / 0.202 / 0.241 | 0.086 / 0.103 / 0.129 | 0.240 / 0.272 / 0.311 | 0.154 / 0.171 / 0.196 | 0.245 / 0.277 / 0.316 | 0.079 / 0.097 / 0.122 | 0.170 / 0.202 / 0.241 | 0.154 / 0.171 / 0.196 |
| quad on vc | 0.402 / 0.321 / 0.277 | 0.327 / 0.245 / 0.202 | 0.336 / 0.255 / 0.211 | 0.262 / 0.179 / 0.136 | 0.369 / 0.287 / 0.244 | 0.295 / 0.212 / 0.169 | 0.402 / 0.321 / 0.277 | 0.262 / 0.179 / 0.136 |
| quad on vr | 0.402 / 0.455 / 0.437 | 0.327 / 0.403 / 0.427 | 0.336 / 0.391 / 0.374 | 0.262 / 0.339 / 0.363 | 0.369 / 0.423 / 0.406 | 0.295 / 0.371 / 0.395 | 0.402 / 0.455 / 0.437 | 0.262 / 0.338 / 0.363 |
| PMOS source | 0.449 | 0.349 | 0.640 | 0.534 | 0.615 | 0.365 | 0.468 | 0.514 |
| input-pair drain (V) | 0.533 / 0.566 / 0.605 | 0.521 / 0.539 / 0.564 | 0.640 / 0.673 / 0.712 | 0.627 / 0.645 / 0.670 | 0.609 / 0.641 / 0.680 | 0.552 / 0.570 / 0.596 | 0.533 / 0.566 / 0.605 | 0.627 / 0.645 / 0.670 |

The quads' midpoint is held at vref + 4/9 (vdd - vref), so the input-pair drains move with vdd as vcmref does; the
input pair keeps 79 mV at ff_hot and 1.7 V, its least.

Design failures:

- Weak-inversion quads could not hold the per-die law (first cut, W 24 L 1): they split at 12.3 per volt, so
  -5 dB was a 0.5 mV steering difference against 0.67 mV of offset sigma; 8 of 10 dies ended over 1 dB. The quads now
  run in saturation: the same split needs five times the steering voltage, and at L 20 the offset is five times lower.
- Floor at L 20 and 24 uA a device: 0.18 mV sigma a quad half (30 seeds), about 7 % of x at -5 dB for both quads,
  over the 6 % budget; L 20 is the longest binned length, so the current per finger area doubled (W 24.5 x 8 at 48 uA
  a device; 0.12 mV, about 4.5 %). Degeneration and loads were halved to keep the ceiling.

## cmfb

Two nfet_01v8_lvt sense pairs (one per output against vcmref) on 1.3 uA tails into pfet_01v8_lvt diodes, 1:4 copies
compared in an NMOS turn mirror, an NMOS common-source stage with a 20 uA PMOS load driving vcmfb, and a 5.3 pF MIM
Miller capacitor (40 x 66) with a 12 kOhm series resistor.

Loop figures (bench/blocks/cmfb_loop.sp, schematic, Tian probe at vcmfb over five control points; least margin,
highest unity-gain frequency, lowest CM pole and the highest ratio of the two over the five points):

| | tt | ss_cold | ss_hot | ff_cold | ff_hot | lrc | hrc |
|---|---|---|---|---|---|---|---|
| least phase margin (deg) | 95.2 | 99.8 | 100.8 | 90.1 | 88.3 | 90.0 | 98.1 |
| unity-gain frequency (MHz) | 1.60 | 1.44 | 1.84 | 1.18 | 1.67 | 1.06 | 2.47 |
| core CM pole (MHz) | 10.6 | 12.5 | 8.52 | 13.5 | 7.50 | 18.5 | 5.22 |
| UGF over the CM pole | 0.15 | 0.11 | 0.21 | 0.09 | 0.22 | 0.06 | 0.44 |

The output CM error with +-60 mV a side is under 0.6 mV (cmfb_swing) and the loop settles 6.0 to 7.9 us after a
supply ramp (cmfb_startup, five corners).

Headroom at balance is 0.18 V or more for every device at the corners and crossings; the least is the sense load,
0.184 V at ff_hot and 1.7 V (bench/blocks/core_op.sp).

Design failures:

- The first loop oscillated (UGF 18 MHz, -47 deg): high sense gm through a plain mirror, a core CM gain of 7.7 and
  1.8 pF. The 1:4 copies and 3.2 pF brought it to 75.5 to 88 deg.
- With 3.2 pF the unity-gain frequency was 0.60 of the core CM pole at the ff_highrc crossing (3.45 against
  5.23 MHz at 1.1 V), over the 0.45 rule, though with 81.7 deg of margin. Above the series resistor's zero the loop
  gain is flat, so the unity-gain frequency falls slower than 1/C. Attempts (cmfb_loop at the five corners and both
  crossings): the nulling resistor at 7.7 kOhm gave 0.52 and cost margin (67.3 deg at ff_hot); sense tails of W 0.42
  instead of 0.5 gave 0.54; the capacitor at 4.5, 5.0 and 5.3 pF gave 0.49, 0.46 and 0.44, and 5.3 pF was kept. Copies
  of 1:8 gave 0.29 but halve the loop's DC gain and need odd finger rows in the layout. The larger capacitor adds
  0.3 to 1.1 us to the loop's start-up and 2095 um2 to the cmfb cell.
- Degenerated sense pairs (split tails) turned tail mismatch into 23 mV sigma of CM error; dropped.
- A fixed CM error of 6 to 9 mV came from the copies' drains sitting at 1.1 V and 0.55 V; the NMOS gain stage now
  holds the compare node near the turn diode (0.3 to 0.6 mV left).
- Phase margin 48 deg with L 4 sense loads (a pole near 13 MHz); L 2 loads fixed it.

## outstage

Source-degenerated nfet_01v8 pair (W 16 as 2 x 8, L 0.18, 30 uA a side, gm/ID 20 at tt and 17 to 23 over the
corners), one 2.17 kOhm res_high_po unit between the sources, ten 21.7 kOhm units a side as loads to vref. The block's
nb unit comes from the bias block's UT/R line (nb_out is a copy of pb_exp), so the pair's gm goes as 1/R of
res_high_po and gm R_L and gm R_S hold over the resistor corner and temperature; I R_L is 0.64 V at tt and goes as T.
The PMOS sources and the NMOS tails (twelve units a side) are both mirrored inside the block from that one nb unit, so
the output common mode depends only on a local ratio. The block does not use its pb pin.

Resistors at a kit width (design review, R20): the degeneration and load units went from W 1 L 5.5 to W 1.41 L 8.2
(2.17 kOhm at tt, within 0.2 % of the old unit over the resistor corners and -20 to 85 C; the contact head is fixed,
so L does not scale as W) and the drain-matching resistor to W 1.41 L 94.95 (22 kOhm). The block benches at tt,
ss_cold, ff_hot, ss_lowrc and ff_highrc, with the bias block before the mirror resizing, gave the table below within
0.02 dB, 0.05 MHz, 0.1 mV and 5 mVpp. With the resized pb_exp mirror (W 24 L 12) feeding nb_out, the gain reads
0.05 to 0.11 dB lower (14.70 dB at ss_lowrc), P1dB 1692 mVpp least, and the block's start-up 1.0 to 2.0 us longer
(7.24 us at tt, 8.93 us at ss_cold); all inside the block's budget. At the supply crossings: 15.02 dB, 12.88 MHz,
9.30 us at ss_cold 1.9 V; 14.96 dB, 15.54 MHz, 6.65 us at ff_hot 1.7 V; least headroom the tail's 0.199 V.

Figures (bench/blocks/outstage_ac.sp, outstage_p1db.sp, outstage_startup.sp; 0.5 pF a side, 60 kOhm source a side;
schematic):

| | tt | ss_cold | ss_hot | ff_cold | ff_hot | lrc | hrc |
|---|---|---|---|---|---|---|---|
| gain (dB) | 15.30 | 15.01 | 15.29 | 14.94 | 15.08 | 14.81 | 15.23 |
| -3 dB bandwidth (MHz) | 13.85 | 12.87 | 12.39 | 16.21 | 15.70 | 16.34 | 12.46 |
| output 1 dB compression (mVpp diff) | 1900 | 1790 | 1957 | 1795 | 1784 | 1747 | 1760 |
| output CM error (mV) | +1.2 | +4.7 | -0.4 | +2.1 | -2.5 | +5.2 | -4.3 |
| power (mW) | 0.128 | 0.092 | 0.124 | 0.137 | 0.181 | 0.120 | 0.140 |
| input capacitance (fF a side, 1 MHz) | 39.4 | 37.4 | 37.7 | 40.2 | 40.3 | 37.2 | 40.4 |
| start-up settling (us) | 5.84 | 6.96 | 5.75 | 5.82 | 4.90 | 6.37 | 5.29 |

Over 30 mismatch samples at tt (outstage_ac --samples 30) the output CM has 3.57 mV sigma, the output offset 22.4 mV
sigma and the gain 0.167 dB sigma. The output CM budget assumed I R_L <= 0.6 V a side so that 2.5 % of systematic and
1 % sigma of mirror error stay within 21 mV; I R_L is now 0.64 V at tt (0.54 to 0.76 V from -20 to 85 C if it goes as T; not run), and the
error that bound is for is -4.3 to +5.2 mV over the corners and crossings with 3.57 mV sigma (0.56 % of I R_L),
within +-25 mV at three sigma.

Headroom, Vds - Vdsat at the peak of a 54 mV differential input (bench/blocks/outstage_headroom.sp), least over the
five corners and both crossings: input pair 0.252 V (ff_highrc), tail 0.186 V (ss_lowrc), PMOS source 0.463 V, NMOS
reference diode 0.192 V, nb unit 0.250 V. Near the block's own compression (250 mV in) the pair goes to -0.100 V at
ff_highrc: the pair leaving saturation is what compresses it.

Design failures:

- Gain short. The first cut gave 13.9 to 14.2 dB: body effect (gmb about 19 % of gm) and the pair's output conductance
  (about -0.6 dB) had not been counted. The pair was narrowed and the resistor units set so that R_L / R_deg = 10.
- Bandwidth set by the input. A W 24 pair gave 11.9 MHz at tt, limited by the 60 kOhm core output against the pair's
  input capacitance; W 12 gave 12.9 MHz (37 fF a side at 1 MHz).
- Output CM offset from the tails' drain voltage. Without a drain resistor on the local NMOS reference the output CM sat
  3.4 to 8.6 mV high (tails at 0.30 to 0.40 V, their diode at 0.64 V). 30 kOhm over-corrected (-8.6 mV at ss_hot);
  22 kOhm gives -1.7 to +3.9 mV.
- Gain spread. Biased from iptat (W 12 L 0.35 pair, ten units, 25 uA) the gain ran 14.11 to 15.79 dB over the corners
  and 13.67 / 16.07 dB at the crossings, against 15 +-0.5 dB: gm did not follow the resistor corner while R_L did, and
  the gain rose about 0.6 dB from -20 to 85 C. Three attempts (outstage_ac at the five corners and both crossings):
  (1) nb_out from the UT/R line, circuit otherwise unchanged: 14.54 to 15.44 dB, 0.04 dB to spare at ss_lowrc; the
  residue is the resistor corner, since a pair in moderate inversion gains gm more slowly than current. (2) the same
  with thirteen units a side (32.5 uA) and 4/3 of a unit of degeneration: 14.58 to 15.29 dB, bandwidth 11.12 MHz.
  (3) the same line with the pair at W 16 L 0.18, nearer weak inversion, and twelve units: 14.81 to 15.30 dB, kept.
  In the macro (trim bench at tt, ss_hot and ff_cold, extracted core and cmfb) gain_range moved by 0.06 dB or less and
  the output compression at maximum gain rose from 1191 to 1717 mVpp at ff_cold.

## expgen

The control voltage drives 1.35 MOhm into a node held at the pivot (7/9 of vref) by an lvt OTA with an NMOS
follower, so the control current is (vctrl - 0.7 V) / 1.35 MOhm with no Vgs in its path; a second held node makes the
gain cell's input pair of currents I_s +- I_c (I_s = 0.7 V / 900 kOhm). A PMOS lvt translinear gain cell carries that
ratio onto a tail of UT/R from the bias line, which the slope DAC adds to; its output difference through the scaling
chains sets the gate difference of an nfet_01v8 exponential pair. The pair's reference side is held at I_0 by a loop
that moves the common source; I_0 comes from a quad-finger replica at the quads' density against a second finger over
R_0, so I_0 R_0 follows the quads' overdrive. One half of the exponential side feeds vc through a PMOS mirror, the
other sinks from vr, so vc - vr = I_e R through one steering resistor; a five-transistor buffer holds its midpoint at
vref + 4/9 (vdd - vref). Every slope term is a ratio: (R_sc R_s / R_c) (I_tail / UT R) / n, with n the exponential
pair's slope factor. The four loops (two holding amplifiers, the reference loop, the level buffer) each have a pin
pair that the macro ties, so that the buffer bench can open one.

Law at mid codes (bench/blocks/expgen_law.sp, quads as load, schematic; x is the split the quads make):

| | tt | ss_cold | ss_hot | ff_cold | ff_hot | lrc | hrc |
|---|---|---|---|---|---|---|---|
| x at 0.3 / 0.7 / 1.1 V | 0.0041 / 0.046 / 0.47 | 0.0047 / 0.049 / 0.46 | 0.0040 / 0.043 / 0.44 | 0.0038 / 0.047 / 0.51 | 0.0035 / 0.041 / 0.47 | 0.0041 / 0.044 / 0.42 | 0.0040 / 0.045 / 0.53 |
| Vc - Vr at 0.3 / 1.1 V (mV) | 1.59 / 166 | 1.39 / 125 | 2.07 / 202 | 1.13 / 141 | 1.86 / 214 | 1.21 / 116 | 2.12 / 235 |
| slope of 20 log x (dB/V) | 51.2 | 49.5 | 50.4 | 53.0 | 52.4 | 50.0 | 52.1 |
| curvature (dB) | 0.41 | 0.43 | 0.35 | 0.55 | 0.30 | 0.50 | 0.48 |
| intercept step (dB a code) | 0.485 | 0.468 | 0.479 | 0.491 | 0.498 | 0.452 | 0.516 |
| slope step (% a code) | 1.95 | 2.02 | 1.92 | 1.97 | 1.85 | 1.97 | 1.93 |
| expgen / trimdac power (uW) | 82.7 / 18.7 | 61.7 / 13.4 | 83.0 / 18.0 | 84.5 / 20.1 | 112.1 / 26.7 | 73.1 / 17.5 | 95.7 / 20.7 |

In the macro (trim bench, extracted core and cmfb, signoff run) the untrimmed slope is 51.9 dB/V at tt, 50.4 at ss
and 53.6 at ff, and 48.7 to 54.6 dB/V over the ten dies, inside the 44.6 to 58.1 dB/V that leaves a code to spare;
the codes found are 17/7 (tt), 16/9 (ss) and 20/6 (ff), and 13 to 19 / 5 to 10 over the ten dies. The full codes reach
-7.9 / +7.2 dB and -15.8 / +13.3 % of slope at tt (bench/blocks/trimdac_codes.sp); the slope codes move the gain
at the pivot by 0.06 dB or less.

Headroom, Vds - Vdsat in V, least over vctrl 0.3, 0.7 and 1.1 V (bench/blocks/expgen_headroom.sp, schematic):
every device keeps at least 52 mV at ss_cold, ss_hot, ff_cold and ff_hot. The least are the gain-cell tail at 1.1 V
(52.5 mV, ff_hot; 64.4 mV, ss_hot), the gain cell's slope output at 1.1 V (66.9 mV, ff_hot), the reference side of
the exponential pair at 0.3 V (68.4 mV, ff_hot), the holding amplifiers' followers at 0.3 V (74.9 mV, ss_cold) and
their tails (84 mV). At the crossings the least are the gain-cell tail at ff_hot and 1.7 V (51.0 mV), the input
follower at ss_lowrc (59.0 mV; 48 mV at W 8, under the 50 mV rule, so it went to W 16) and the gain-cell tail at
ff_highrc (63.9 mV). The room above vc at 1.1 V is 0.34 V at ss_hot and 1.7 V (0.35 V at ff_hot and 1.7 V).

Design failures:

- The reference loop collapsed at first: its lvt source sink needed so little gate voltage that the reference side
  sat at zero Vds. A regular nfet_01v8 sink, later narrowed to W 5, keeps it in saturation.
- The I_0 replica was first fed by sinks on both sides of its diode, so it carried nothing; it is now fed by a PMOS
  mirror of nb units through an lvt cascode.
- The exponential mirror in pfet_01v8_lvt ran 10 % apart at the bottom of the law at ff_hot: the diode had 0.11 V of
  Vsd against the output's 0.5 V. Regular pfet_01v8 (W 20 L 2) keeps them close.
- The two exponential halves differed by 4 to 13 % at the bottom: DIBL at L 1 between a drain at the mirror diode
  and one at vr. Cascodes on vref + 2/9 (vdd - vref) hold both drains at one voltage.
- The slope moved +-1.4 % between 1.7 and 1.9 V: NMOS sinks into PMOS diodes (the gain-cell tail, the trim DAC
  outputs, the replica feed) had drains that followed vdd. Cascodes on vref took it to +-0.2 %.
- A gain-cell tail from iptat made the slope scale with absolute resistance (46 to 62.6 dB/V in the first circuit).
  The tail and the DAC units now come from the UT/R line.
- The slope's temperature curve. With every ratio in place the slope still fell 2 to 3 % at 85 C and the shape was
  concave: the gain cell loses translinear accuracy as it warms, and the exponential pair's slope factor rises 1 %
  at -20 C. A gate-driven Widlar (n UT over R) overcorrected the cold end by 2.8 %. Three knobs set the present curve:
  the gain cell's outputs at 2.4 times its input density (moderate inversion bends the curve up at both ends),
  n-diffusion units in the scaling chains (a larger TC lifts the hot end), and the exponential pair's current level.
  In the sign-off run (trim bench, extracted core and cmfb, end-point slope with the codes from 27 C held) the slope
  ends at -0.73 / -0.38 % of its 27 C value at -20 C and 1.7 / 1.9 V and +1.03 / +1.33 % at 85 C at tt, -0.94 / -0.49
  and +1.73 / +2.14 % at ss, -0.72 / -0.41 and -0.52 / -0.25 % at ff: every cold end and ff's hot end are outside the
  0 to +3 % budget, and ff's hot end is short of the +1 % that R17 asks (listed, slope_drift). A two-point macro sweep
  ((G(1.1) - G(0.3)) / 0.8, mid codes, schematic, tt/ss/ff at 1.8 V, scratch deck) reads -0.40 / +1.13 % (tt),
  -0.70 / +1.93 % (ss) and -0.13 / -0.42 % (ff) at -20 / 85 C with the W 30 L 6 gain cell, and -0.43 / +1.09,
  -0.73 / +1.97, -0.13 / -0.83 % with the L 4.5 one, the baseline of three attempts on that sweep:
  (1) four output fingers instead of five (outputs at 3 times the input density) with the tail fingers at W 32:
  +0.05 / +0.77, -0.24 / +1.70, +0.32 / -1.16 %; misses at ss cold by 0.24 %, tt hot short of +1 %, ff hot by 2.2 %.
  (2) the whole gain cell at 1.5 times its density (W 15): -0.12 / +0.27, -0.32 / +1.04, +0.10 / -1.20 %; misses.
  (3) lvt cascodes on vref under the gain cell's outputs: -0.94 / +1.14, -5.19 / +2.49, -0.14 / -0.87 %, supply
  -1.36 / +0.40 %; no room at 1.7 V on the ss process. Single runs besides: exponential-pair fingers of W 30 (-0.24 /
  +0.89, -0.55 / +1.81, +0.08 / -1.09 %) and the gain cell's top resistor at about 105 kOhm (ff only, +0.03 /
  -1.33 %). Every knob tilts the three processes together, while ss's cold end needs a tilt of about -0.9 % and ff's
  hot end +1.8 %. What sets ff apart is the gain cell: the log ratio of its outputs over that of its inputs falls 3.6 %
  from 27 to 85 C at ff and 2.2 % at ss (0.920 / 0.885 / 0.853 at ff, 0.940 / 0.907 / 0.887 at ss at -20 / 27 / 85 C),
  and neither cascodes nor density close that. The tester's range floor absorbs the fall instead: gain_range holds at
  40.69 dB or more at the corners, and with the codes held the least range over the law grid is 40.39 dB (tt, -20 C,
  1.7 V; signoff run). With the earlier floor of 40.3 dB the ss die kept slope code 8 at 40.34 dB and read 39.95 dB at
  ss_cold: the floor went to 40.45 dB (40.45 x 0.9906 = 40.07 dB); it is now 40.65 dB ("Held codes on every die").
- The gain settled 6.5 us after a control step with a gain cell of W 40 L 8 (21 gates on its input nodes); W 30 L 6
  settles in 4.7 / 4.8 us at tt (func bench, extracted core and cmfb) and 3.8 to 5.8 us over the corners; L 4 settled
  faster but cost 2 % of slope at ff_hot.
  The slow node is the gain cell's input node at its low-current end (gain_in at 1.1 V, gain_sum at 0.3 V, 0.48 uA
  into eight diode fingers, 21 or 13 gates): 1.1 us at ss_hot, which needs about 4.4 time constants to bring the
  split within 6 %. At a fixed inversion level that time constant goes as L^2, so the fingers went to W 22.5 L 4.5
  (same W/L): 3.87 / 4.77 us up / down at ss_hot and 3.27 / 4.22 us at tt (func bench); 2.3 to 4.7 us for the split
  over the seven block corners (bench/blocks/expgen_step.sp). The shorter fingers lost 0.6 % of slope (1.0 % at
  ff_hot); the n-diffusion units of the scaling chains went from 41.4 to 42.0 long to give 0.8 % back. W 25 L 5
  alone left the split at 5.01 us at ff_highrc and ff_hot's slope 0.32 dB/V low; L 5 on the input side only (outputs
  at W 30 L 6) left 5.00 us at ss_hot and the same slope loss, so the loss is in the input side.
- The input holding amplifier's follower (nfet_01v8_lvt W 8 L 1, gm/ID 26) kept 48 mV over Vdsat at vctrl 0.3 V at
  ss_lowrc, under the 50 mV rule; its Vds is set by the gain cell's diode, so only its Vdsat could move. W 16 took it
  to 54 mV (59 mV with the L 4.5 gain cell), and moved the slope by less than 0.01 dB/V.
- The gain-cell tail kept 13 to 25 mV over Vdsat at the hot corners and the exponential cascode went 15 mV into
  triode at ss_cold (block bench, first rebuild). The cascode's gate moved to vref + 2/9 (vdd - vref), the gain cell's
  top resistor went from 100 to 120 kOhm, and the replica's cascode became a wide lvt device.

Stability (buffer bench, each loop opened once with a Tian probe, extracted core and cmfb, vctrl 0.3, 0.7 and
1.1 V): the holding amplifiers keep 74.6 to 80.1 deg, the reference loop 55.5 to 90 deg (least at 0.3 V, ff_cold), the
level buffer 103 to 109 deg; buffer_pm is met at 55.5 deg against 45. A control step settles the split within 6 % in
3.3 to 5.9 us over the corners and crossings, with no overshoot (bench/blocks/expgen_step.sp).

## trimdac

One nb_dac finger feeds ten unit diodes (0.25 uA a unit, nfet_01v8 W 1 L 8); each bit has 2^k unit sinks, one
instance a unit, each steered to the output or to vdd by an NMOS pair driven by the code pin and its CMOS inverter,
so the unit currents never stop. nb_dac is now the UT/R line, so the intercept step is a ratio: 0.469 to 0.499 dB a
code over the corners (it was 0.435 to 0.562 dB with iptat units) and 0.453 / 0.517 dB at the crossings; expgen holds
both outputs near 0.4 V through cascodes. Power 0.019 mW at tt.

## The steering floor

An additive error of the split (quad offsets, any offset between vc and vr) is the one error no trim removes. The
floor bench (bench/blocks/expgen_floor.sp: expgen, trimdac, bias and the quads as the core wires them, signal
injected at the input-pair drains) separates the two sources per die: the quads' offset is what Vc - Vr at 0.3 V
does not explain of the split, with the split's gain taken at 0.7 V; the generator's additive term is the constant
of Vc - Vr = A exp(k vctrl) + b through 0.3, 0.5 and 0.7 V. As a share of x at -5 dB at the tt ceiling (0.0047), over
100 samples at tt (`signoff sim bench/blocks/blocks.toml expgen_floor --schematic --corner tt --samples 100`):
quads 4.74 % sigma, generator 1.67 % sigma about a systematic -10 % (the law's bow, which the trim centres), together
5.04 % sigma (-26.0 to -1.3 %), against the 6 % budget; with the generator's earlier gain cell (W 30 L 6) the same
samples gave 4.98 %. The first 30 samples of an earlier run of the bench gave 4.0 % and another draw order 6.2 %: thirty samples of a 5 % sigma scatter by about
+-1.3 % at two sigma. The ten-die row is met at 0.43 to 0.93 dB (signoff run, with the 40.65 dB floor).

At three sigma the floor (15 %) does not fit beside the slope residue in the 1 dB law budget. With the tester's range
floor at 40.45 dB a kept slope code leaves up to 0.63 dB at the end points (0.4 V x (40.45 / 0.8 x 1.02 - 50) dB/V),
which leaves 0.37 dB: a floor of 4.35 % at three sigma, 1.45 % at one. The floor goes as 1 / (L sqrt(I)) of the quads, and L 20
is the longest binned length. Three attempts, each a variant of the floor bench's load (the quads and the input-pair
sinks of bench/blocks/expgen_load.inc) run at tt on seeds 1 to 30 with the scratch runner, whose draw order gives
the present quads 5.21 % (quads 4.72, generator 1.49 %):

1. Quad current doubled (80 sinks on each input-pair drain, 96 uA a quad device): 3.58 % (quads 3.26, generator
   0.99 %), 10.7 % at three sigma. Misses; the core's current doubles (+0.35 mW) and Vov rises by sqrt 2.
2. Each quad finger as two L 20 fingers in series (L 40, twice the gate area): 2.12 % (quads 1.79, generator 1.02 %),
   6.4 % at three sigma. Misses by 2.0 points; the quads' gate capacitance doubles, which halves the input-drain
   pole (2.5 to 5.7 MHz now) and the bandwidth at +35 dB with it (estimate, not run), and Vov rises by sqrt 2.
3. Both: 1.48 % (quads 1.26, generator 0.67 %), 4.4 % at three sigma, just over the 4.35 %; and Vov goes from about
   0.19 to 0.38 V and the steering voltage for a given split doubles with it: the quad on vc keeps 0.136 V over Vdsat
   at 0.3 V of Vc - Vr at ff_hot now (core headroom table), so it would sit about 0.05 V under Vdsat before the
   doubled steering; raising vc instead runs into the room above vc at 1.1 V (0.34 V at ss_hot and 1.7 V, R14).
   Out of reach at 1.7 V in this core; with the doubled current the core would also take 0.7 mW of the 1.5 mW.

The floor stays listed (floor_three_sigma) with its best figure, 5.04 % sigma in the present design.

## The law over temperature and supply

With codes held (law sweeps of the macro at mid codes, schematic): the gain at 0.7 V moves -0.2 / -0.2 dB at -20 / 85 C
at tt, -0.45 / -0.60 dB at ss and +0.03 / +0.08 dB at ff; the slope as above; the supply moves the slope -0.23 / +0.19 %
at 1.7 / 1.9 V. In the sign-off run of the revision before the held-code work the law error with codes held was
0.46 to 1.56 dB (law_over_pvt, extracted core and cmfb), worst at 85 C and 1.7 V on the ss process; it is now 0.53 to
1.70 dB, worst at 85 C and 1.7 V at tt. At ss_hot the held law reads -1.56, -1.13, -0.82, -0.63,
-0.53, -0.51, -0.50, -0.37, +0.32 dB at 0.3 to 1.1 V: it droops at its low end, and the stretch row db_linear_range
(50 dB within 1 dB of the line extended past 0.3 and 1.1 V) reads 35 dB there, 46.25 to 51.25 dB elsewhere (listed).

The droop is not a constant current or offset in Vc - Vr (the vc and vr halves agree within 0.3 %), but the law's
shape, which the floor bench's three-point fit reads as the generator's systematic b (-10 % of x at -5 dB): the
exponential pair's log slope falls from 27.7 to 26.0 per volt of gate difference between 0.3 and 0.7 V and to 23.6 at
1.1 V as it nears moderate inversion (about -8 %; halving its density took 1.6 points off, L 2 fingers 0.6), and the
gain cell's gate difference bows upward by 2.6 % from its outputs' 2.4 times density (about -3 %). Three attempts
added two nfet_01v8 L 1 fingers on the exponential drains with their gates on the reference side, so that they carry
a fixed share of I_0 and add a constant that follows I_0 R (expgen block benches at the five corners, trim bench;
scratch copies of the generator, not kept):

1. Fingers of W 1.25: b went to -1.5 to +3.3 % and the curvature from 0.30 to 0.55 dB to 0.11 to 0.49 dB, but the
   slope fell 0.73 to 1.17 dB/V, over the 0.3 dB/V allowed; the ss die's range fell under the range floor and took a
   slope code more: 25 dB at ss_hot.
2. The same with the scaling chains' upper units lengthened (n-diffusion 42.0 to 42.9, res_high_po 5.67 to 5.79) to
   give the slope back: slope within 0.24 dB/V, b -1.1 to +3.7 %; with the tester's floor then at 40.3 dB the ss die
   still took a code more (0.01 to 0.07 dB short at code 8): 25 dB at ss_hot, 60 dB at tt, law error 1.57 dB at
   ss_hot with the codes held.
3. Fingers of W 1.0 with the chains at 42.71 / 5.77: b -2.8 to +2.1 %, slope within 0.22 dB/V, headroom 52.4 mV
   least, settling 4.51 us, buffer_pm 57.9 deg; with a floor of 40.3 dB the ss die kept code 8 at 40.335 dB and read
   55 dB at ss_hot (60 dB at tt). With the tester's floor then of 40.45 dB, which gain_range needed at ss_cold, the
   ss die takes code 9 and reads 23.75 dB at ss_hot (law error 1.67 dB with the codes held), 45 dB at ss_cold,
   57.5 dB at ff_cold and 60 dB at tt (trim bench at those corners).

Why the row stays out of reach: the ss die's range lies near the floor, and one slope code is 2 % of the slope
(the specification's step), 0.8 dB of range, which tilts the held law by up to 0.4 dB at each end; whether the ss
die lands just over or just under the floor decides between 55 and 24 dB. The floor cannot come down (gain_range at
ss_cold), and a finer slope step is not the specification's trim. The present design, without the counter, reads
35 dB at ss_hot, the better figure under the present floor.

## Held codes on every die

A die is trimmed once, at 27 C and 1.8 V, and keeps its codes over -20 to 85 C and 1.7 to 1.9 V. On mismatched dies
at tt, trimmed so and read at -20 C and 1.7 V, one die of twenty fell to 39.71 dB of range, under the 40 dB row, and
the fall grew with the slope code the die took (design review, R19 and R24). The cause is the untrimmed slope's
spread: a die's slope error is born of weak-inversion mismatch and grows about as 1/T, while the slope code's
current shares the gain-cell tail's UT/R law, so a code that cancels e at 27 C leaves about e (300/253 - 1) at -20 C.

The slope bench (bench/blocks/expgen_slope.sp: 20 log10 of Vc - Vr over 0.3 to 1.1 V at mid codes, at -20, 27 and
85 C; bias, trimdac and expgen schematics, quad gates as 40 pF a side) over 30 mismatch samples at tt
(`signoff sim bench/blocks/blocks.toml expgen_slope --schematic --corner tt --samples 30 --seed 1`):

| | before | after |
|---|---|---|
| untrimmed slope at 27 C (dB/V) | 46.77 to 54.13, sigma 2.35 | 49.57 to 52.15, sigma 0.655 |
| slope at -20 C against 27 C (%) | -1.72 to +1.41, sigma 0.975 | -0.14 to +0.75, sigma 0.214 |
| slope at 85 C against 27 C (%) | -0.65 to +2.01, sigma 0.833 | +0.41 to +1.21, sigma 0.188 |

Which devices set it: +1 mV in series with the gates of one group (a copy of the tree a group, nominal die, same
bench), times the group's Pelgrom sigma (A_VT 3.356 mV um for nfet_01v8, 5.856 for pfet_01v8, 10.89 for
pfet_01v8_lvt), gives each group's share of the slope's sigma. At the first sizes the largest were (sensitivity measured at the
new sizes, sigma of the old ones) the pb_exp mirror (xdiode_pbexp against xptat_source, pfet W 4 L 2, 2.3 %), the
nptat mirror (xptat_diode against xtail_sink1, nfet W 1 L 2, 2.4 %), the second Widlar stage's PMOS mirror (W 2 L 2,
1.3 %), and the gain cell's copy of I1 against its input diodes (pfet_01v8_lvt, 0.8 % a side); the sensitivities of
the mirrors fall from -20 to 85 C by a factor of 1.5, the gain cell's by 1.2. With the first two mirrors enlarged
(pfet W 16 L 8, nfet W 6 L 12), at tt:

| group (after) | %/mV at -20 / 27 / 85 C | sigma of its offset (mV) | share at 27 / -20 C (%) |
|---|---|---|---|
| gain cell input diodes / copies (8 fingers) | -2.37 / -2.12 / -1.93, +2.23 / +2.01 / +1.83 | 0.383 | 0.81 / 0.91, 0.77 / 0.85 |
| xdiode_pbexp (W 16 L 8) | -1.04 / -0.85 / -0.69 | 0.518 | 0.44 / 0.54 |
| xptat_source (W 16 L 8) | +0.86 / +0.71 / +0.57 | 0.518 | 0.37 / 0.45 |
| xwid2_a (two W 20 L 1) | +0.86 / +0.71 / +0.57 | 0.531 | 0.38 / 0.46 |
| xptat_diode, xtail_sink1 (W 6 L 12) | +-0.88 / 0.71 / 0.56 | 0.396 | 0.28 / 0.35 each |
| tail mirror, four a side | -1.32 / -1.09 / -0.89 | 0.259 | 0.28 / 0.34 each side |
| slope DAC's reference pair, nb_dac diode | about 0.13 / 0.11 / 0.09 | 2.07, 2.37 | 0.24 / 0.29 each |
| control resistor, input sinks, Widlar resistors | -0.99, -0.21, -0.60 % per % | under 0.2 % | under 0.1 |

The sizes now: every pb_exp unit (xdiode_pbexp, xpout, xpdac, xptat_source, xcounter1/2) pfet W 24 L 12, the same W/L
and Vsg as W 4 L 2 (build/gmid/pfet_01v8.csv); the nptat pair and the nb_dac line nfet W 8 L 16; the Widlar PMOS mirror
W 16 L 8; the second Widlar pair four fingers against 32; the tail mirror eight a side; the slope DAC's units W 4 L 8;
trimdac's reference pair W 16 L 8 and its sink W 8 L 16; the gain cell twelve input, copy and sum fingers. Headroom
stays positive at the crossings (bias_headroom and expgen_headroom: 126 / 172 mV least in bias, 79 / 55 mV least in
expgen at ss_lowrc / ff_highrc, the slope DAC's output units least at ff_highrc); the lines match within -1.13 to
+0.47 % (bias_lines at tt and the four crossings); a control step settles in 3.55 / 4.18 us at tt, 4.45 / 4.92 us at
ss_hot and 3.56 / 3.88 us at ff_hot (expgen_step).

Resistors at the kit's widths (design review, R20): expgen's 81 res_high_po units went from W 0.5 to W 0.69 and
bias's from W 1 to W 1.41 (the UT/R resistors) and W 0.69 (the vcmref divider), each length chosen from a fit of the
kit's model at tt and 27 C, R = s(W) L + h(W) (s = 651.75 / 459.95 / 317.22 / 224.91 Ohm per um and h = 700.5 / 523.5
/ 378.2 / 276.9 Ohm at W 0.5 / 0.69 / 1 / 1.41), so that each unit keeps its resistance; the contact head, which does
not scale with L, has its own temperature coefficient. On the first sizes the slope moved from 50.52 / 50.52 / 50.78
to 50.52 / 50.54 / 50.82 dB/V at -20 / 27 / 85 C (expgen_slope, tt): the widths alone needed no retuning of the
scaling chains; the retuning below is for the resized mirrors and gain cell. A pytest (tests/test_kit_widths.py)
fails on any res_high_po in ip/ at another width.

The temperature curve moved with the sizes, and was set again (expgen_slope, nominal die, 1.8 V; -20 / 85 C
against 27 C):

| attempt | tt | ss | ff |
|---|---|---|---|
| first sizes, gain cell 8 fingers, n-diffusion 42.0 | -0.03 / +0.55 | | |
| mirrors enlarged, gain cell 8 fingers, n-diffusion 42.0 | -0.65 / +1.07 | -1.00 / +1.95 | -0.31 / -0.77 |
| gain cell 16 fingers, n-diffusion 45.6 (first mirror sizes) | +0.89 / +0.35 | +0.20 / +1.76 | +1.54 / -3.10 |
| gain cell 12 fingers, n-diffusion 44.2 (kept) | +0.13 / +0.96 | -0.38 / +2.09 | +0.58 / -1.64 |

More input fingers lower the input diodes' density against the output pairs', which tilts the curve up when cold
and down when hot at every process; the n-diffusion tilts it the other way. In the macro the core adds its own tilt:
the nominal die trimmed at 27 C and 1.8 V reads 40.64 dB of range there and 40.33 dB at -20 C and 1.7 V (tt), 41.17
and 40.71 dB on the ss process at -20 C, 41.10 and 40.91 dB on the ff process at 85 C (trim bench, schematic). Every
knob tilts the three processes together, so the fall at the cold end is not gone: the slope-drift line of the plan
(0 to +3 %) stays open (signoff/pending).

Twenty mismatched dies at tt (the held_codes rows' dies, trim bench, schematic, trimmed with the 40.45 dB floor of
the last revision, `signoff sim signoff/emevga.toml trim --corner tt --samples 20 --at temp=-20 --at vdd=1.7
--schematic`): slope codes 6 to 9 (4 to 11 before), kept ranges 40.60 to 41.39 dB, law error at 27 C 0.38 to 0.86
dB; at -20 C and 1.7 V 40.18 to 41.17 dB of range and 0.50 to 1.11 dB of law error. The range fell 0.04 to 0.13 dB
at code 6, 0.22 to 0.34 dB at code 7, 0.44 to 0.51 dB at code 8 and 0.38 dB at code 9. The tester's floor follows
from it (python/emevga/trim.py): 40 dB + 0.55 dB of cold allowance (0.51 dB rounded up for the dies that a higher
floor moves up a code) + 2 x 0.05 dB of tester repeatability (two readings a range) = 40.65 dB. A pytest die read
with seeded +-0.05 dB noise on every gain keeps a pair whose noise-free range clears 40.55 dB, and one whose
noise-free range stays 0.11 dB under the floor is rejected.

With the 40.65 dB floor, in the sign-off run (held bench, extracted core and cmfb): the twenty dies read 40.36 to
41.36 dB of range and 0.49 to 1.49 dB of law error at -20 C and 1.7 V (held_codes_range and held_codes_law, met);
gain_range 40.71 dB least (ss_cold); the law after trim 0.93 dB at tt and 0.93 dB worst over the ten dies at 27 C,
met by 0.07 dB, thinner than before (0.66 and 0.87 dB), since the higher floor takes dies a slope code up; the law
with the codes held over the grid 1.70 dB worst (tt, 85 C, 1.7 V). Thirty dies at tt, 27 C and 1.8 V (trim bench,
seed 2027, outside CI, extracted core and cmfb, before the level buffer's tail went to six units): law error mean
0.668 dB, sigma 0.126 dB, worst 0.859 dB, slope codes 6 to 9, kept ranges 40.70 to 41.44 dB; capability
(1 - mean) / (3 sigma) = 0.88, against 0.98 with the 40.45 dB floor and the aim of 1.33 (listed, law_capability).
The fallback, a floor that follows the slope code's cold fall (40.25 dB at code 6 and 0.2 dB more a code, in a
scratch copy of the tester), on the same thirty dies: mean 0.576 dB, sigma 0.145 dB, worst 0.842 dB, codes 5 to 9,
capability 0.97; on the held rows' twenty dies at -20 C and 1.7 V it read 40.02 dB of range least and 1.20 dB of law
error worst: the law gains 0.09 dB of mean, the cold range keeps 0.02 dB of margin where the fixed floor keeps 0.36 dB.
It is not adopted.

## Layout of the core and its CMFB

layout/core.py draws both cells into one GDS (`make layout`); doc/layout.png is rendered from it by layout/png.py.
The input pair is 16 units of two fingers placed A B B A four times; the quads are four rows of eight fingers on
shared diffusion, cascode and cross fingers alternating, the rows forward, reversed and shifted so that every quad
device has its centroid at the array centre; tails and PMOS sources are drain-sharing pairs A B B A; load and
degeneration units are A B B A with a dummy at each end (tied to vss). NMOS groups and resistors sit in p+ tap rings,
PMOS in n-wells with n+ rings. Wiring runs met1 stubs to met2 tracks to met3 trunks, with equal track lengths on
matched nets; every port is labelled on met3. Every matched MOS row has a dummy finger at both ends (design review,
R21), and each row's pattern is mirrored so that each side takes one edge: tails pnnp x 5 + nppn x 5, the input pair
abba abba baab baab, the PMOS sources pnnp x 2 + nppn x 2, each quad row's end fingers one of each side (dummies with
gate and source on vss, sharing the end drain), the CMFB's sense pairs, tails, turn mirror, sense loads and pgate
mirror. A dummy's gate and outer side on the ring's supply run in met1 straight onto the ring. Areas: core 36315 um2
(236.8 x 153.3 um; 30665 without dummies, most of the rise the quad rows' two L 20 fingers), cmfb 8659 um2 (7775);
extracted wiring 1702 fF and 736 fF. `signoff run signoff/core.toml`: DRC clean in Magic and KLayout, LVS matched
(198 and 61 devices), the coreloop row met at 78.1 deg least (79.5 without dummies: the dummies' drain capacitance on
outp and outn), and the planted fault (a cross finger's drain on the same-side output) caught by LVS. The offset
bench at tt on the extracted core reads 0.99 mV sigma at the input over 30 samples (1.07 without dummies; the draws
differ once the device count changes, and a 30-sample sigma is good to about 13 %); the function bench is unchanged
(0.212 dB, 3.27 / 4.23 us). Edge effects themselves (diffusion length, well proximity) are not in the models, so the
offset bench can only show that nothing got worse. Left as drawn: the CMFB's gain-stage row (xgain1-8) has no
dummies, since it is not a matched row, and the pgate mirror's diode (xrefdiode) sits at its row's end beside a
dummy rather than at the centre of its 1:8 mirror, which sets the CMFB stage's bias current, not a differential
path.

Design failures:

- Tap contacts at the ring corners overlapped (mcon.2, ct.2): the row and column cut arrays both ran into the corner.
  The cuts now start inside the corner.
- Gate and resistor contact pads were cut where the met1 stub to a track narrowed to 1 um (met1.4). The full pad is
  drawn first, then the narrow stub.
- The degeneration resistors sat 0.5 um from the input pair's n+ diffusion, under the 0.525 um rule. Every resistor
  group has 2 um of clearance.
- Magic read the first tap contact 0.3 um from a ring corner as bare tap (licon.1); column contacts start 0.8 um in.
- The rpm around the 0.69 um nulling resistor was narrower than 1.27 um (rpm.1a); it is widened to 1.27 um.
- With the dummies, a vss track added below each quad row moved the tap ring 0.6 um further from the 24.5 um wide
  diffusion, and Magic found 36 LU.2 errors (n-diffusion over 15 um from a p-tap) in the middle of every quad
  source/drain strip. The dummies' gate and outer side now run in met1 onto the ring, and the extra tracks are gone.

## Layout of expgen and trimdac

Every block script (layout/core.py, expgen.py, trimdac.py) imports one module of drawing primitives,
layout/draw.py: finger rows, resistor rows and series chains of res_high_po and n-diffusion units, MIM capacitors,
guard rings, met2 tracks and met3 trunks. Trunk columns are shared by nets whose spans do not overlap, and a net with
tracks on both sides of a block is bridged in met4 at one of its own tracks' heights, clear of the capacitors. With
the shared columns the core is 34981 um2 and the cmfb 8350 um2 (36315 and 8659 before).

expgen (79763 um2, 217 x 368 um) stands in two columns of rows in guard rings. Its matching:

- The exponential pair and its reference side (xexp_c, xexp_r, xref, eight W 20 L 1 fingers each) are one strip on
  the common source, two fingers to a drain in the order c r ref ref r c c r ref ref r c, so every device's centroid
  is the strip's centre and each exponential side takes one edge. Dummies sit on their own diffusion at both ends
  because the strip ends on exp_source.
- The scaling chains are one row: exp and ref units alternate through the res_high_po, n-diffusion and res_high_po
  runs, with a dummy at both ends of the row and of the n-diffusion run. Their ratio sets the slope, and the two
  kinds' ratio sets its temperature curve. Each chain's inner nodes are strapped in met2 lanes beyond the unit heads,
  so only the gates, the taps and scale_common take tracks.
- The steering resistor's halves stand side by side between dummies, level_hold at their common head.
- The long units are two rows in one ring. The control, input and sum units (12, 9 and 18) are interleaved
  symmetrically about the row's centre, and the pivot and level dividers alternate unit by unit. R_0 and gain_top
  close the second row, and a dummy ends each row.
- Mirrors are interleaved or drain-sharing pairs mirrored about their centre with a dummy at each end. This covers
  the exponential mirror, the holding amplifiers' and buffer's pairs and loads, the intercept, replica and scale
  mirrors, the tail and slope-trim mirrors, and the gain cell's input, copy and sum fingers. The gain cell's three
  rows are rotated so each group has its centroid on the array's centre, and they sit in one n-well on gain_top.
  The gain cell's ref and exp fingers share a second n-well on gain_tail.
- Left imperfect: the gain_tail pair has five fingers a side, so its centroids fall at 4.4 and 4.6 fingers on a
  row of ten. The slope mirror's fifth output finger sits at a row end, the nptat diode and tail sink are a
  two-finger row with separate dummies, and the nb finger row is not symmetric.
- The three 1 pF MIM capacitors sit over the long units' bodies, their bottom plates on vss.

trimdac (10436 um2, 122 x 85 um) puts its 46 word units and 10 reference diodes (W 1 L 8) in one array of seven
rows of eight, with a vss dummy at each row's end. Positions that are point-symmetric about the array's centre
belong to one group, so every group's centroid is on the centre. The exceptions are the two 1-unit bits, which
share the pair nearest it (6.2 um off). The groups are interleaved over the rows. Each unit's two switches sit in a
slot beside its drain in the same row and reach it in met2 over a micron. Separate switch rings would have needed
a met2 track per unit across every row, about 14000 um2 in all. The reference pair (xref_diode, xref_source) is
drawn A B B A as two W 8 fingers each, with dummies on their own diffusion.

Neither schematic held wire-load estimates of its own. The estimates in ip/emevga.spice on vc, vr, itrim_i and
itrim_s stay: they stand for the wires between the blocks, which the top cell will draw.

What extraction added (capacitance only, `signoff run signoff/expgen.toml`, the extracted netlist's wiring
capacitors summed per net):

| net | fF | largest couplings (fF) |
|---|---|---|
| vc | 45.3 | exp_drain 10.7, vr 8.8, vdd 6.5 |
| vr | 59.3 | wid_source 12.1, ref_drain 11.8, vc 8.8 |
| exp_source | 69.6 | exp_gate 17.8, exp_c_drain 14.3, exp_r_drain 9.6 |
| exp_tap | 98.3 | vss 38.5, vdd 10.9, ref_tap 9.3 |
| ref_tap | 48.2 | exp_tap 9.3, scale_common 8.8, vdd 8.7 |
| exp_gate | 155.7 | ref_gate 53.0, exp_source 17.8, vss 17.6 |
| ref_gate | 140.2 | exp_gate 53.0, level_low 19.4, vss 16.6 |
| gain_in / gain_sum | 260.6 / 264.9 | gain_top 108 / 112, each other 91.7 |

expgen's wiring is 5075 fF in all, and trimdac's 1831 fF. exp_tap carries twice ref_tap's capacitance because its
wire crosses the block and is bridged in met4. Against the quads' gates on vc and vr (about 40 pF each) the wiring
is a tenth of a percent. The law does not move at DC. The expgen block bench at tt reads 51.056 dB/V on the
schematic and 51.0555 dB/V extracted, with the same gains at 0.3 and 1.1 V (-47.716 and -6.444 dB). The
function bench at tt (`signoff sim signoff/emevga.toml func --corner tt`) reads the same five gains to 0.001 dB with
expgen and trimdac extracted (-6.4327, 4.316, 14.588, 24.542, 35.005 dB). A control step settles in 3.875 / 4.44 us,
against 3.79 / 4.355 us with both from their schematics. The wiring on the gain cell's nodes and the pair's gates
slows the control path.

The macro's rows with the four blocks extracted (signoff run of signoff/emevga.toml), against the previous
revision's run (core and cmfb extracted, drawn before the shared trunk columns), worst figures:

| row | before | now |
|---|---|---|
| gain_range (dB) | 40.706 | 40.708 |
| law_after_trim / law_after_trim_mc (dB) | 0.926 / 0.931 | 0.925 / 0.917 |
| law_over_pvt (dB) | 1.697 | 1.701 |
| bw_max_gain (MHz) | 3.913 | 3.974 |
| cmfb_pm / buffer_pm (deg) | 81.9 / 55.4 | 82.1 / 59.4 |
| startup / startup_gain (us) | 8.63 / 12.64 | 8.96 / 13.11 |
| held_codes_range / held_codes_law (dB) | 40.36 / 1.49 | 40.52 / 1.40 |
| model_agree (dB) | 0.369 | 0.370 |

The mismatch rows draw other dies once the device count changes (the dummies), so their figures move by more
than the extraction does. The buffer loop's least margin, at ff_cold and 0.3 V, rose by 4 degrees; the cause was not
looked into. On the twenty held dies the range falls 0.12 to 0.55 dB from 27 C and 1.8 V to -20 C and 1.7 V
(codes 6 to 9). The largest, 0.549 dB, now takes all of the 0.55 dB cold allowance in the tester's floor (40.65
dB), so a die kept just at the floor would read 40.10 dB in the cold. The twenty read 40.52 dB least.

Design failures:

- A gate of L 8 or L 12 had its contact row 0.015 / 0.005 um outside the gate's met1 (met1.4: 152 KLayout and 760
  Magic errors on trimdac, 624 on expgen). Mos spread the contacts over the li, which is wider than the met1. The
  contacts now stay 0.03 inside the met1.
- expgen's nb finger row was drawn with 16 fingers where the schematic has 6 + 2, and LVS read W 12 / 4 against
  6 / 2. It now has four shared drains.
- The n-diffusion units' met1 contacts were 0.17 apart (mcon.2 wants 0.19), and then three came within 0.005 of
  the metal's edge. There are now two contacts 0.19 apart, 0.1 inside the head.
- The met2 straps between resistor units ended at the heads' edge, leaving the end via1 0.055 inside (met2.5). They
  now run 0.1 past the outer heads.
- The first expgen that passed DRC and LVS was 114061 um2. Shared trunk columns with met4 bridges inside the block
  brought it to 91.6k, both long-unit rows in one ring with the narrow rows beside them to 82.5k, and the MIM
  capacitors over the long units' bodies to 79.8k. The macro's budget in the architecture, 0.1 mm2, is now taken by
  the four drawn blocks alone (0.134 mm2), before outstage and bias. This is listed in signoff/pending
  (macro_area).

## Simulation time and the planted circuit faults

With expgen and trimdac extracted, the macro's sign-off run took 36.5 minutes on 8 cores (spec 28.3, faults 8.2),
against about 19 before. The trim and model benches spend their time in operating points. ngspice starts each one
from its junction guesses, and on the macro that takes about a thousand Newton iterations through dynamic gmin
stepping. Nine AC points at tt took 9238 iterations, and extraction made each about a quarter dearer (more devices
with the dummies, more equations). Options did not help: noopiter, itl1, gminfactor, source stepping, rshunt and KLU
were all as slow or slower, and an operating point by transient (optran) settled on wrong points.

Both benches now take the die's own operating point as the deck's nodesets and load the deck again. The header
seeds the mismatch, so it is the same die, and the benches check that no node moved more than 0.1 mV between the two
loads. The trim bench does this at 27 C and 1.8 V, and again at the run's own temperature and supply before the held
law. Nodesets alone stopped Newton early, with gains up to 0.012 dB off at reltol 1e-3, so the operating points are
converged at reltol 1e-5. The model bench's transfer transients keep the default tolerance. The nine points then take
84 iterations and read the cold-start gains to 1e-5 dB. A trim run at ss_cold reads the same figures in 35 to 59 s
instead of 129 to 199 s (one range differs in the fourth decimal), and the model bench's figures move by 1e-4 dB at
most. pytest test_ngspice covers the node voltages of a divider and the reload check.

A design failure: the two circuit faults were no longer caught. Each was a patch to ip/expgen.spice or
ip/trimdac.spice, and once those blocks were simulated from their layout, a schematic slip only reached LVS, in
another configuration. Each fault now patches the schematic and the layout that follows it, so LVS still matches
and the macro's rows simulate the slip. The layout is drawn again in the fault's copy. The slope fault's patch keeps trimdac's track plan as
intended, because a row that lost its itrim_s track would no longer mirror its partner row.

## The model judged off its fit points

The Verilog-A model's law was fitted at 0.2 to 1.2 V in 0.1 V steps, so model_agree read the fit's own residual at
its five points (design review, R18). The fit now reads 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.3 and 1.4 V at mid codes and
0.4 and 1.0 V at codes 8/8, 24/8, 16/4 and 16/12, by bounded least squares (scipy.optimize.least_squares); model_agree
judges 0.3, 0.5, 0.7, 0.9 and 1.1 V at mid codes and at the code pairs 1/1 and 30/14, none of them fitted (the fit
raises if a judged point is among its points). The model gained an input stage, vin_sat tanh(vd / vin_sat), sized
from the transistors' input 1 dB compression at 0.3 V: 454 mVpp at tt (model 452), 387 at ss_cold (385), 533 at
ff_hot (530) (model bench, extracted core and cmfb). A planted fault (tests/faults/model_bend_between_fit_points.patch,
a 1 dB bump at 0.5 V that is zero at 0.4 and 0.6 V) leaves the fit and the trim-reach rows as they were and reads
1.09 dB against model_agree's 0.5 dB at tt (caught).

Design failure: the first judged run read 0.448 dB at codes 1/1 and 0.9 V against 0.179 dB at mid codes. The slope
step had been fitted from 0.3 and 1.1 V at 16/12, and 1.1 V sits in the ceiling's knee, so the step read 2.02 % a
code where the code moves the slope 1.87 to 1.93 %; and the intercept code also moves the slope (+1.7 % at ci 1,
-1.0 % at ci 30). The coded points moved under the knee (0.4 and 1.0 V) and the law gained a slope_icpt_step term:
0.25 dB at 1/1 at tt. The knee parameter still ends on its upper bound at tt and ff_hot.

## Start-up on ramped references

The start-up bench ramps vdd, vref (through 100 Ohm) and the PTAT current together over 5 us, then again with the
PTAT ramp 10 us late, and prints beside the common modes the time until the gain at 1 MHz (and Vc - Vr) is within
0.5 dB of the operating point's; the own row startup_gain holds it to 20 us at vctrl 0.3 and 1.1 V. The macro comes
up in both cases at every corner run. Design failure: at ss_cold and 0.3 V the gain took 22.3 us (row missed). The
level buffer that holds the midpoint of vc and vr can pull its output up with no more than its tail current, two nb
units (4 to 5 uA at ss_cold), into about 80 pF of quad gates: its output climbed 60 mV/us while the core's output
common mode sat near 0.27 V. Six nb units (15 uA, 18 uW more) bring it to 12.6 us at ss_cold and 8.8 us at ff_cold
(startup bench, extracted core and cmfb); the level loop's phase margin rose from 105.7 to 132.2 deg at tt.

## Crossings

Each block's shortest benches ran once at ss and -20 C at 1.7 V (ss_cold) and 1.9 V, ff and 85 C at 1.7 V, and the
passives against the transistors (ss_lowrc: ss, 1.7 V, -20 C with the low resistor and capacitor corner; ff_highrc:
ff, 1.9 V, 85 C with the high one); the last two are corners of bench/blocks/blocks.toml, the supply crossings ran
with `--at vdd=`. The tables above carry their columns. What the crossings showed: no loop rings and no block stops
working. Three cases failed a block's rule there and were mended, each kept as a column of its block's table: the
outstage gain reached 13.67 / 16.07 dB at ss_lowrc / ff_highrc (now 14.81 / 15.23 dB; 15.02 and 15.10 dB at ff_hot
1.7 V and ss_cold 1.9 V), the CMFB's unity-gain frequency was 0.60 of the core CM pole at ff_highrc (now 0.44; 0.16
and 0.13 at the supply crossings, with 90.0 and 99.1 deg), and a holding amplifier's follower kept 48 mV at ss_lowrc
(now 59.0 mV). At ff_hot and 1.7 V the gain-cell tail keeps 51.0 mV and the control step settles in 3.03 / 3.64 us.
The macro's own rows were not run at the crossings.

After the dummy fingers, the mirror resizing and the kit widths, the shortest benches ran again at the four
crossings (schematic): bias_lines (lines within -1.13 to +0.47 %), bias_headroom and expgen_headroom (126 and 55 mV
least), expgen_law (slope 49.7 to 51.8 dB/V, slope step 1.77 to 1.98 % a code), trimdac_codes (intercept step 0.448
to 0.510 dB), outstage_ac (14.70 to 15.23 dB), core_ac (bandwidth at the ceiling 1.74 to 5.50 MHz; 1.74 MHz at
ff_highrc, with the macro's bandwidth row judged on the extracted core at the locked corners) and cmfb_loop (90.2 to
100.8 deg); no block stopped working and none needed mending. The macro's rows were again run at the locked corners
only.

With core, cmfb, expgen and trimdac extracted, the macro's rows ran once at the four crossings (bench/crossings/,
`signoff sim bench/crossings/emevga.toml` with every bench of the macro, `--samples 0`, so the mismatch rows
law_after_trim_mc, offset_in and the held-code rows were left out). ss_cold_hv is ss, -20 C and 1.9 V, ff_hot_lv is
ff, 85 C and 1.7 V, and ss_lowrc and ff_highrc are as above. Every binding row and every own row was met:

| row | worst at the crossings | where |
|---|---|---|
| gain_range | 40.333 dB | ss_lowrc |
| law_after_trim | 0.607 dB | ss_cold_hv (27 C, 1.8 V) |
| law_over_pvt | 1.656 dB | ss_cold_hv (85 C, 1.7 V) |
| bw_max_gain | 3.70 MHz | ff_highrc |
| p1db_max_gain | 1666 mVpp | ss_lowrc |
| cmfb_pm / buffer_pm | 83.5 / 58.5 deg | ff_hot_lv / ss_lowrc |
| power_tt (run at the crossings too) | 0.870 mW | ff_highrc |
| function_tt / function_corners | 0.398 dB / 0.896 to 0.905 V | ff_highrc / ss_lowrc |
| startup / startup_gain | 8.56 / 12.8 us | ss_cold_hv |
| model_agree | 0.459 dB | ff_highrc |
| trim_reach_slope / trim_reach_intercept | 50.10 to 52.54 dB/V / -3.41 to -0.08 dB | |

The stretch row db_linear_range read 43.75 to 55 dB, under 50 dB at ss_lowrc only, as at ss_hot. The thinnest margin
is model_agree at ff_highrc (0.04 dB). The drawn blocks' own rows ran at the same crossings on their extraction
(bench/crossings/core.toml, expgen.toml, trimdac.toml): core_cmfb_pm 80.7 deg least (ff_hot_lv), expgen_slope 49.72
to 51.80 dB/V, and every DAC step within 0.019 LSB of its unit. No block needed mending.
