# Design failures

Each: what failed, its cause, its fix. Figures are from schematic runs of the named scratch or
bench deck at the named corner.

## 1. Gain fell 3 dB across the band (first sizing, tt)
- Failed: |S21| 11.3 dB at 50 MHz, 8.4 dB at 880 MHz (first-cut core, scratch `.sp` at tt).
- Cause: the PMOS mirror pole (~0.75 GHz: Mp3/Mp4 at 7.5 uA/um, 640 um of gate on gp) and too
  little transconductance at the output for 50 ohm (I1 1.2 mA, I2 3.6 mA).
- Fix: PMOS mirror units at higher current density (48 um -> then 24 um units at ~15 uA/um),
  I1 1.5 mA and I2 7 mA. 10.5 dB at 880 MHz at tt; still short at the hot corners (pending).

## 2. NF 6.3 dB at tt, dominated by gate and bulk resistance noise
- Failed: NF 5.8-6.3 dB (noise bench, tt): Mn2's `rgate` noise exceeded its channel noise.
- Cause: the kit's PSP card has a fixed gate resistance term (rgo = 35 ohm) per instance that does
  not fall with more fingers, so one 72-finger device carries it whole.
- Fix: the wide devices are built as separate instances (Mn2, Mp2: 6 each; Mn1, Mp1: units; the
  mirror units 30 um / 24 um), as they would be drawn as separately strapped groups. NF 4.8 dB max
  at tt; 5.6-5.8 dB at ss_hot and fs_hot (pending).

## 3. IIP2 19.5 dBm at tt with a 2:1 PMOS:NMOS common-gate pair
- Failed: IIP2 19.5 dBm (twotone scratch, tt), IMD2 at 50 and 450 MHz within 2 dB of each other
  (a static imbalance, not a mirror phase error).
- Cause: the CG pair's second-order currents did not cancel at the input node (k_n1 > k_p1 with
  Mp1 only twice Mn1 while hv PMOS is ~3.6x weaker), so the input voltage itself carried IM2 that
  every path then amplified.
- Fix: Mn1 halved to 60 um (Mp1 240 um, ratio 4), replica scaled with it: IIP2 24.3 dBm at tt.
  Not yet at the 35 dBm budget (pending).

## 4. Two-tone floor set by settling, not by the solver
- Failed: the 10 MHz bin stood at -71 dBc after 200 ns of settling.
- Cause: the DC shift that rectification leaves at x and at the output block decays with
  RF x C1 = 100 ns; its ramp over the window leaks into the low bins.
- Fix: 400 ns of settling before the 100 ns window.

## 5. Edwards-Sinsky mu below 1 near 3 GHz (ss_hot, sf_cold)
- Failed: mu_min 0.984 at 2.95 GHz (stab, ss_hot), 0.999 at sf_cold, 1.010 at tt.
- Cause: RF (1 kohm) with C1 gives reverse transmission S12 ~ -21 dB, while |S11| (0.75) and
  |S22| (0.67) rise with frequency from the input and output capacitance.
- Fix: a series 95 ohm + 0.29 pF snubber from RFOUT to VSS (cs_inv), which loads the output only
  above ~2 GHz: mu_min >= 1.06 at every corner, -0.2 dB of gain at 880 MHz.

## 6. Gain rolled off at the hot corners after the first fixes (ss_hot, fs_hot)
- Failed: gain 9.3-9.5 dB at 880 MHz and NF 5.6-5.8 dB at ss_hot and fs_hot (scratch sp and noise).
- Cause: too little transconductance at the output at 105 C, and a mirror reference (Mn3) with
  more gm, hence more noise mirrored N times, than it needs.
- Fix: I2 raised (Mp2 replica at 140 uA; sweep in doc/design_review.rst, R3), Mn3/Mn4 units 24 um,
  Mn2/Mp2 as 12 units each: gain 10.3-10.5 dB and NF 4.7-4.8 dB at the hot corners. The margins
  are thin (0.3-0.5 dB) and the layout will take some of them.

## 7. The bias replica starved at 3.0 V
- Failed: at ss_hot the PMOS source feeding vbn had 0.1 V across it and delivered 41 of 50 uA, so
  I1 fell to 1.0 mA (scratch op).
- Cause: vbn sits ~3.0 V up (Mn1r strongly inverted, with body effect); a 20u/1u source has
  ~0.3 V of Vdsat.
