Design review
=============

The plan was reviewed before any circuit existed (R1 to R10), a second round read the plan again (S1 to S3), and
the first landed circuit and its revised steering were reviewed with simulation figures (R11 to R17), and the
signed-off macro and the plan beyond the specification were reviewed again (R18 to R28; R26 to R28 are planned and
not yet built). Drawing expgen and trimdac gave L1 to L5. Each finding
was checked against the circuit and procedure as built, with the shortest run that shows it. Figures come from
``signoff run signoff/emevga.toml`` at the locked corners, with core, cmfb, expgen and trimdac extracted from their
layout and bias and outstage simulated from their schematics, unless a block bench or pytest is named. Rows before
L1 name figures of the runs that closed them, when only the core and cmfb were drawn.

.. list-table::
   :header-rows: 1
   :widths: 30 7 27 18 18

   * - Finding and failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Result now
   * - R1. No gain above the top of the law: a square-law quad at full steer loses 3 dB, so +35 dB at full steer
       left a 39.8 dB range and +2.3 dB of law error at 0.9 V.
     - High
     - Ceiling of 39 dB or more at every corner; +35 dB sits at a split of 0.63 or less.
     - trim bench (gain_hi_db, gain_over_db); function_tt
     - untrimmed gain at 1.1 / 1.2 V: 35.0 / 40.4 dB at tt, 35.1 / 40.5 at ss, 34.4 / 39.7 at ff; lin_err
       0.21 dB at tt (met)
   * - R2. The cancellation floor at the low end is not trimmable: quad and steering offsets add to the split.
     - High
     - Budget the floor (now R11 and R15); Vc - Vr from one exponential current.
     - law_after_trim_mc; bench/blocks/expgen_floor.sp
     - ten dies 0.46 to 0.87 dB (met); floor 5.04 % sigma (100 samples, tt)
   * - R3. Nothing holds the output common mode of the outstage.
     - High
     - Loads to vref, PMOS sources and NMOS tails from one local reference; no ratio between two bias lines.
     - function_corners; offset bench; outstage_ac over 30 samples
     - 0.898 to 0.905 V over the corners (met); output CM 3.57 mV sigma (0.56 % of I R_L, against the 1 % sigma
       budgeted for a mirror); I R_L 0.64 V at tt, over the 0.6 V the budget assumed, with the CM error it bounds
       inside +-25 mV at three sigma
   * - R4. An open-loop control buffer cannot cover 0.3 to 1.1 V.
     - High
     - The control drives a resistor into a node held at a pivot from vref; no Vgs in the control path.
     - law_over_pvt; bench/blocks/expgen_headroom.sp
     - 0.46 to 1.56 dB (met, limit 2.5); headroom in the design notes
   * - R5. The slope trim aimed exactly at the range floor.
     - Medium
     - The tester measures again and raises the slope code until the range is 40.45 dB or more (40.3 dB until the
       held-code slope at -20 C and 1.7 V was seen to fall 0.94 %: gain_range read 39.95 dB at ss_cold).
     - pytest (slope cases); gain_range
     - tests pass; 40.69 to 41.88 dB (met). Slope with codes held: -0.94 to +2.14 % of its 27 C value against
       the 0 to +3 % budget, listed (slope_drift)
   * - R6. The trim-reach window was written mirrored.
     - Medium
     - Untrimmed law held within -7 to +7.5 dB and 44.6 to 58.1 dB/V.
     - trim bench codes; pytest (codes at both clips)
     - codes 16/9 (ss), 17/7 (tt), 20/6 (ff); ten dies 13 to 19 / 5 to 10; untrimmed slope 50.4 to 53.6 dB/V
   * - R7. vcmref from a Vgs replica moves against the core stack.
     - High
     - vcmref from a res_high_po divider between vdd and vref.
     - p1db and func at ff_hot; core headroom table
     - P1dB 1708 mVpp or more (met); headroom in the design notes
   * - R8. The start-up figure could not see a wrong stable state.
     - Medium
     - Settle time judged on the output CM band and the core CM together, to the end of the run.
     - startup at both control ends
     - 1.2 to 12.6 us (met, limit 20)
   * - R9. The CMFB compensation rule named the wrong pole.
     - Medium
     - The core CM node is a pole of the loop; UGF at most 0.45 of the other pole: the Miller capacitor went
       from 3.2 to 5.3 pF when the ff_highrc crossing read 0.60.
     - cmfb_pm; core_cmfb_pm (signoff/core.toml); bench/blocks/cmfb_loop.sp at the corners and crossings
     - 83.2 to 95.6 deg in the macro, 79.4 to 95.6 deg on core and cmfb alone (met); UGF over the CM pole 0.06 to
       0.22 at the corners, 0.44 at ff_highrc
   * - R10. Duplicate runs in the law rows, and a swing figure.
     - Low
     - Law rows at tt, ss_cold and ff_cold, with the reason written in the lock.
     - the lock
     - as locked
   * - S1. The trim solved the slope while the top was saturated and mis-trimmed a die within reach.
     - High
     - The tester solves both codes again at the new codes, the slope code free to fall, and rejects a die over
       1 dB.
     - pytest test_saturated_top_does_not_mistrim, test_table_cli_rejects_a_die_over_the_limit
     - fixed; tests pass
   * - S2. The floor budget left out the generator's mirrors and replicas, which alone could exceed it.
     - High
     - The generator no longer has replicas or nearly equal currents: Vc - Vr is one exponential current through
       one resistor, so its errors are ratios.
     - bench/blocks/expgen_floor.sp (30 seeds); law_after_trim_mc
     - generator's additive term 1.8 % sigma, quads 3.8 %; ten dies met
   * - S3. The trimmed-law budget understated the slope residue and held the floor at one sigma only.
     - Medium
     - The intercept code centres the largest and smallest errors of the whole law; only pairs of 40.45 dB or
       more are kept (R16). The floor at three sigma (15 %) does not fit beside the slope residue (up to 0.63 dB
       with the 40.45 dB range floor, over the 0.55 dB the budget gave it).
     - pytest test_centring_uses_the_whole_law; law_after_trim_mc
     - ten dies met (0.87 dB worst); the three-sigma floor is open and listed (floor_three_sigma)
   * - R11. Replica steering could not hold the per-die law: 8 of 10 dies over 1 dB, up to 15.5 dB.
     - High
     - Quads in saturation (W 24.5 L 20, 8 fingers a device, 48 uA a device); Vc - Vr as I_e through one
       resistor, the midpoint held by one buffer; I_0 from a saturated quad-finger replica.
     - law_after_trim_mc; expgen_floor; law_over_pvt; function_tt
     - met: 0.46 to 0.87 dB over ten dies
   * - R12. The untrimmed slope scaled with absolute resistance: 46 to 62.6 dB/V.
     - High
     - The gain cell's tail, the DAC units and the counter come from a UT/R line (two Widlar stages in the bias
       block); every slope term is a resistor or current ratio.
     - trim bench untrimmed slope at every corner and die; expgen_law at the crossings; row trim_reach_slope
       (model bench, every corner) and its planted fault slope_msb_on_intercept
     - 50.4 to 53.6 dB/V at the corners, 48.7 to 54.6 dB/V over the ten dies; crossings in the design notes;
       trim_reach_slope 49.9 to 53.5 dB/V (met, 44.6 to 58.1), 41.5 to 45.0 dB/V under the fault, outside at
       four corners (caught)
   * - R13. The generator's loops had no stability figure; the control step settled in 13 and 59 us.
     - High
     - Each loop of expgen has a pin pair so that a bench can open it; settling from a smaller gain-cell node.
     - buffer bench (buffer_pm); func bench settle_up_us and settle_down_us
     - 55.3 to 77.8 deg (met, limit 45); 3.27 / 4.22 us at tt, 2.73 to 4.77 us over the corners (aim 5 us, met
       since the gain cell's fingers went from L 6 to L 4.5); the datasheet's table of other figures
   * - R14. vc runs into vdd at 85 C and 1.7 V.
     - High
     - The midpoint is held at vref + 4/9 (vdd - vref), 1.26 V at 1.7 V, and Vov0 about 0.19 V.
     - gain_range and law_over_pvt at ss_hot; expgen headroom
     - vdd - vc 0.34 V at 1.1 V at ss_hot 1.7 V (0.29 V at 1.2 V); rows met
   * - R15. The floor was budgeted at the lowest corner's ceiling; it belongs at the tt ceiling's x.
     - High
     - Budget 6 % at x = 0.0047; quad current doubled (48 uA a device) at L 20, the longest binned length.
     - expgen_floor (30 seeds); law_after_trim_mc
     - 5.04 % sigma against 6 % over 100 samples (4.0 % on the first 30 of an earlier run); ten dies met
   * - R16. The tester could keep a pair under its own range floor (40.27 dB at codes 15/8).
     - Medium
     - Only pairs whose measured range reaches the floor (40.45 dB) are kept.
     - pytest FloorDie (+10 % floor, 51.7 dB/V: its first round ends at 15/8 with 40.43 dB)
     - fixed: codes 15/9, 41.21 dB, 0.77 dB
   * - R17. The top compression drifts with temperature; a corner trimmed to 40.30 dB read 39.97 dB at ff_hot.
     - High
     - n-diffusion units in the scaling chain lift the slope when hot.
     - gain_range at ss_hot and ff_hot; law_over_pvt
     - slope at 85 C with codes held: +1.03 / +1.33 % (tt), +1.73 / +2.14 % (ss), -0.52 / -0.25 % (ff) at 1.7 /
       1.9 V, short of +1 % at ff, listed (slope_drift); gain_range met (40.69 dB worst)
   * - X1. The crossings (slow and cold at both supplies, fast and hot at low supply, passives against transistors):
       the outstage gain read 13.67 / 16.07 dB, the CMFB's unity-gain frequency 0.60 of the core CM pole at
       ff_highrc, and a holding amplifier's follower 48 mV over Vdsat at ss_lowrc.
     - Medium
     - Outstage on the UT/R line with a W 16 L 0.18 pair; Miller capacitor 5.3 pF; the follower at W 16. The two
       passive crossings are corners of the block benches.
     - bench/blocks/outstage_ac.sp, cmfb_loop.sp, expgen_headroom.sp at ss_lowrc and ff_highrc and with
       --at vdd at ss_cold and ff_hot
     - 14.81 to 15.30 dB; 0.44; 59.0 mV (met); the macro's rows, run once at the four crossings with core, cmfb,
       expgen and trimdac extracted (bench/crossings/, no mismatch samples), all met; model_agree 0.459 dB at
       ff_highrc is the thinnest
   * - R18. The model was judged at the points it was fitted at, and compressed only at its output (about 3 Vpp of
       input at -5 dB where the transistors compress at 0.35 to 0.53 Vpp).
     - Medium
     - Fit at 0.2, 0.4, ... 1.2, 1.3, 1.4 V and coded points under the knee, by bounded least squares; judged at 0.3
       to 1.1 V at mid codes and at codes 1/1 and 30/14; an input stage vin_sat tanh(vd / vin_sat) from the
       transistors' input P1dB at 0.3 V.
     - model_agree; planted fault model_bend_between_fit_points (fails = spec:model_agree); pytest test_modelfit
     - model_agree 0.37 dB worst (ss_hot) off the fit points (met); the planted bend caught (faults check);
       model_fit_inside 0 at every corner; input P1dB at 0.3 V 349 to 532 mVpp over the corners, the model within
       2.2 mVpp
   * - R19. The range floor had no guard band for a die with its codes held: one of twenty dies read 39.71 dB at
       -20 C and 1.7 V.
     - High
     - Own rows held_codes_range and held_codes_law on twenty dies; the tester's floor is 40 dB + 0.55 dB of cold
       allowance (their largest fall, 0.51 dB, rounded up) + 2 x 0.05 dB of tester repeatability = 40.65 dB.
     - held_codes_range, held_codes_law (trim bench, 20 samples at -20 C and 1.7 V); pytest NoisyDie
     - held_codes_range 40.36 dB least (met, +0.36 dB), held_codes_law 1.49 dB worst (met); gain_range 40.71 dB
       (ss_cold)
   * - R20. res_high_po drawn at widths the kit does not make (expgen 0.5 um, bias and outstage 1 um).
     - Medium
     - Every unit at 0.69, 1.41 or 2.85 um, lengths holding each unit's resistance; the scaling chains retuned
       with the slope's temperature curve (n-diffusion units 44.2 long).
     - pytest test_kit_widths; block benches at tt and the crossings; law_over_pvt, gain_range, trim_reach_slope
     - no width off the kit (met); bias lines within -1.13 to +0.47 % and headroom 55 mV least at the crossings;
       outstage within its budget; macro rows: gain_range 40.71 dB, law_over_pvt 1.70 dB, trim_reach_slope 49.7 to 53.2 dB/V (met)
   * - R21. The core's MOS rows had no dummies, and each row's ends were one side's.
     - Medium
     - A dummy finger at both ends of every matched row of core and cmfb, patterns mirrored so that each side takes
       one edge.
     - signoff run signoff/core.toml (DRC, LVS, coreloop, planted fault); offset bench at tt
     - core.toml SIGNOFF PASS; 198 and 61 devices matched; offset 0.99 mV sigma at tt (1.07 before); areas 36315
       and 8659 um2
   * - R22. Start-up was shown with ideal references.
     - Medium
     - vref and the PTAT current ramp with the supply, a case with the PTAT current 10 us late; the gain within
       0.5 dB at 0.3 and 1.1 V; the level buffer's tail from two nb units to six (22.3 to 12.6 us at ss_cold).
     - startup and startup_gain (own row, 20 us) at every corner
     - startup 8.63 us and startup_gain 12.64 us worst (ss_cold, 1.1 V; met); the macro comes up in both cases at
       every corner
   * - R23. The trimmed law had a process capability under one (0.98 over thirty dies).
     - Medium
     - The slope's mismatch cut (R24); the floor cannot come down while the held-code range falls at the cold end.
     - thirty dies at tt, 27 C and 1.8 V, seed 2027 (trim bench, outside CI); law_after_trim_mc
     - mean 0.668 dB, sigma 0.126 dB, worst 0.859 dB: 0.88 with the 40.65 dB floor (0.97 with a floor that
       follows the slope code, which keeps 0.02 dB of cold range margin; not adopted); open (pending,
       law_capability)
   * - R24. A temperature-flat slope code would not hold the cold dies: a die's slope error grows as 1/T.
     - High
     - The devices that set the untrimmed slope, found by a +1 mV sensitivity sweep and sized down: the pb_exp and
       nptat mirrors, the Widlar mirror and pair, the tail mirror, the DAC reference, the gain cell's copy mirror.
     - bench/blocks/expgen_slope.sp over 30 seeds at -20, 27 and 85 C; held_codes rows
     - slope sigma 2.35 to 0.655 dB/V (4.7 to 1.3 %); its cold drift's sigma 0.975 to 0.214 %; codes 6 to 9 over
       twenty dies (4 to 11 before); the cold fall still 0.04 to 0.51 dB, growing with the code (slope_drift open)
   * - R25. The capability target did not fit the range floor.
     - Medium
     - The floor follows the measured cold fall (40.65 dB); it can come down only once the held-code range stops
       falling.
     - held_codes rows; the thirty-die capability
     - open with R23 and slope_drift
   * - R26. One power-down state cannot give 100 nA and a 5 us wake.
     - Planned
     - Standby (bias, expgen, vc and vr kept; wake within 5 us) and off (every pin 100 nA or less; wake within
       25 us, judged on gain too).
     - planned: a power-down deck with the PTAT current from a transistor mirror
     - not built
   * - R27. The offset servo's corner and its settling are one pole.
     - Planned
     - A tracking corner of 5 kHz or less with a fast setting after each gain step; the injection point by
       arithmetic; an area line per block.
     - planned: a deck of 30 dB gain steps both ways on seeded three-sigma dies
     - not built
   * - R28. A 4 us AGC attack is faster than the control path (2.7 to 4.8 us to settle).
     - Planned
     - The control path to settle within 1.5 us before the AGC; attack budget 5 us; amplitudes in dB; the offset
       servo frozen during the attack.
     - planned: a deck of an LE preamble with a 30 dB input step; the loop broken at vctrl
     - not built; the twelve-finger gain cell (R24) adds gate capacitance on that slow node: a control step now
       settles in 3.55 / 4.18 us at tt and 4.45 / 4.92 us at ss_hot (expgen_step)
   * - L1. Gates of L 8 and L 12 had their contact row 0.015 / 0.005 um outside the gate's met1 (met1.4; 760 Magic
       errors on trimdac, 624 on expgen).
     - Low
     - The drawing primitive keeps a gate's contacts 0.03 inside its met1.
     - DRC in core.toml, expgen.toml and trimdac.toml
     - clean in Magic and KLayout (met)
   * - L2. The macro's area budget (0.1 mm2) is spent by the four drawn blocks alone: core 0.035, cmfb 0.008, expgen
       0.080 and trimdac 0.010 mm2, before outstage and bias.
     - Medium
     - Three recorded attempts on expgen (114061 to 79763 um2); its res_high_po units take about 0.029 mm2.
     - areas printed by the drawn blocks' configurations
     - open (pending, macro_area); the budget is the architecture's, not a limit of the specification
   * - L3. The DAC outputs sit at 0.23 V, not the 0.4 V the schematic's comments gave; the word units keep 0.10 V over
       Vdsat at tt.
     - Low
     - Comments corrected; the code steps are judged on the extracted DAC into its next stage's cascode and diodes.
     - dac_steps (signoff/trimdac.toml) at the five corners; bench/crossings/trimdac.toml at the four crossings
     - every step within 0.019 LSB of its unit (met, against 0.25)
   * - L4. With expgen and trimdac simulated from their layout, the two circuit faults patched only the schematics
       and were no longer caught (a schematic slip reached LVS alone).
     - Medium
     - Each circuit fault patches the schematic and the layout that follows it, and the layout is drawn again in the
       fault's copy.
     - faults check of signoff/emevga.toml (function_tt, trim_reach_slope); LVS of both patched blocks passes
     - both caught, and the model's bend (faults check, 3 of 3, signoff run of signoff/emevga.toml)
   * - L5. The macro's sign-off run took 36.5 minutes once expgen and trimdac were extracted (CI aims at 30).
     - Medium
     - The trim and model benches take the die's own operating point as nodesets and converge at reltol 1e-5:
       the same figures (to 1e-4 dB) in about a third of the time.
     - pytest test_ngspice; trim bench at ss_cold and model bench at tt and ss_cold against the previous run
     - trim runs at ss_cold 35 to 59 s (129 to 199 s before); the macro's run 24.2 minutes (spec 18.6, faults
       5.7); the drawn blocks' configurations run beside it in make test

