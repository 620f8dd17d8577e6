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
nb_out is mirrored from the pb_out diode itself. vcmref is a divider of nine equal res_high_po units, two between
vcmref and vref (k = 2/9).

The lines that set the gain law's slope (pb_exp and nb_dac) are UT/R of res_high_po rather than copies of iptat: two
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
  cascodes went, nb_out comes from the pb_out diode, and the outstage builds its own ratio.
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
compared in an NMOS turn mirror, an NMOS common-source stage with a 20 uA PMOS load driving vcmfb, and a 3.2 pF MIM
Miller capacitor with a 12 kOhm series resistor. Unchanged in this revision; its load, the core, has twice the PMOS
source width.

Loop figures (bench/blocks/cmfb_loop.sp, schematic, Tian probe at vcmfb over five control points):

| | tt | ss_cold | ss_hot | ff_cold | ff_hot | x19 | x17 | lrc | hrc |
|---|---|---|---|---|---|---|---|---|---|
| least phase margin (deg) | 82.8 | 88.0 | 86.2 | 81.1 | 75.5 | 87.5 | 77.3 | 81.9 | 81.7 |
| unity-gain frequency (MHz) | 2.51 | 2.26 | 2.77 | 1.91 | 2.61 | 2.17 | 2.70 | 1.73 | 3.45 |
| core CM pole (MHz) | 10.6 | 12.5 | 8.53 | 13.5 | 7.51 | 10.5 | 10.4 | 18.6 | 5.23 |
| UGF over the CM pole | 0.23 | 0.18 | 0.31 | 0.14 | 0.33 | 0.20 | 0.25 | 0.09 | 0.60 |

In the macro (cmfb bench, extracted core and cmfb) the margin is 67.7 to 80.4 deg, and on core and cmfb alone
(coreloop bench, signoff/core.toml) 64.4 to 80.5 deg. At the ff_highrc crossing the unity-gain frequency is 0.60 of
the CM pole, over the 0.45 rule, with 81.7 deg of margin: listed. The output CM error with +-60 mV a side is under
0.6 mV (cmfb_swing) and the loop settles 5.7 to 6.8 us after a supply ramp (cmfb_startup).

Headroom at balance is 0.18 V or more for every device at the corners and crossings; the least is the sense load,
0.184 V at ff_hot and 1.7 V (bench/blocks/core_op.sp).

Design failures:

- The first loop oscillated (UGF 18 MHz, -47 deg): high sense gm through a plain mirror, a core CM gain of 7.7 and
  1.8 pF. The 1:4 copies and 3.2 pF brought it to the figures above.
- Degenerated sense pairs (split tails) turned tail mismatch into 23 mV sigma of CM error; dropped.
- A fixed CM error of 6 to 9 mV came from the copies' drains sitting at 1.1 V and 0.55 V; the NMOS gain stage now
  holds the compare node near the turn diode (0.3 to 0.6 mV left).
- Phase margin 48 deg with L 4 sense loads (a pole near 13 MHz); L 2 loads fixed it.

## outstage

Source-degenerated nfet_01v8 pair (W 12 as 2 x 6, L 0.35, 25 uA a side, gm/ID 18.4), one 2.17 kOhm res_high_po unit
between the sources, ten 21.7 kOhm units a side as loads to vref (I R_L = 0.53 V at tt). The PMOS sources and the NMOS
tails are both mirrored inside the block from one nb unit, so the output common mode depends only on a local ratio:
30 mismatch samples give 3.47 mV sigma of output CM. The block does not use its pb pin. Unchanged in this revision.

Figures (bench/blocks/outstage_ac.sp, outstage_p1db.sp; 0.5 pF a side, 60 kOhm source a side; schematic):

| | tt | ss_cold | ss_hot | ff_cold | ff_hot | x19 | x17 | lrc | hrc |
|---|---|---|---|---|---|---|---|---|---|
| gain (dB) | 15.07 | 15.20 | 15.79 | 14.11 | 14.70 | 15.37 | 14.58 | 13.67 | 16.07 |
| -3 dB bandwidth (MHz) | 12.94 | 11.72 | 11.34 | 15.03 | 14.55 | 11.78 | 14.46 | 15.15 | 11.33 |
| output 1 dB compression (mVpp diff) | 1638 | 1531 | 1849 | 1226 | 1550 | | | | |
| output CM (V) | 0.9011 | 0.9040 | 0.8989 | 0.9021 | 0.8985 | 0.9031 | 0.8993 | 0.9041 | 0.8942 |
| power (mW) | 0.111 | 0.085 | 0.123 | 0.100 | 0.143 | 0.099 | 0.124 | 0.085 | 0.143 |

Headroom at the peak of a 54 mV differential input (535 to 658 mVpp out), Vds - Vdsat in V
(bench/blocks/outstage_headroom.sp):