- Fix (first cut): the PMOS reference and its sources 80u/1u (Vdsat ~0.18 V). That was not enough:
  a later review measured the same source in triode at every 3.0 V corner (41 of 55 uA at ss_hot,
  I1 1.02 mA) and Mn1 itself at -10 to -69 mV of saturation margin. Fixed for good in 10.

## 8. Start-up took 20 us (pwrup, tt)
- Failed: settle_us 20.5 us against the 10 us row (a 41 us scratch run of the mux).
- Cause: Mp2's gate gp2 charged through Rb = 100 kohm into C2 = 20 pF (tau ~4 us).
- Fix: Rb = 15 kohm (corner 0.5 MHz, still below the 1 MHz budget; its noise is 0.3% of the
  source's): settle 2.6-5.3 us at the five corners.

## 9. mon stopped with 'timestep too small' on node clk (tt)
- Failed: the CI run's mon at tt aborted at 10.64 us; the deck still printed readings from the
  stopped run (signoff voided it on the ngspice error).
- Cause: the logic pins were nodes with only gate capacitance behind 50 ohm and 1 ns edges; and
  the deck judged the run's length after `linearize`, which pads a short run to its end.
- Fix: 0.5 pF of pad capacitance on each logic pin (mon and pwrup), and the end time checked on
  the transient's own time vector before linearize.

## Met while building the controller, the test mux and the post scripts
- Controller (rtl/): yosys put the reset-high complement outputs behind inverters (fixed with
  `dfflibmap -dont_use sg13g2_dfrbpq_*`, and the converter refuses an output not from a flop
  pin); `opt_merge` kept duplicate gates (fixed with `-share_all`); `xtrtol=7` beside d_cosim
  gave 'timestep too small' at ff_cold (left at ngspice's default); a deck's own `.param vddd`
  and `.temp` override the corner (removed); ORFS PDN-0185 at 30% utilisation (15%); an
  OpenROAD 26Q2 crash in max_fanout_violation_count before any check report (report_check_types
  first); 0.2 ns hold uncertainty put delay cells between synchroniser flops (setup and hold
  uncertainty apart); `$isunknown` on a concatenation misread in Icarus 13 (bit by bit).
- Test mux (cells/tmux.spice): a symmetric level-shifter latch woke up metastable with VDDD
  absent and closed a gate (cmim from y to VSS); mon's start check read a vector of another plot
  (kept in a `set` variable); pwrup.py's first one-period average leaked clock ripple (exact
  integration within each step); a swapped gate drive passed the 100 mV move test (TMON is now
  also held to 0 V before any selection).
- Post scripts (lipsa/): the twotone post line `--vector v(load)` broke in `bash -c` (now
  `--vector load`); a decade sweep to 6 GHz stops at 5.75 GHz (stab sweeps to 6.1 GHz).

## 10. The CG stack did not fit in 3.0 V (review C1, C4)
- Failed: Mn1's Vds - Vdsat -10 mV (ss_hot), -69 mV (fs_hot), 0 mV (ss, 3.0 V, -40 C); the vbn
  source XMpbr -113 mV; Mp4 28-59 mV (scratch op deck with PSP's vsat, schematic with the MIM
  plates estimated).
- Cause: at 3.0 V, 105 C the two diodes (Mp3 1.15 V, Mn3 0.95 V) and Mn1's Vdsat (0.51 V, one
  30u unit at 15 uA/um with ~0.35 V of body effect) left ~0.1 V for two margins; vbn = in +
  Vgs(Mn1) ~ 2.85 V sat within 0.15 V of VDD; vbp came from a fixed resistor drop, so the input's
  DC level did not follow the diodes.
- Attempts (each a scratch copy of the cells, sp/noise/op at five corners, twotone at two):
  1. Mn1 2 x 30u, Mp1 6 x 60u, Mn3/Mn4 36u units, N = 3: S11 -7.23 dB at ss_hot, but gain 9.72
     and 9.55 dB (ss_hot, fs_hot) and NF 5.27-5.40 dB (the better match lowered the input
     voltage; the wider Mn3 mirrored more noise), Mn1 still 0 mV at ss_hot.
  2. N = 2 (8 output units), Mp3/Mp4 36u, Mn3/Mn4 30u, Mn1 3 x 22.5u, PMOS sources 160u/1u: the
     mirror poles rose to 1.2/1.9 GHz, NF fell 0.2 dB, Mn1 89 mV at ss_hot, but Mp1 54 mV at
     sf, 3.0 V, 105 C: the fixed vbp could not serve both ends.
  3. vbp from a replica of the NMOS diode plus 17 kohm x 25 uA (bias.spice): the input sits a
     fixed drop above V(gn), so Mp1's margin tracks; vcp from a replica of the Mp3 diode, so sp
     sits near gp (PMOS mirror ratio 2.0).
