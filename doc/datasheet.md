# Lipsa datasheet (drawn core)

50-880 MHz single-ended LNA hard macro, IHP SG13G2, sg13_hv MOS, VDD 3.0-3.6 V, -40 to 105 C.
Noise cancelling by current amplification (CG pair mirrored 2:1 against a CS inverter), IM2
cancelling by complementary NMOS/PMOS push-pull, DC test mux on one pin. Core 515.5 x 236.5 um
(0.122 mm2), drawn by `layout/lipsa_core.py` from the kit's device cells.

**Sources.** Each figure names its source: **extracted** (the drawn core's Magic extraction,
capacitance only, simulated with the kit's models; the controller of `mon` and `pwrup` as its
standard cells' transistors), **schematic** (the blocks' netlists, for the operating point and
the rows the specification holds on the schematic) or **RTL** / **routed** for the controller.
**Runs.** "CI" is `bash .ci/run` on a clean clone of commit d4e1650 with an empty HOME
(2026-12-23, `signoff run signoff/lipsa_core.toml` then `signoff/lipsa.toml`, whole); "corners"
is `make corners` (2026-12-23, the same core) for the figures the sign-off does not print.

## Conditions
- Fixture at both ports: 50 ohm source; 1 uH shunt choke with 157 ohm (Q 20 at 500 MHz); 2.2 nF
  series DC block with 7 mohm; 0.25 pF pads at RFIN and RFOUT; 1 nF output block to a 50 ohm load.
- IREF 50 uA into the pin (source from VDD with 1 Mohm and 1 pF beside it). VDDD 1.2 V +-10%.
- Corners (locked): tt 3.3 V 27 C; ss_hot 3.0 V 105 C; ff_cold 3.6 V -40 C; sf_cold 3.6 V -40 C
  (VDDD 1.08 V); fs_hot 3.0 V 105 C. Mismatch: 20 fixed-seed samples at tt.
- NF from .noise, the source noiseless and F = 1 + inoise^2 / (4 k T0 Rs) at T0 = 290 K; two-tone
  200 + 250 MHz at -22 dBm each, IMD2 the worse of 50 and 450 MHz, IMD3 at 300 MHz, 100 ns
  window after 400 ns.

## Locked rows, per corner

| row | limit | tt | ss_hot | ff_cold | sf_cold | fs_hot | source, run |
|---|---|---|---|---|---|---|---|
| gain: lowest \|S21\|^2, 50-880 MHz (dB) | >= 10 | 11.95 | 10.95 | 12.70 | 12.65 | 10.93 | extracted, CI |
| nf: highest NF, 50-880 MHz (dB) | <= 5 | 3.93 | 4.41 | 3.55 | 3.19 | 4.56 | extracted, CI |
| s11: highest \|S11\|, 50-880 MHz (dB) | <= -7 | -9.59 | -8.65 | -9.71 | -9.58 | -9.26 | extracted, CI |
| iip2: two-tone at -22 dBm a tone, worse of 50 and 450 MHz (dBm) | >= 20 | 33.83 | 35.09 | 35.24 | 36.34 | 29.19 | extracted, CI |
| iip2_mismatch: worst of 20 samples at tt (dBm) | >= 22 | 33.39 (sample 18; best 34.33) | | | | | extracted with the kit's mismatch, CI |
| iip2_stretch (dBm, tt) | >= 30 (stretch) | 33.83 | | | | | extracted, CI |
| iip3: IMD3 at 300 MHz (dBm) | reported, not held | 9.61 | 9.20 | 9.55 | 11.03 | 8.27 | extracted, corners |
| function_tt / function: 200 MHz gain in the two-tone transient (dB) | >= 10 | 13.73 | 13.04 | 14.27 | 14.47 | 12.87 | extracted, CI |
| monitor: TMON error 10 us after selection, 100 pF (mV) | <= 2 | 0.0028 | 0.0182 | 0.0004 | 0.0055 | 0.0016 | extracted core, controller as transistors, CI |
| power: idle, all supplies and IREF (mW) | <= 60 (tt) | 58.76 | | | | | extracted core, CI |
| stability: lowest mu, 10 MHz-6 GHz | >= 1 | 1.068 | 1.067 | 1.065 | 1.057 | 1.085 | extracted, CI |
| startup: settle after the 1 us ramp (us) | <= 10 | 3.15 | 3.37 | 2.62 | 5.04 | 2.41 | extracted core, controller as transistors, CI |
| headroom: lowest Vds - Vdsat, signal path, 3.0/3.6 V x -40/105 C (mV) | >= 50 | 153.9 | 107.9 | 121.8 | 190.4 | 116.9 | schematic operating point, CI |
| bias_sources: largest bias-source error, same points (%) | <= 5 | 3.32 | 3.05 | 3.62 | 3.26 | 3.73 | schematic operating point, CI |
| core_gain: the drawn core alone, lowest \|S21\|^2 (dB) | >= 10 | 11.95 | 10.95 | 12.70 | | | extracted, CI (signoff/lipsa_core.toml) |
| model_gain: model against transistors, 200 MHz (dB) | <= 0.5 | not built (pending) | | | | | model |
| cso_stretch: 137 tones at -40 dBm (dBc) | <= -45 (stretch) | not built (pending) | | | | | model |
| ctrl_bench / ctrl_reset: failed checks / unknown outputs | 0 / 0 | 0 / 0 | | | | | RTL in Icarus, CI |
| ctrl_routed: route, antenna, DRC and electrical violations | 0 | 0 | | | | | controller through stock ORFS, CI |
| ctrl_slack_slow / ctrl_slack_fast: worst slack, 5% derate (ns) | >= 0 | 0.272 / 0.087 | | | | | routed controller, OpenSTA, CI |

