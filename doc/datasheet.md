# Lipsa datasheet (drawn core)

50-880 MHz single-ended LNA hard macro, IHP SG13G2, sg13_hv MOS, VDD 3.0-3.6 V, -40 to 105 C.
Noise cancelling by current amplification (CG pair mirrored 2:1 against a CS inverter), IM2
cancelling by complementary NMOS/PMOS push-pull, DC test mux on one pin. Core 544.9 x 236.5 um
(0.129 mm2), drawn by `layout/lipsa_core.py` from the kit's device cells, with its LEF abstract.

**Sources.** Each figure names its source: **extracted** (the drawn core's Magic extraction,
capacitance only, simulated with the kit's models; the controller of `pwrup` as its standard
cells' transistors), **schematic** (the blocks' netlists, for the operating point, `mon` and the
rows the specification holds on the schematic), **model** (the Verilog-A model
`model/lipsa_lna.va`, its parameters fitted at the same corner) or **RTL** / **routed** for the
controller.
**Runs.** "CI" is `bash .ci/run` on a clean clone of commit b90a65c with an empty HOME
(2026-12-24): `signoff run signoff/lipsa_core.toml` SIGNOFF PASS; `signoff run signoff/lipsa.toml`
printed every row named "CI" below, but did not pass: its `mon` stopped at tt and ff_cold
('timestep too small', notes/failures.md 31) and its `model` and `multitone` benches failed on a
block deck not yet updated to the bias block's new ports (benches/model_cs.sp). Both are mended
after it; the rows of those benches name the runs of the mended code that stand in their place.
The later commits change mon.py's second run, that block deck and the documents only.

## Conditions
- Fixture at both ports: 50 ohm source; 1 uH shunt choke with 157 ohm (Q 20 at 500 MHz); 2.2 nF
  series DC block with 7 mohm; 0.25 pF pads at RFIN and RFOUT; 1 nF output block to a 50 ohm load.
- IREF 50 uA into the pin (source from VDD with 1 Mohm and 1 pF beside it). VDDD 1.2 V +-10%.
- VDD and VSS are ideal at the macro's pins in every run. Series inductance in either (a bond
  wire) is not characterised and lowers the stability margin, so VDD must be decoupled to VSS
  at the macro.
- Corners (locked): tt 3.3 V 27 C; ss_hot 3.0 V 105 C; ff_cold 3.6 V -40 C; sf_cold 3.6 V -40 C
  (VDDD 1.08 V); fs_hot 3.0 V 105 C. Mismatch: 20 fixed-seed samples at tt.
- NF from .noise, the source noiseless and F = 1 + inoise^2 / (4 k T0 Rs) at T0 = 290 K; two-tone
  200 + 250 MHz at -22 dBm each, IMD2 the worse of 50 and 450 MHz, IMD3 at 300 MHz, 100 ns
  window after 400 ns.

## Locked rows, per corner