- Fix: attempt 3 with 2; every signal-path device >= 108 mV at the five corners x 3.0/3.6 V x
  -40/105 C (`op` bench, row headroom); the 150 mV headroom budget is not reached at ss_hot 3.0 V
  (108 mV, Mn1) and fs_hot 3.0 V, 105 C (117 mV).

## 11. S11 failed once the MIM bottom plates were estimated (review C2)
- Failed: S11 -6.33 dB (ss_hot) and -6.94 dB (fs_hot), gain 10.12 dB, with C1's 0.47 pF and C2's
  0.1 pF Metal5 plates to substrate added to the first cut (sp, schematic).
- Cause: C1 (100 pF, its bottom plate on x, which follows the input) and a low input conductance
  at the hot corners (12.7 mS at ss_hot against 17.4 mS at tt: I1 starved, 10).
- Fix: C1 50 pF (S11 -7.55 against -7.02 dB at ss_hot, same design otherwise; NF's band maximum
  unchanged at the hot corners, NF at 50 MHz +0.25 dB), I1 restored, Mn1 wider (more gm in the
  match) and RF 1.1 kohm (+0.1 dB of gain for the lower (1+A)/RF term).
- Still short of the pre-layout targets after these attempts (best figures, schematic with the
  estimated plates and wiring): gain 10.24 dB (fs_hot) against 10.8, NF 4.81 dB (fs_hot)
  against 4.6, S11 -7.57 dB (ss_hot) against -7.8. More I2 (XMnbe 108u) bought +0.13 dB of gain
  for 59.8 mW, against the 60 mW row; a smaller snubber (14u) +0.1 dB for mu 1.045.

## 12. Bias sources 6-12% off their design currents
- Failed: XMnba +12% at ff, 3.6 V, -40 C; XMnbc -15% at ss, 3.0 V, -40 C; XMnbp (new) -6.4% at
  fs, 3.0 V, -40 C (`op` bench).
- Cause: channel-length modulation at L = 1u with drains 0.9-2.7 V apart; XMnbc's drain squeezed
  under two stacked PMOS diodes; XMnbp's drain (vbp) at 0.23 V against its Vdsat.
- Fix: NMOS mirror at L = 4u and 80u wide (low Vdsat), Mp5r at a lower density than Mp5 (vcp
  +0.15 V): every source within 3.8% (row bias_sources).

## 13. NF read 0.14-0.16 dB high (review C6)
- Failed: every NF figure of the first cut (tt 4.09 against 4.09 - 0.16 dB; fs_hot 4.84 against
  4.70 dB), found by a review, not by the R6 hand check, which recomputed the deck's own formula.
- Cause: ngspice-45 puts a resistor given an instance `temp=16.85` at 317 K in .noise, not 290 K.
- Fix: a noiseless source resistor and F = 1 + inoise^2 / (4 k T0 Rs); a known-answer deck (a
  matched 6 dB pad reads 6.0206 dB; the old method reads 6.12) in tests/cases/nf_pad.sp.

## 14. A spurious operating point with 46 dB of loss (ff_cold)
- Failed: sp at ff_cold gave gain_min_db = -46.9 dB with RFOUT at 15 V and V(x) at 2e14 V; the
  deck's check (RFOUT above 0.3 V) let it through.
- Cause: x is held at DC only through RF; ngspice's direct Newton start from zero found a state in
  which the kit's r3_cmc poly resistor is pinched off at an absurd voltage, which satisfies KCL.
- Fix: `noopiter` in the configurations' spice options (the operating point starts from gmin
  stepping, which finds the physical point: 12.0 dB in the same deck), and every RF deck refuses
  an operating point with RFOUT above VDD - 0.3 V or more than 50 mA from VDD.

## 15. Stability margin shrank on the extraction (ff_cold)
- Failed: mu_min 1.036 at ff_cold and 1.037 at sf_cold on the extracted core, against the 1.05
  margin kept on the schematic (1.049-1.082); the minimum sits at the top of the 6 GHz sweep.