Rows that the specification holds on the schematic: iip2_mismatch (here simulated on the
extraction, which holds more: 20 samples 33.39-34.33 dBm; a 4-sample schematic run at tt,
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

## Extension corners (extracted, corners run)

| figure | ss_cold * | sf_hot * | fs_cold * |
|---|---|---|---|
| gain, lowest 50-880 MHz (dB) | 12.37 | 11.14 | 12.40 |
| S11, highest (dB) | -9.44 | -8.87 | -9.76 |
| NF, highest (dB) | 3.11 | 4.41 | 3.23 |
| mu, lowest to 6 GHz | 1.054 | 1.067 | 1.069 |

## Operating point (schematic, `op` bench)

I1 1.25 mA at tt (the CG stack), N x I1 2.5 mA (mirror outputs), I2 13.2 mA (inverter); RFIN at
1.35 V, RFOUT at 1.12 V, sense nodes sp 2.37 V and sn 0.55 V. Lowest Vds - Vdsat of the signal path
over the five corners x 3.0/3.6 V x -40/105 C: 107.9 mV (Mn1, ss_hot at 3.0 V, 105 C); bias current sources within
3.73% of their design currents; mirror ratios 1.98-2.00 (PMOS) and 1.85-1.90 (NMOS) against 2.

## Power and pins

| pin | level | note |
|---|---|---|
| VDD | 3.0-3.6 V | 58.8 mW idle at tt from VDD, VDDD and IREF together (pwrup, extracted core, CI); 17.8 mA from VDD |
| VDDD | 1.08-1.32 V | the test controller (kit 1.2 V cells); 4.5 uA idle at tt with the clock running (pwrup, CI) |
| IREF | 50 uA into the pin | from a current source on VDD |
| RFIN, RFOUT | AC-coupled off chip | RFIN biased at ~1.35 V by the CG pair, RFOUT at ~1.1 V |
| TMON | 0 to VDD | high impedance outside test mode; into the tester's 100 pF |
| CLK | 27 MHz, 0/VDDD | |
| RST_N, TEST_EN, TEST_SEL | 0/VDDD, asynchronous | the controller synchronises them |

Test mode: with TEST_EN high, TEST_SEL selects the channel (0: NMOS branch, sense node sn; 1:
PMOS branch, sp); on any change the controller opens both gates for two clock cycles, then
closes the selected one. The reading is within 2 mV of its sense node 10 us after selection
(monitor row above). The production screen on the two readings is not built yet.

## Curves

![gain and S11 across the band at the five corners](lipsa_sp.png)

![noise figure across the band at the five corners](lipsa_nf.png)

Both plots: `make plots` (lipsa/plots.py, their generator), the sp and noise benches through
`signoff sim` at each corner on the extracted core.

![the drawn core](lipsa_core_layout.png)

The layout: `make layout-png` (layout/lipsa_core.py --png). C1 (6 x 8.2 pF) on the left with
RFIN on its top plate; the transistor band (PMOS rows over NMOS rows, the CG column, the 12 + 12
inverter units, the mirrors in common centroid with dummies, the cascodes); C2 above; the bias
block with its bypass caps below; the test mux at the right edge, away from RFIN.

## Not yet in this datasheet
The Verilog-A model and the multitone CSO/CTB figures, the model's gain agreement and the
tester's screen are not built yet (`signoff/pending`).