| row | limit | tt | ss_hot | ff_cold | sf_cold | fs_hot | source, run |
|---|---|---|---|---|---|---|---|
| gain: lowest \|S21\|^2, 50-880 MHz (dB) | >= 10 | 11.82 | 10.82 | 12.58 | 12.53 | 10.80 | extracted, CI |
| nf: highest NF, 50-880 MHz (dB) | <= 5 | 3.91 | 4.40 | 3.49 | 3.16 | 4.55 | extracted, CI |
| s11: highest \|S11\|, 50-880 MHz (dB) | <= -7 | -9.55 | -8.61 | -9.67 | -9.53 | -9.21 | extracted, CI |
| iip2: two-tone at -22 dBm a tone, worse of 50 and 450 MHz (dBm) | >= 20 | 33.92 | 35.03 | 35.50 | 36.51 | 29.21 | extracted, CI |
| iip2_mismatch: worst of 20 samples at tt (dBm) | >= 22 | 33.40 (sample 9; best 34.25) | | | | | extracted with the kit's mismatch, CI |
| iip2_stretch (dBm, tt) | >= 30 (stretch) | 33.92 | | | | | extracted, CI |
| iip3: IMD3 at 300 MHz (dBm) | reported, not held | 9.62 | 9.21 | 9.56 | 11.04 | 8.28 | extracted, CI |
| function_tt / function: 200 MHz gain in the two-tone transient (dB) | >= 10 | 13.72 | 13.02 | 14.25 | 14.46 | 12.85 | extracted, CI |
| monitor: worst channel's TMON error 10 us after selection, 100 pF (mV) | <= 2 | 0.070 | 0.387 | 0.013 | 0.106 | 0.056 | schematic, controller as transistors, tester's program; the CI run for ss_hot, sf_cold, fs_hot and `signoff sim signoff/lipsa.toml mon` of the mended code (commit 9d7cda9) at all five (the same figures; tt and ff_cold ran a second time with gear after a 'timestep too small' stop) |
| power: idle, all supplies and IREF (mW) | <= 60 (tt) | 58.77 | | | | | extracted core, CI |
| stability: lowest mu, 10 MHz-6 GHz | >= 1 | 1.054 | 1.053 | 1.052 | 1.045 | 1.069 | extracted, CI |
| startup: settle after the 1 us ramp (us) | <= 10 | 3.14 | 3.36 | 2.62 | 5.02 | 2.43 | extracted core, controller as transistors, CI |
| headroom: lowest Vds - Vdsat, signal path, 3.0/3.6 V x -40/105 C (mV) | >= 50 | 153.9 | 107.9 | 121.8 | 190.4 | 116.9 | schematic operating point, CI |
| bias_sources: largest bias-source error, same points (%) | <= 5 | 3.32 | 3.05 | 3.62 | 3.26 | 3.73 | schematic operating point, CI |
| core_gain: the drawn core alone, lowest \|S21\|^2 (dB) | >= 10 | 11.82 | 10.82 | 12.58 | | | extracted, CI (signoff/lipsa_core.toml) |
| em (the project's own row): worst current / limit, every drawn DC conductor, RF and test mode | <= 1 | 0.736 | 0.731 | 0.741 | 0.736 | 0.736 | schematic operating point in the drawn widths, CI |
| model_gain: \|model - transistors\| of \|S21\|^2 at 200 MHz (dB) | <= 0.5 | 0.063 | not rerun | not rerun | not rerun | not rerun | model against extracted; `signoff sim signoff/lipsa.toml model --corner tt` of commit 1112c57 (the CI's model bench had failed on benches/model_cs.sp) |
| cso_stretch: 137 tones at -40 dBm, worst channel (dBc) | <= -45 (stretch) | -47.84 | | | | | model fitted at tt; `signoff sim signoff/lipsa.toml multitone --corner tt` of commit 1112c57 (the CI's had failed with the model bench) |
| ctrl_bench / ctrl_reset: failed checks / unknown outputs | 0 / 0 | 0 / 0 | | | | | RTL in Icarus, CI |
| ctrl_routed: route, antenna, DRC and electrical violations | 0 | 0 | | | | | controller through stock ORFS, CI |
| ctrl_slack_slow / ctrl_slack_fast: worst slack, 5% derate (ns) | >= 0 | 0.270 / 0.087 | | | | | routed controller, OpenSTA, CI |

Rows that the specification holds on the schematic: iip2_mismatch (here simulated on the
extraction, which holds more: 20 samples 33.40-34.25 dBm; a 4-sample schematic run at tt,
`signoff sim ... twotone --samples 4 --schematic`, gave 34.08-35.42 dBm, sigma 0.57 dB: this cut's
IIP2 moves little with mismatch, against 36.2-45.7 dBm for the first cut) and monitor. Before drawing, the same circuit with its plates and
wiring estimated gave gain 10.24 dB, NF 4.81 dB, S11 -7.57 dB and mu 1.049 at their worst corners
(schematic; `doc/design_review.rst`, "Margin before drawing"): the extraction has more margin
because the kit's pre-layout device model carries estimated overlap and fringe capacitance that
the drawn wiring replaces, and it simulates each finger as its own device.

## Linearity

IIP2 (the worse product) with its tone level, and the IMD2 slope between levels (corners run,
extracted). IIP2 is a cancellation residue, not an intercept: it moves with level.

| corner | -28 dBm | -22 dBm | -16 dBm | IIP3 at -22 dBm |
|---|---|---|---|---|
| tt | 35.1 | 33.8 | 29.2 | 9.6 |
| ss_hot | 35.8 | 35.1 | 32.3 | 9.2 |
| ff_cold | 36.9 | 35.2 | 28.4 | 9.5 |
| sf_cold | 37.6 | 36.3 | 30.9 | 11.0 |
| fs_hot | 30.0 | 29.2 | 26.2 | 8.3 |
| ss_cold * | 35.0 | 35.6 | 39.9 | 11.0 |
| sf_hot * | 30.2 | 29.5 | 27.1 | 8.9 |
| fs_cold * | 33.2 | 34.2 | 42.0 | 9.9 |

dBm, tone level per tone. * outside the locked set (3.0 V: ss -40 C, sf 105 C, fs -40 C; VDDD
1.08 V; `benches/lipsa_ext.toml`). IMD2 slopes and the crossings of the specification's ranges
are tabled in `doc/design_review.rst` (R9).

## Multitone: CSO and CTB (model, tt)

137 carriers at -40 dBm each, 55.25 + 6k MHz (k = 0..136, the band's 6 MHz raster), equal powers,
phases uniform in [0, 360) degrees from numpy `default_rng(1)`, into the model in the fixture
above (`benches/multitone.sp`, 4 us window after 2 us of settling, 0.25 MHz bins). Source:
**model**, `model/lipsa_lna.va` with the parameters fitted at tt by `lipsa/model.py` from the
blocks' schematic runs and the extracted core. Run: "multitone" is `make multitone` (2026-12-23,
commit 1665774: the `multitone` bench at tt, CTB on all 137 channels, 14 min 39 s on two
cores; rerun from a clean clone of commit eb1256a, 14 min 57 s, exit 0, the same figures);
CI's sign-off runs the same bench with CTB on every 4th channel, which holds the worst channel
44 (CI run: cso_dbc -47.776). The model's third order is the block runs' scaled to the extracted
core's IMD3 at -22 dBm a tone (model section); CTB at -40 dBm a carrier rests on that fit, not on
a comparison with the transistors at this level.

| figure | value | where |
|---|---|---|
| CSO, worst channel and offset (row cso_stretch) | -47.78 dBc | channel 128 (823.25 MHz), +1.25 MHz, 60 beats |
| CSO, -1.25 MHz clusters, worst | -49.54 dBc | channel 10 (115.25 MHz), 118 beats |
| CSO, +-0.75 MHz clusters | -151 dBc (the floor) | no beat of order below 10 falls there on this raster |
| CSO, power averaged over seeds 1-8, worst | -50.42 dBc | channel 1 (61.25 MHz), -1.25 MHz, 127 beats |
| CTB, worst of 137 channels | -50.77 dBc | channel 44 (319.25 MHz), 6604 beats |
| CTB, median of 137 channels | -60.2 dBc | |
| carriers at the load | -27.58 to -26.20 dBm | gain 12.4-13.8 dB |
| floor (highest bin holding no product below 6th order) | -145.9 dBc | 53.75 MHz |

On this raster every carrier lies 1.25 MHz above a multiple of 6 MHz: the sums f_i + f_j (and 2
f_i) fall 1.25 MHz above a carrier, the differences f_j - f_i 1.25 MHz below, and every third-order
beat (f_i + f_j - f_k, 2 f_i - f_j) on a carrier. The lower clusters hold the most beats at the
band's bottom (128 at 55.25 MHz), the upper at its top (64 at 871.25 MHz); the triple-beat count
peaks at the centre (6868, channels 66-70, 451.25-475.25 MHz). cso_dbc and ctb_dbc are one
realisation of the phases: the beats in a cluster add as phasors, so each cluster's power is one
draw about its power sum, and the worst of the 256 clusters that hold beats lies above it; the
power averaged over eight realisations estimates the power sum to about -1.9/+1.3 dB (one standard
deviation of a mean of eight exponential draws).

![the multitone spectrum around the worst CSO channel and the worst CTB channel](lipsa_multitone.png)

The plot: `make multitone-png` (`lipsa/multitone.py --plot`, its generator) from the multitone run's
spectra.

## Extension corners (extracted, corners run)

| figure | ss_cold * | sf_hot * | fs_cold * |
|---|---|---|---|
| gain, lowest 50-880 MHz (dB) | 12.37 | 11.14 | 12.40 |
| S11, highest (dB) | -9.44 | -8.87 | -9.76 |
| NF, highest (dB) | 3.11 | 4.41 | 3.23 |
| mu, lowest to 6 GHz | 1.054 | 1.067 | 1.069 |

## Model (Verilog-A, `model/lipsa_lna.va`)

The model a tuner integrator simulates in place of the transistors: small-signal about the
core's operating point, RF (the feedback resistor) explicit from input to output, each path a
short-circuit transconductance g1 v + g2 v^2 + g3 v^3 through one pole (the CG pair with its
mirrors; the CS inverter), the inverter's self-bias loop from the output (g_lp through a pole at
~3 MHz: RFOUT drives x through RF), input and output conductance and capacitance, RF's thermal
noise, the CG devices' noise drawn out of the input and (a_cg times) out of the output, the
paths' other noise at the output, white and flicker. Compiled by OpenVAF (`make model`).

The `model` bench (`lipsa/model.py`) characterises it anew at each corner and compares it with
the transistors in the same fixture. Which parameter comes from which run: g1, poles, g3's ratio,
the loop and the noise from **schematic** block runs (the drawn core's children are not drawn
alone); rf from the kit resistor alone; gin, cin, gout, cout (Y11 and Y22 of the core at
200 MHz, less 1/rf and the loop), the IM2 residue g2 and the scale of g3 from the **extracted**
core's own runs. Run: `signoff sim signoff/lipsa.toml model` at the five corners (2026-12-23,
commit 6095c8c); the CI run (commit b4e0832, the same model and bench code) printed the same
gain_err_db at every corner.

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot | source |
|---|---|---|---|---|---|---|
| \|S21\|^2 at 200 MHz, model / transistors (dB) | 13.80 / 13.75 | 13.16 / 13.06 | 14.30 / 14.28 | 14.54 / 14.49 | 12.98 / 12.89 | model / extracted |
| lowest \|S21\|^2 50-880 MHz, model / transistors (dB) | 12.42 / 11.95 | 11.49 / 10.95 | 13.14 / 12.70 | 13.22 / 12.65 | 11.41 / 10.93 | model / extracted |
| IIP2 at -22 dBm, model / transistors (dBm) | 33.80 / 33.83 | 35.06 / 35.09 | 35.21 / 35.24 | 36.32 / 36.34 | 29.15 / 29.19 | model (fitted) / extracted |
| IIP3, model / transistors (dBm) | 9.60 / 9.61 | 9.19 / 9.20 | 9.54 / 9.55 | 11.03 / 11.03 | 8.25 / 8.27 | model (fitted) / extracted |
| highest NF 50-880 MHz, model / transistors (dB) | 4.25 / 3.93 | 4.85 / 4.41 | 3.94 / 3.55 | 3.51 / 3.19 | 4.95 / 4.56 | model / extracted |
| rf (ohm) | 1095 | 1216 | 982 | 1192 | 1001 | kit rppd alone |
| gin (mS), cin (pF) | 14.2, 2.10 | 11.5, 2.10 | 16.0, 2.15 | 15.3, 2.12 | 12.4, 2.13 | extracted core |
| gout (mS), cout (pF) | 2.26, 1.23 | 2.05, 1.31 | 2.58, 1.17 | 2.31, 1.27 | 2.21, 1.30 | extracted core |
| g1_cg (mS), fp_cg (GHz) | 28.2, 0.97 | 23.2, 0.87 | 31.7, 1.05 | 30.6, 1.04 | 24.7, 0.87 | schematic block run |
| g1_cs (mS), fp_cs (GHz) | 86.4, 21.6 | 71.9, 18.2 | 101.4, 25.6 | 97.5, 22.3 | 75.1, 19.3 | schematic block run |
| g_lp (mS), fp_lp (MHz) | 89.3, 2.85 | 74.1, 2.34 | 105.5, 3.51 | 100.6, 2.39 | 77.4, 2.84 | schematic block run |
| g2 residue (mA/V^2, on the CS path) | 8.0 | 5.1 | 8.7 | 6.9 | 11.3 | extracted core's two-tone |
| g3_cg, g3_cs (mA/V^3) | -92, -94 | -86, -52 | -99, -160 | -54, -104 | -133, -69 | block runs' ratio, scaled (x2.6-4.1) to the core's IMD3 |

The single pole fits each path's Y21 over the band within 5-11% (g1_cg) and 5-8% (g1_cs); the
model's gain at 880 MHz reads 0.44-0.57 dB above the transistors', so the model is for the band's
linearity and level plans, the transistors for its edge. Third order from the block runs alone
reads 11 dB low (their outputs are held; the core's output swings), hence the scale
(notes/failures.md, 20); the per-path v^2 terms of the block runs (e.g. -6.1 and +14.8 mA/V^2 at
tt) are printed, not summed: their sum is a cancellation residue, and the model's g2 is the
core's own.

![the model against the transistors across the band](lipsa_model.png)

`make plots` (lipsa/plots.py): the model bench at each corner; |S21|^2 of the extracted core
(solid) and of the model fitted to it (dashed).

## Operating point (schematic, `op` bench)

I1 1.25 mA at tt (the CG stack), N x I1 2.5 mA (mirror outputs), I2 13.2 mA (inverter); RFIN at
1.35 V, RFOUT at 1.12 V, sense nodes sp 2.37 V and sn 0.55 V. Lowest Vds - Vdsat of the signal path
over the five corners x 3.0/3.6 V x -40/105 C: 107.9 mV (Mn1, ss_hot at 3.0 V, 105 C); bias current sources within
3.73% of their design currents; mirror ratios 1.98-2.00 (PMOS) and 1.85-1.90 (NMOS) against 2.

## Power and pins

| pin | level | note |
|---|---|---|
| VDD | 3.0-3.6 V | 58.77 mW idle at tt from VDD, VDDD and IREF together, the running clock's power included (pwrup, extracted core, CI; the same 58.770 mW from the deck that clocks in a burst, `signoff sim ... pwrup --corner tt`, 2026-12-24); 17.81 mA from VDD; ~1.4 mA more in test mode (the replica and the branches' references); 25 uA at all times for the references' own diodes (op, tt) |
| VDDD | 1.08-1.32 V | the test controller (kit 1.2 V cells); 10.1 uA idle at tt with the clock running (pwrup, extracted core, CI; 10.10 uA over the burst's idle clock periods and 0.011 uA with CLK held, `signoff sim ... pwrup --corner tt`, 2026-12-24) |
| IREF | 50 uA into the pin | from a current source on VDD |
| RFIN, RFOUT | AC-coupled off chip | RFIN biased at ~1.35 V by the CG pair, RFOUT at ~1.1 V |
| TMON | 0 to VDD | high impedance outside test mode; into the tester's 100 pF |
| CLK | 27 MHz, 0/VDDD | |
| RST_N | 0/VDDD, asynchronous, active low | hold RST_N low while VDDD comes up: until a reset, or CLK running with TEST_EN low, the controller's flops can start in any state, test mode and a closed channel included |
| TEST_EN, TEST_SEL0-2 | 0/VDDD, asynchronous | the controller synchronises them |

Test mode: TEST_EN high turns test mode on (tm: the RFOUT replica and the branches' references
powered, ~1.4 mA more from VDD: op, tt) and TEST_SEL picks the channel read on TMON:

| TEST_SEL | channel | node, level at tt | what it reads |
|---|---|---|---|
| 0 | sn | the NMOS mirror outputs' drains, 0.553 V | with 1, the NMOS branch's current against the bias's |
| 1 | rn | the NMOS reference: a copy of Mn5 at its density, 0.541 V | |
| 2 | sp | the PMOS mirror outputs' drains, 2.375 V | with 3, the PMOS branch's current against the bias's |
| 3 | rp | the PMOS reference: a copy of Mp5 at its density, 2.381 V | |
| 4 | rfout | RFOUT's DC level, 1.131 V | with 5, the screen (below) |
| 5 | rep | the replica: one Mp2 unit into one Mn2 unit, 1.129 V | |
| 6, 7 | none | | test mode on, every gate open |

On entering test mode and on any change of channel the controller opens every gate for two clock
cycles, then closes the selected one (tm two edges before the first closing, and falling one edge
after the last opening). Levels: `mon`, schematic, tt (the CI run and `signoff sim ... mon` of commit 9d7cda9). Each reading is within 2 mV of
its node 10 us after selection (monitor row above; every channel at every corner).

## Production screen (`make tester`, schematic)

In test mode the mux reads six channels (TEST_SEL): 0 sn and 2 sp, the mirrors' output drains
under their cascodes; 1 rn and 3 rp, their references; 4 RFOUT's DC level and 5 rep, the on-die
replica of a balanced part's level. rn and rp are the sources of copies of the cascodes Mn5 and
Mp5 at their own density and Vds, gates on vcn and vcp, fed 100 and 200 uA from the bias (a stack
powered in test mode only, on its own always-on diodes). The tester forms four readings

    n = V(sn) - V(rn)          p = V(sp) - V(rp)
    ratio = 0.1 x (3.42 x p + 7.27 x n) %      (the branches' current ratio: each reading times
                                                its cascode's gm/Id at tt, per mV)
    d_rfout = V(rfout) - V(rep)

and a part passes if each lies within median +- 6 robust sigma of the 20-sample mismatch run at
tt (static part-average limits, never from IIP2). Populations are scored from an operating point
a channel (benches/tester_op.sp, test-mode and select lines static); the nominal parts of the five
locked corners also run the transient program (benches/tester.sp: entry through the controller as
transistors, each channel read 10 us after selection into 100 pF), held against the op.

Nominal parts (`mon`, schematic, the circuit of this datasheet, 2026-12-24):

| corner | n (mV) | p (mV) | ratio (%) | d_rfout (mV) |
|---|---|---|---|---|
| tt | 12.84 | -6.37 | 7.16 | 2.77 |
| ss_hot | 13.05 | -7.90 | 6.79 | 2.82 |
| ff_cold | 18.04 | -15.30 | 7.88 | 2.48 |
| sf_cold | 20.04 | -18.56 | 8.22 | 2.43 |
| fs_hot | 9.33 | -0.08 | 6.75 | 3.15 |

`make tester`'s last full run was made on the circuit just before the stack got its own diodes
(its sources on pb and sinks on iref; the readings' offsets differ from the table above by a few
mV), 2026-12-24, 54 min with 8 jobs beside other work, schematic:
- limits: n -18.97..36.13 mV, p -64.43..37.47 mV, ratio -21.58..28.82 %, d_rfout -8.86..19.52 mV;
- nominal parts: tt, ss_hot, ff_cold, fs_hot pass (every reading within 1.6 robust sigma); the
  sf_cold transient stopped at 13.603 us ('timestep too small', with both methods): not scored;
- correlation with IIP2 over the 20 samples (all 34.1-35.4 dBm): n -0.20, p -0.23, ratio -0.32,
  d_rfout -0.26 (V(RFOUT) itself -0.85): the mismatch run holds no bad part, and IIP2 varies by
  only 1.3 dB over it;
- rejected: the inverter's planted imbalance (d_rfout +10.1 robust sigma, IIP2 31.54 dBm), the Mn2
  and Mp2 opens (d_rfout +8.7, -10.2), both ladder parts under 20 dBm (17.80 and 18.96 dBm: n,
  ratio and d_rfout outside), the inverter ladder (22.04, 23.75 dBm) and the mirror ladder;
- misses (listed, not hidden): the planted mirror imbalance and the Mn4, Mp4, Mn1 and Mp1 opens
  accepted (largest reading 2.5-4.0 robust sigma; IIP2 30.95-40.09 dBm, all above 22 dBm); one
  good mismatch sample (s20, d_rfout +6.8 robust sigma) and six of the ten 4x-mismatch parts
  rejected though good (IIP2 32.7-34.7 dBm).

## Electromigration (`em` bench)

Every conductor that the layout script draws to carry DC is recorded as it is drawn
(build/layout/lipsa_core.em.json: metal layers in parallel with their widths, or a cut layer and
its number of cuts, and the devices whose currents flow through it with their shares); the `em`
bench (`lipsa/em.py`) puts the schematic operating point's drain currents of every MOS (capacitance
-only extraction leaves the DC point unchanged) through them, in RF mode and in test mode, and holds
each layer against the kit's tech LEF (DCCURRENTDENSITY AVERAGE: Metal1 1 mA/um, Metal2-5 2 mA/um,
TopMetal1 15, TopMetal2 16 mA/um; Via1-4 0.4 mA, TopVia1 1.4 mA, TopVia2 10 mA a cut). Row em
(the project's own, not locked): the worst ratio at most 1 at every corner, 3.0/3.6 V x -40/105 C.
The MOS PCells' 0.16 um Metal1 source/drain columns are strapped with Metal2 and Via1 along them as
far as their current needs (notes/failures.md, 28). Worst ratio per layer over the five corners and
the four supply and temperature points, both states (the `em` runs of the CI run of commit b90a65c on a clean clone, named at the top):

| layer | worst ratio | where | current | corner, temperature, supply |
|---|---|---|---|---|
| Metal1 | 0.741 | bias test band: XRcns's vss head (test mode) | 0.222 mA in 0.3 um | ff_cold, -40 C, 3.6 V |
| Metal2 | 0.582 | sp track (Metal2 and Metal3) to mirrors.XMp5 | 1.397 of 2.795 mA in 1.2 um | ff_cold, 105 C, 3.6 V |
| Metal3 | 0.674 | gp line up to cg_pair.XMp3a | 1.415 mA in 1.05 um | ff_cold, 105 C, 3.6 V |
| Metal4 | 0.466 | mirrors.XMp5 drain strap | 2.795 mA in 3 um | ff_cold, 105 C, 3.6 V |
| TopMetal1 | 0.053 | test band's vss riser (test mode) | 1.596 mA in 2 um | ff_cold, -40 C, 3.6 V |
| TopMetal2 | 0.287 | vss strap at its pin (test mode) | 20.17 mA in 4.4 um | ff_cold, 105 C, 3.6 V |
| Via1 | 0.556 | bias test band: XMswn drain column onto its bar (test mode) | 0.222 mA, 1 cut | ff_cold, -40 C, 3.6 V |
| Via2 | 0.556 | bias test band: XMn5rs's source bar up to Metal3 (test mode) | 0.222 mA, 1 cut | ff_cold, -40 C, 3.6 V |
| Via3 | 0.291 | mirrors.XMp5 drain strap onto the out bus | 2.795 mA, 24 cuts | ff_cold, 105 C, 3.6 V |
| Via4 | 0.166 | test band's vss rail up to its riser (test mode) | 1.596 mA, 24 cuts | ff_cold, -40 C, 3.6 V |
| TopVia1 | 0.570 | test band's vss rail up to its riser (test mode) | 1.596 mA, 2 cuts | ff_cold, -40 C, 3.6 V |
| TopVia2 | 0.160 | test band's vss riser onto the strap (test mode) | 1.596 mA, 1 cut | ff_cold, -40 C, 3.6 V |

em_ratio_max by corner (worst of the four points and both states): tt 0.736, ss_hot 0.731,
ff_cold 0.741, sf_cold 0.736, fs_hot 0.736. In RF mode alone the worst is 0.737 (Mp1's and Mp3's
unstrapped Metal1 columns, 0.118 mA in 0.16 um, ff_cold, 3.6 V, 105 C; the `em` runs of the
drawing before test mode was judged).

The planted case `tests/cases/faults/em_mn2_strap.patch` (one Mn2 unit's drain strap left out of
the drawing) fails the row: em_ratio_max 4.68-4.85 at tt (cs_inv.XMn2f's drain column on Metal1 alone), a run
of `em` on a patched copy with its redrawn GDS; the CI's faults check plants it at every corner.

## Abstract (LEF)

`layout/lipsa_core.py` writes build/layout/lipsa_core.lef with the GDS (generated, not committed):
MACRO lipsa_core, CLASS BLOCK, SIZE 544.860 BY 236.500, every port of the top cell's labels as a
PIN on its own metal (20 pins: the supplies, RFIN and RFOUT, IREF, TMON, tm/tmb and the twelve
select lines), each reaching the macro's edge on that metal: RFIN on TopMetal1 at the left edge
(a 1.64 um strap from C1's plate), the others at the right edge (vdd, vss and RFOUT on
TopMetal2, IREF on Metal3, TMON and the logic lines on Metal4). OBS on each metal layer covers
the metal drawn there, bloated by the layer's smallest spacing in the kit's tech LEF (Metal1
0.18, Metal2-Metal5 0.21, TopMetal1 1.64 um), gaps narrower than the layer's minimum width
closed; TopMetal2 holds only the three pins and has no OBS. A router may therefore cross the
core where a layer is free, over C1 and the transistor band too: keep aggressors off them, where
they couple into RFIN and the RF nodes. The core has no VDDD pin: none of its devices runs on
the logic supply (the mux's level shifters take complementary 0..VDDD lines from the
controller), so VDDD supplies the controller alone.

Runs of commit 520542a: `signoff run signoff/lipsa_core.toml` SIGNOFF PASS, lef 3 of 3 items
(20 pins, 0 pieces of metal under no PIN or OBS, the size), LVS 197 devices and 20 ports matched.
signoff's lef check does not judge whether a pin can be reached; `tests/test_lef.py` does: every
pin has a shape on the boundary with no OBS of its layer over it. It rejects the hand-written
`tests/cases/lef_inner_pin.lef` (a pin 1.06 um inside the edge, ringed by OBS of its layer, as
RFIN stood in the abstract of commit 15c8860: the same check, run by hand on that abstract, names
RFIN alone) and `lef_obs_on_edge_pin.lef` (OBS over a pin at the edge). The strap adds 0.15 fF to RFIN's 139 fF
of extracted wiring capacitance; at tt on the extraction (`signoff sim signoff/lipsa.toml sp`
and `stab --corner tt --samples 0`, commit 15c8860 against 520542a) the lowest gain stays
11.822 dB, the highest S11 moves from -9.5450 to -9.5448 dB and mu stays 1.0543.

## Curves

![gain and S11 across the band at the five corners](lipsa_sp.png)

![noise figure across the band at the five corners](lipsa_nf.png)

![IIP2 against tone level at the five corners](lipsa_iip2.png)

All three plots: `make plots` (lipsa/plots.py, their generator), the sp, noise and the three
two-tone benches (-28, -22, -16 dBm a tone) through `signoff sim` at each corner on the
extracted core (2026-12-23).

![the drawn core](lipsa_core_layout.png)

The layout: `make layout-png` (layout/lipsa_core.py --png). C1 (6 x 8.2 pF) on the left with
RFIN on its top plate (a TopMetal1 strap to the left edge); the transistor band (PMOS rows over
NMOS rows, the CG column, the 12 + 12 inverter units, the mirrors in common centroid with
dummies, the cascodes); C2 above; the bias
block with its bypass caps below; the six-channel test mux at the right end under the RFOUT bus
(RFOUT's channel nearest it) with the bias block's test band (the branches' references, replica) over it,
and the logic pins (tm, tmb, sel0-5, selb0-5, TMON) on Metal4 at the right edge, away from
RFIN.

Latch-up (LU.b): every part of the core's N+ Activ outside NWell lies within 20 um of a substrate
tie. In the bias block the NMOS mirror's units stand 0.9 um over a p-tap row, with a p-tap strip
at the row's outer end and between units; XMnbe (14 fingers) is drawn as two units of 7 in
parallel, with a strip between them. `tests/test_latchup.py` measures each part of the N+ Activ
in build/layout/lipsa_core.gds against the ties grown by 20 um and finds none beyond (pytest,
2026-12-25); of its hand-written layouts (`tests/cases/latchup_cases.json`) it flags the mirror's
widest unit drawn whole, 61.6 um with a strip on one side, and passes it drawn as two halves
between strips. With XMnbe in two units: LVS 196 devices and 20 ports matched, core_gain
10.82155 dB at ss_hot and nf 3.93221 dB at tt, both on the extraction (`signoff run
signoff/lipsa_core.toml`, SIGNOFF PASS, and `signoff sim signoff/lipsa.toml noise --corner tt`,
2026-12-25).

## Not yet in this datasheet
- The production screen's full record (`make tester`: the mismatch run's correlation with IIP2
  and its score, the ladders, the enlarged set) on this circuit; a partial run is above.
- The monitor row with CLK running throughout (`make mon-clk`, tt and sf_cold): the row in CI
  reads under the tester's program (CLK in bursts). A run with CLK running at tt was stopped by
  the numerical fault of notes/failures.md 31 before the trapezoidal fix, and was not rerun.
- The gain modes (mid gain, bypass) and review cases G1, G3-G5.