- Cause: the extraction's output and input wiring (247 fF on rfout, 426 fF on x) and the
  finger-by-finger devices raise |S11| and |S22| toward 6 GHz; the snubber (95 ohm + 0.36 pF)
  had been sized on the schematic.
- Fix: snubber cap 0.54 pF (19u): mu >= 1.057 on the extraction at the four corners run
  (ff_cold 1.065, sf_cold 1.057, ss_hot 1.067, fs_hot 1.085), for -0.2 dB of gain at 880 MHz
  (10.93 dB at fs_hot, extracted).

## 16. Layout: oversize MIMs, a vdd-to-rfout short, the snubber on the mux
- Failed (DRC and LVS of the drawn core while it was being drawn): MIM.g on the 129 um (C1) and
  82 um (C2, bias bypass) caps; vdd shorted to rfout; tmon merged with the mux's inner nodes.
- Cause: the kit allows at most 5625 um2 per MIM; a vdd strap's via stack landed on the
  snubber's TopMetal1 riser; when C2 grew from 166 to 202 um wide the snubber, placed from C2's
  edge, moved over the mux.
- Fix: C1 as 6 x 74u, C2 as 3 x 66u and the 10 pF bypass caps as two 82u x 41u halves, each its
  own schematic instance; the snubber inside the output bus's height, placed from the band's end.

## 17. Bias block taps: the kit's LU.b check is weaker than its rule
- Seen (not failed): the tops of the 20 um-tall L = 4u mirror fingers sat 21.9 um from the p-tap
  row and still passed the kit's LU.b check, which flags only an N+ Activ that touches no tie
  within 20 um.
- Fix: a common source bottom with p-tap strips between the bias mirror's units. It left the
  widest unit, at the row's end, with a strip on one side only (note 36).

## 18. Model: a negative output capacitance at ff_cold
- Failed: the first fit of the model bench stopped at ff_cold: cout = -0.31 pF, out of the
  model's bounds (the port admittances were Y11 and Y22 of the extracted core less 1/rf).
- Cause: RFOUT also drives the inverter: x follows the output through RF and is held to the
  input by C1, so Y22 carries gm2 / (1 + j w RF C1), a susceptance that is negative (inductive)
  low in the band (-4.6 mS at 50 MHz, tt) and at ff_cold outweighs the output's capacitance at
  200 MHz. A capacitance alone cannot give it.
- Fix: the loop as its own term of the model (g_lp w through a pole fp_lp ~ 3 MHz, both from the
  inverter's block run with RF's far end driven); cout is then 1.2-1.3 pF at every corner, and
  the model's lowest in-band gain moved from 0.75 to 0.47 dB above the transistors' at tt.

## 19. Model: the inverter's DC sweep saw Mn2 alone
- Failed: g_lp came out 52 mS against the inverter's 89 mS at 200 MHz (tt).
- Cause: Mp2's gate follows x only through C2 (Rb x C2 ~ 0.5 MHz): a DC sweep of x moves Mn2
  alone, so the polynomial and the loop's gm were Mn2's.
- Fix: the block deck moves Rb's bias end with x at the ratio C2 gives at 200 MHz (Erb, measured
  in the same run): the sweep is the inverter as RF sees it.

## 20. Model: third order from the block runs alone reads 11 dB low
- Failed: with g3 from the block runs the model's IMD3 at 300 MHz was -74 dBc against the
  extracted core's -63 dBc (IIP3 15.1 against 9.6 dBm at tt); an earlier reading of 8.9 dBm was
  a floor-limited bound (the model's start-up drift before the self-bias loop was modelled).
- Cause: the block runs hold their outputs at AC ground; in the core RFOUT swings ~0.25 V peak
  at -22 dBm a tone across the cascodes and the inverter, whose output conductance is nonlinear.
- Fix: both paths' g3 scaled by one factor (2.6-4.1 across the corners, printed as g3_scale) to
  the core's own IMD3, as the IM2 residue is fitted to its IIP2; IIP3 then agrees within 0.02 dB.

## 21. Model: flicker sized at 1 MHz overstated the band's noise
- Failed: flicker coefficients from the density at 1 MHz would put the model's noise at 50 MHz
  25 times the white density of the CG devices.
- Cause: below ~10 MHz the bias network's noise passes its bypass corners: the 1 MHz excess is
  not 1/f.
- Fix: S = S_white + kf / f fitted through 50 and 200 MHz, the band's own excess; the model's NF
  then reads 0.3-0.7 dB above the transistors' (its noise sources are independent per path
  except the CG devices' correlated pair).

## 22. Planted circuit faults that the gain row does not see
- Failed: the first candidates for the circuit fault that must move a figure of the model moved
  the lowest gain far less than its margin (0.93 dB at fs_hot, extracted). On the schematic at
  ss_hot and fs_hot: one output unit of either mirror with its gate on a cascode line or on the
  other mirror's line -0.49 to +0.10 dB; one cascode's gate on the other's line -0.36 to
  -0.59 dB; one CG unit's gate on the other CG bias moved S11 to -7.91 dB at worst (ss_hot).
- Cause: the inverter with RF sets most of the gain and holds RFOUT at a low impedance; the CG
  path is about a quarter of the core's transconductance (g1_cg 28 against g1_cs 86 mS, model
  bench, tt). A slip in one unit of the CG path shows in the gain mainly where it cuts a whole
  mirror off and so moves the DC current into RFOUT.