| device | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| input pair | 0.371 | 0.282 | 0.323 | 0.237 |
| tail | 0.204 | 0.180 | 0.268 | 0.245 |
| PMOS source | 0.508 | 0.443 | 0.726 | 0.662 |
| PMOS mirror unit | 0.900 | 0.870 | 1.126 | 1.096 |
| NMOS reference diode | 0.379 | 0.194 | 0.388 | 0.225 |
| nb unit | 0.281 | 0.306 | 0.504 | 0.534 |

Near the block's own compression (250 mV in, 1.5 to 2.0 Vpp out) the pair's margin goes to -0.005, -0.118, +0.008 and
-0.115 V at ss_cold, ss_hot, ff_cold and ff_hot: the pair leaving saturation is what compresses it.

Design failures:

- Gain short. The first cut gave 13.9 to 14.2 dB: body effect (gmb about 19 % of gm) and the pair's output conductance
  (about -0.6 dB) had not been counted. The pair was narrowed and the resistor units set so that R_L / R_deg = 10.
- Bandwidth set by the input. A W 24 pair gave 11.9 MHz at tt, limited by the 60 kOhm core output against the pair's
  input capacitance; W 12 gives 12.9 MHz (37 fF a side at 1 MHz).
- Output CM offset from the tails' drain voltage. Without a drain resistor on the local NMOS reference the output CM sat
  3.4 to 8.6 mV high (tails at 0.30 to 0.40 V, their diode at 0.64 V). 30 kOhm over-corrected (-8.6 mV at ss_hot);
  22 kOhm gives -1.7 to +3.9 mV.

Open: the gain spreads -0.96 / +0.72 dB over the corners (target +-0.5 dB), mostly the resistor corner through the
light degeneration that I R_L <= 0.6 V allows ((gm + gmb) R_S = 0.59); it also rises about 0.6 dB from -20 to 85 C at a
fixed process, which enters the law over temperature.
At the passives-against-transistors crossings the gain reaches 13.67 and 16.07 dB, widening the open spread.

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
| x at 0.3 / 0.7 / 1.1 V | 0.0041 / 0.046 / 0.47 | 0.0047 / 0.049 / 0.45 | 0.0040 / 0.043 / 0.44 | 0.0038 / 0.048 / 0.51 | 0.0035 / 0.041 / 0.47 | 0.0041 / 0.044 / 0.41 | 0.0040 / 0.046 / 0.53 |
| Vc - Vr at 0.3 / 1.1 V (mV) | 1.60 / 166 | 1.40 / 125 | 2.09 / 201 | 1.14 / 141 | 1.84 / 215 | 1.22 / 115 | 2.08 / 236 |
| slope of 20 log x (dB/V) | 51.1 | 49.4 | 50.3 | 52.9 | 52.5 | 49.9 | 52.4 |
| curvature (dB) | 0.43 | 0.44 | 0.36 | 0.56 | 0.32 | 0.50 | 0.44 |
| intercept step (dB a code) | 0.486 | 0.469 | 0.480 | 0.492 | 0.499 | 0.453 | 0.517 |
| slope step (% a code) | 1.95 | 2.02 | 1.92 | 1.98 | 1.85 | 1.97 | 1.93 |
| expgen / trimdac power (uW) | 82.7 / 18.7 | 61.7 / 13.4 | 83.1 / 18.0 | 84.5 / 20.1 | 112.1 / 26.7 | 73.1 / 17.5 | 95.7 / 20.7 |

In the macro (trim bench, extracted core and cmfb) the untrimmed slope is 51.4 dB/V at tt, 49.9 at ss and 53.1 at
ff, and 48.2 to 53.8 dB/V over the ten dies, inside the 44.6 to 58.1 dB/V that leaves a code to spare; the codes
found are 18/7 (tt), 15/9 (ss) and 21/6 (ff), and 13 to 19 / 5 to 11 over the ten dies. The full codes reach
-7.9 / +7.2 dB and -15.8 / +13.3 % of slope at tt (bench/blocks/trimdac_codes.sp); the slope codes move the gain
at the pivot by 0.06 dB or less.

Headroom, Vds - Vdsat in V, least over vctrl 0.3, 0.7 and 1.1 V (bench/blocks/expgen_headroom.sp, schematic):
every device keeps at least 52 mV at ss_cold, ss_hot, ff_cold and ff_hot. The least are the gain-cell tail at 1.1 V
(52 mV, ff_hot; 64 mV, ss_hot), the reference side of the exponential pair at 0.3 V (62 mV, ff_hot), the holding
amplifiers' followers at 0.3 V (66 mV, ss_cold) and their tails (84 mV). At the crossings the least are the
follower at ss_lowrc (48 mV, listed), the gain-cell tail at ff_hot and 1.7 V (50 mV) and the reference side at
ff_hot and 1.7 V (70 mV). The room above vc at 1.1 V is 0.34 V at ss_hot and 1.7 V (0.35 V at ff_hot and 1.7 V).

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
  With codes held the slope ends at -0.4 / +1.1 % of its 27 C value at -20 / 85 C at tt, -1.0 / +1.7 % at ss and
  +0.1 / -0.3 % at ff: the cold end and ff's hot end stay outside the 0 to +3 % budget, listed. gain_range holds
  (40.13 dB worst, ff_cold, signoff run); with the codes held the ff process reads 40.00 dB at -20 C and
  1.7 V, a law_over_pvt grid point of the trim bench (listed under slope_drift).