- Fix: the fault planted cuts the P mirror off: one P reference unit's gate on gn
  (tests/cases/faults/mirror_ref_on_gn.patch), -1.1 to -1.2 dB at every corner on the
  extraction, caught at ss_hot (9.81 dB) and fs_hot (9.75 dB).

## 23. The production screen cannot see what sets IIP2 (make tester)
- Failed: both planted cases stay inside the screen's limits, so both are listed misses. The
  mirror case (NMOS mirror output units 10% narrow) moves vn by +10.4 mV and the ratio by +1.16
  robust sigma; the inverter case (Mn2 10% narrow, IIP2 34.88 -> 31.53 dBm) moves vn by only
  +0.72 mV and the ratio by +0.11 robust sigma. Over the 20-sample mismatch run the ratio's
  correlation with IIP2 is -0.03 (`make tester`, schematic, tt).
- Cause: each reading is a cascode's source, vn = V(vcn) - Vgs(Mn5) and vp = VDD - V(vcp) -
  Vsg(Mp5), so the cascode gate biases' mismatch sets its spread: over the 20 samples sn has
  sigma 8.2 mV, vcn 8.8 mV (correlation 0.88), against 1.8 mV from the branch imbalance itself
  (In/Ip sigma 1.43% through Mn5's 53 ohm of 1/gm). And the IM2 residue is set mostly by the
  inverter's N/P balance, which moves V(x) = V(RFOUT) and reaches sn and sp only through the
  cascodes: V(RFOUT) correlates with IIP2 at -0.85 over the same samples, and the planted
  inverter case moves it by +26.4 mV (6.8 x its 3.9 mV sigma). Mirror balance matters less
  (Mn4 +-10%: 36.7 / 33.3 dBm, against Mn2 +-10%: 39.7 / 31.5 dBm). The vcn and In/Ip figures are
  from operating points of each sample's tester deck (transient replaced by `op`, scratch, not
  kept); the rest from `make tester` and from scratch two-tone runs of patched cells.
- Fix (not made: a circuit change): a mux channel on RFOUT's DC level behind its own R_iso (the
  inverter's balance, what sets IIP2 here), and sense points that carry the branch currents
  without the cascode bias (or a reading referred to the cascode gate), so that the mirror
  balance is not buried under vcn's and vcp's own mismatch. Until then the screen is kept with
  its misses listed.

## 24. A planted fault's GDS build failed in the sign-off (CI, commit a92f785)
- Failed: `signoff run signoff/lipsa.toml` on a clean clone: every spec row met, but the faults
  check gave ERROR for mirror_ref_on_gn: its build (`make -s -B gds`) stopped in the kit's cell
  library with FileNotFoundError on /tmp/via_stack_code_pre.py.
- Cause: the kit's library writes its preprocessed via-stack code to that fixed name in the temp
  folder and deletes it after the import; the sign-off redraws the GDS for each planted fault at
  once, and two drawings raced on the one file. Four drawings started together by hand: one of
  four failed with the old script.
- Fix: layout/periphery.py, where both layout scripts now load the kit's library, gives it a
  temp folder of its own for each run (removed at exit). Four drawings at once then all passed,
  and the GDS equals the clean build's (KLayout's LayoutDiff against the CI clone's).