- The gain settled 6.5 us after a control step with a gain cell of W 40 L 8 (21 gates on its input nodes); W 30 L 6
  settles in 4.7 / 4.8 us at tt (func bench, extracted core and cmfb) and 3.8 to 5.8 us over the corners; L 4 settled
  faster but cost 2 % of slope at ff_hot.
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
of Vc - Vr = A exp(k vctrl) + b through 0.3, 0.5 and 0.7 V. Over 30 seeds at tt, as a share of x at -5 dB at the tt
ceiling (0.0047): quads 3.8 % sigma (71 uV), generator 1.8 % sigma about a systematic -10 % (the law's bow, which
the trim centres), together 4.0 % sigma, against the 6 % budget. The same seeds gave 6.2 % with the netlist's earlier
device order (mismatch draws follow the netlist order); a run of one quad half at the quads' bias gives 0.12 mV sigma
(30 seeds), 4.4 % for two quads averaged. The ten-die row is met at 0.39 to 0.76 dB (signoff run). At three sigma the floor
(12 to 19 %) does not fit beside the slope residue in the 1 dB budget: listed.

## The law over temperature and supply

With codes held (law sweeps of the macro at mid codes, schematic): the gain at 0.7 V moves -0.2 / -0.2 dB at -20 / 85 C
at tt, -0.45 / -0.60 dB at ss and +0.03 / +0.08 dB at ff; the slope as above; the supply moves the slope -0.23 / +0.19 %
at 1.7 / 1.9 V. In the sign-off run the law error with codes held is 0.34 to 1.50 dB (law_over_pvt, extracted core
and cmfb), worst at 85 C and 1.7 V on the ss process.

## Layout of the core and its CMFB

layout/core.py draws both cells into one GDS (`make layout`); doc/layout.png is rendered from it by layout/png.py.
The input pair is 16 units of two fingers placed A B B A four times; the quads are four rows of eight fingers on
shared diffusion, cascode and cross fingers alternating, the rows forward, reversed and shifted so that every quad
device has its centroid at the array centre; tails and PMOS sources are drain-sharing pairs A B B A; load and
degeneration units are A B B A with a dummy at each end (tied to vss). NMOS groups and resistors sit in p+ tap rings,
PMOS in n-wells with n+ rings. Wiring runs met1 stubs to met2 tracks to met3 trunks, with equal track lengths on
matched nets; every port is labelled on met3. Areas: core 30665 um2, cmfb 5680 um2; extracted wiring 1543 fF and
562 fF. `signoff run signoff/core.toml`: DRC clean in Magic and KLayout, LVS matched (184 and 50 devices), the
coreloop row met at 64.4 deg or more, and the planted fault (a cross finger's drain on the same-side output) caught
by LVS. The MOS arrays carry no dummy fingers; extraction puts 77 fF between dp and dn and about 260 fF of wiring on
each core output, which the macro rows now include.

Design failures:

- Tap contacts at the ring corners overlapped (mcon.2, ct.2): the row and column cut arrays both ran into the corner.
  The cuts now start inside the corner.
- Gate and resistor contact pads were cut where the met1 stub to a track narrowed to 1 um (met1.4). The full pad is
  drawn first, then the narrow stub.
- The degeneration resistors sat 0.5 um from the input pair's n+ diffusion, under the 0.525 um rule. Every resistor
  group has 2 um of clearance.
- Magic read the first tap contact 0.3 um from a ring corner as bare tap (licon.1); column contacts start 0.8 um in.
- The rpm around the 0.69 um nulling resistor was narrower than 1.27 um (rpm.1a); it is widened to 1.27 um.

## Crossings

Each block's shortest benches ran once at ss and -20 C at 1.7 V (ss_cold) and 1.9 V, ff and 85 C at 1.7 V, and the
passives against the transistors (ss_lowrc: ss, 1.7 V, -20 C with the low resistor and capacitor corner; ff_highrc:
ff, 1.9 V, 85 C with the high one); the last two are corners of bench/blocks/blocks.toml. The tables above carry
their columns. What the crossings showed: no loop rings and no block stops working; the outstage gain reaches 13.67 /
16.07 dB (the open spread); the CMFB's unity-gain frequency is 0.60 of the core CM pole at ff_highrc; a holding
amplifier's follower keeps 48 mV at ss_lowrc. The macro's own rows were not run at the crossings.