## 25. A stiffening leg's diode left on its line moved the line (schematic, op)
- Failed: with the vcn and vcp test-mode legs first drawn as a switched current source feeding a
  diode that sat on the line itself, the `op` bench out of test mode read headroom -131 to
  -215 mV and the NMOS mirror's ratio 0.95 instead of 1.88 at tt (3.0/3.6 V x -40/105 C).
- Cause: the leg's diode (XMn5rs, 4x XMn5r over 4x less resistance) stayed on vcn with its
  source switched off: it took most of the line's own 50 uA, vcn fell ~0.35 V and sn fell into
  Mn4's triode; the vcp leg's diodes did the same from VDD.
- Fix: each leg has its own node, is off outside test mode (a switch in its current path) and
  joins its line through a thick-oxide TG only in test mode; at the line's own density the TG
  then carries only the tester's charge. `op` is back to 107.9 mV and 3.73% (schematic, five
  corners).

## 26. The controller's bench counted unknowns on known outputs (Icarus)
- Failed: the extended self-checking bench of lipsa_ctrl counted 15,112 unknown outputs on an
  RTL whose outputs were all known.
- Cause: in Icarus 13, `$isunknown` on a concatenation of nets sometimes returned 1 for known
  values.
- Fix: the bench checks each of the 14 output bits with `=== 0` / `=== 1`; a test confirms that
  a real x or z is still counted.

## 27. A gated tester clock that saved nothing (make tester)
- Failed: the tester deck, which stops CLK between the bursts that carry each pin change, took as
  long as the monitor's deck with CLK running (15 min and more for the 69 us sequence at tt,
  schematic), against 4 min for the same analog sequence with ideal select lines.
- Cause: the clock was a free-running PULSE multiplied by a gate: the PULSE source still set a
  breakpoint at every edge, so the solver stepped through every clock edge of the run.
- Fix: the gated clock is a chain of PULSE sources in series, one a burst with its own count of
  cycles (ngspice's NP) on the free-running clock's grid, so no edge exists between bursts.

## 28. Electromigration: full-width straps cost gain, and four conductors over their limit
- Failed: Metal2 straps 0.57 um wide over every whole source/drain finger cost 0.25 dB of gain at
  880 MHz (fs_hot 10.93 -> 10.68 dB, extracted). With straps sized instead, the first recorded
  drawing still read over 1 in four places: the mirror diodes' current (I1, 1.4 mA) in the 0.3 um
  Metal1 gate strips (~4.7 mA/um), the cascode source bars (2.8 mA along 0.8 um: 1.51), the sp/sn
  tracks (2.8 mA on 1.2 um of Metal2 alone: 1.16) and Mn1's joined source bar (I1 on 0.8 um of
  Metal1: 1.77 mA/um); XMp2r's drain column read 1.19 mA/um.
- Cause: Metal2 beside Metal2 between source and drain added 0.34 pF on out, 72 fF on in and
  60/90 fF on gp/gn; and the first drawing sized bars and strips for a unit's current, not for the
  current that collects along them.
- Fix: straps sized per device and drawn only as far as the current needs them (none on Mp1), the
  mirror diodes' current on Metal3 lines, the cascode source bars over their tracks (3.2 um), the
  sp/sn tracks Metal2 + Metal3 joined at each output jog, Mn1's bar Metal1 + Metal2, XMp2r's
  drain column strapped. The `em` bench then reads 0.73 worst; gain -0.10 dB at 880 MHz.

## 29. The screen's new devices: DRC, a stub at its limit, and two ways of strapping
- Failed: the first drawing of the bias block's test band broke NW.e1 (n-tap NWell enclosure
  0.5 < 0.62 um), M1.b (0.03 um gaps between new p-tap strips and the p-tap row), an off-grid
  strip and M3.b at Rb's vbp2 stack; the stub from the vcp leg's sinks to their track was the
  default 0.2 um Metal1 at ~1 mA/um; and the replica and legs were strapped by their own code,
  outside the EM record, while the rest of the core used the shared strap.
- Cause: strip and tap ends placed without margins or grid snapping; a helper's default width
  used on a current path; the screen's devices and the EM straps were drawn at the same time on
  two copies of the script.
- Fix: a wider NWell and n-tap row, a Metal1 joint on each strip, positions snapped to 0.01 um, a
  Metal3 jog over the full stack; the stub 0.4 um; the replica and legs strapped through the
  shared `Column`, so that what is recorded is what is drawn. DRC clean, LVS matched, `em` 0.74.

## 30. The em bench could not read the core's netlist
- Failed: `em` stopped with "instantiates ... not the five blocks" once the mux's instance line in
  cells/lipsa_core.spice ran onto a `+` continuation line.
- Cause: lipsa/em.py read the netlist one physical line at a time.
- Fix: continuation lines are joined first; a test holds a continued instance line.

## 31. Transients with the controller stopped: 'timestep too small' (make tester, mon-clk)
- Failed: with the six-channel mux and controller, runs of the monitor's sequence stopped now and
  then with 'Timestep too small' at a clock edge: mismatch sample 16 of the tester deck at
  14.047 us (node xdut.xcore.tmhb), the monitor's deck with CLK running at tt (make mon-clk) at
  24.084 us (xdut.xcore.xbias.pb); with the tester's relay made smooth, the ff_cold nominal part at
  0.288 us (xdut.sel0) and the Mn2-open defect at 14.011 us (xdut.xcore.xbias.vcd). Schematic;
  three of these decks rerun by hand with their own seeds stopped at the same time again.
- Cause: the tester's discharge relay was ngspice's ideal switch (S, stepwise conductance); and
  outside test mode the stiffening legs leave nodes with no current (vcs, vps, cprs), which with
  the controller's small nodes leave the matrix near singular at a fast edge.
- Fix: the relay is a conductance that follows its drive smoothly (a B source, 0.1 S closed, 1 pS
  open: a bench element of the tester's); and the sign-off's spice options carry rshunt=1e12 (1
  Tohm from every node to ground, the leakage that real junctions give). The ff_cold and Mn2-open
  decks then ran to their ends (rerun by hand). The CI run's mon at sf_cold still stopped, at
  45.566 us (tmhb), the same with every rerun: the monitor's and the tester's decks (mon_body)
  integrate by the trapezoidal rule, with which that run ended and read the figures of a gear run
  of the same corner that had finished, within 1 uV. The next CI run's mon then stopped at tt
  (13.585 us, tmhb) and ff_cold (45.084 us, gp) with trap, where gear had run through; raising
  itl4 to 100 did not help (tt, rerun by hand). Each stop falls on the first clock edge at which a
  synchroniser flop takes a new TEST_SEL value. The root cause is not found: lipsa/mon.py runs a
  deck that stops with 'timestep too small' once more with gear, says so, and fails if that run
  stops too. The tester's decks, run by signoff, have no such second run.

## 32. The abstract's RF input could not be reached (review J1)
- Failed: in the drawn core's LEF, `rfin` was the TopMetal1 of C1's top plates, 1.06 um inside
  the left edge, ringed by TopMetal1 OBS, with TopMetal2 OBS over the whole left part (no
  TopMetal2 is drawn there) and Metal5 obstructed: no layer reached it. `vddd` was a POWER pin on
  a stub that joined nothing. signoff's lef check passed it (it judges size, pins on their own
  net's metal and metal under PIN or OBS, not whether a pin can be reached).
- Cause: a pin was the metal under its label wherever that stood, and a MIM's top plate stands
  inside its bottom plate, which sets the outline; OBS was the outline less the pins on every
  layer, drawn or not; vddd was carried as a port of the core though none of its devices uses it.
- Fix: a TopMetal1 strap of its minimum width (1.64 um) from C1's plate to the left edge, the
  label on it (0.15 fF more on RFIN, extracted); OBS from the metal drawn on each layer, bloated
  by the layer's spacing from the kit's tech LEF; vddd left open at the mux and dropped from the
  core's ports (VDDD supplies the controller alone). `tests/test_lef.py` fails on a pin that does
  not reach the boundary or an OBS of its layer over it there, and rejects the hand-written
  tests/cases/lef_inner_pin.lef; run by hand on the old abstract, it names rfin alone.

## 33. CI ran 74-76 min: pwrup clocked the controller through all 21 us (review J6)
- Failed: `.ci/run` took 4451-4581 s on 8 cores against the 45 min aimed at; `pwrup` alone took
  39-43 min a corner (40 min 17 s at tt, `signoff sim signoff/lipsa.toml pwrup --corner tt`,
  extracted core, 48,167 time points).
- Cause: CLK ran at 27 MHz through the whole 21 us window, 567 cycles, and the solver took ~89 steps
  at each cycle's edges through the controller's 46 cells as transistors, though after RST_N's
  release the controller has nothing to do in RF mode: its reset state is its idle state. A run
  with CLK held throughout took 2 min 2 s (4,266 points): the edges cost the rest.
- Fix: CLK runs in one burst (PULSE with its own count of cycles, NP = 41) from the ramp's end to
  1 us after RST_N's release, then stands still, low, as the tester's program holds it; the
  window, step, corners and devices are unchanged. p_mw still counts the running clock: VDD's
  power over the last 5 us plus VDDD's over the burst's 23 whole periods after its 4th edge past
  the release (the VDD side has nothing clocked); the deck saves CLK, RST_N and the controller's
  outputs, and lipsa/pwrup.py fails a run whose clock has too few idle periods or whose controller
  leaves its idle state. tt: 4 min 43 s, 7,619 points; settle_us 3.1410 us, p_mw 58.7699 mW
  (58.7578 mW VDD + 12.1 uW VDDD; VDDD 10.10 uA clocked, 0.011 uA held), against 3.1411 us and
  58.7699 mW with CLK running (that run's raw file read by the previous lipsa/pwrup.py, which needs
  no CLK vector); fs_hot 5 min 54 s, settle_us 2.428 us (CI 2.43). Co-simulating the controller event-driven (d_cosim) was not built: it could save at
  most the 2.7 min a corner between the burst and the held-clock run, and pwrup is the corner's one
  transistor-level controller run. `make typ`, `corners` and `crossings` now run their benches
  side by side (JOBS). The whole CI has not been timed with this change.

## 34. Transients stopped at clock edges: nodes held by leakage alone (review J2)
- Failed: runs of the monitor's sequence and the tester's program stopped now and then with
  'timestep too small' at a clock edge (note 31), with either integration method, and the
  sign-off carried rshunt (1 Tohm everywhere) to give the test-mode legs' nodes some conductance.
- Cause: outside test mode vcs, vps, cprs and rep had no device holding them (1e-16 A of leakage);
  such a node has almost no conductance to anything, so the Newton step at an edge that couples
  into it is ill-conditioned. A node added later to slow a gate (swg: 0.3 uA into ~80 fF) stopped
  a gear run at ff_cold at 55.566 us with the solver naming it, the same failure on purpose.
- Fix: every test-only node held by a device outside test mode (hold-downs on rp, pdt, rep; vcd
  and g2s at vdd by their devices; rn by its idle sinks), the legs removed, rshunt removed, the
  slow gate dropped, mon on the sign-off's gear with no retry: mon ran to its end at all five
  corners (schematic, 2026-12-24).

## 35. Entering test mode kicked vcn by 42 mV through pb (review J3)
- Failed: with the reference stack's 200 uA sources mirrored from pb and its sinks from iref, the
  first mon run of the new screen moved vcn by 42.5 mV, vbn 21 mV and pb 18 mV for ~0.5 us on
  entering test mode (mon at tt, schematic, tm_kick_mv).
- Cause: the sources sit in triode with no current outside test mode; leaving triode, their
  channel charge goes to their gate line, pb, which every PMOS bias source shares.
- Fix: the stack's own diodes pbt and nbt, on at all times (25 uA, 83 uW): pb 0.03 mV, iref
  0.07 mV, vcn 2.9 mV. Left: vbp2 moves 9.8-16.3 mV over the five corners where the replica's
  gate g2s (held at vdd) joins it; a slow gate line for it removed the kick (2.1 mV at tt) but
  made the solver stop (note 34), so it is not in the design.

## 36. LU.b: the top of the bias mirror's widest unit beyond 20 um of every tie
- Failed: a 42 um stretch along the top edge of XMnbe, (436.3, 82.1) to (478.3, 83.0) in the
  core, lay over 20 um from every substrate tie. signoff's drc passed the core.
- Cause: XMnbe's 14 fingers made one 61.6 um unit at the end of the mirror row. Its top edge
  stands 20.9 um over the p-tap row, and it had a p-tap strip on its inner side only.
- Fix: XMnbe drawn as two units of 7 fingers in parallel, with a p-tap strip between them and
  one at the row's outer end. Their drain bars are joined over the strip, where the vbp2 drop
  leaves. The layout script refuses a unit with any part over 19.5 um (in x) from a strip.
  tests/test_latchup.py measures every part of the N+ Activ in the GDS against the ties.
