# Lipsa datasheet (first cut, schematic)

50-880 MHz single-ended LNA hard macro, IHP SG13G2, sg13_hv MOS, VDD 3.0-3.6 V, -40 to 105 C.
Noise cancelling by current amplification (CG pair mirrored 3:1 against a CS inverter), IM2
cancelling by complementary NMOS/PMOS push-pull, DC test mux on one pin.

**Source of every figure below: the schematic** (kit models, junction areas on every MOS,
estimated wire loads in the leaf cells; no layout has been drawn yet, so no figure is from an
extracted layout). Rows the specification holds "extracted" are therefore met on the schematic
only. **Run:** CI run of 2026-12-22 (`bash .ci/run` on a clean clone of the commit before this table, empty HOME: `signoff run signoff/lipsa.toml`, SIGNOFF OPEN).

## Conditions
- Fixture at both ports: 50 ohm source; 1 uH shunt choke with 157 ohm (Q 20 at 500 MHz); 2.2 nF
  series DC block with 7 mohm; 0.25 pF pads at RFIN and RFOUT; 1 nF output block to a 50 ohm load.
- IREF 50 uA into the pin (source from VDD with 1 Mohm and 1 pF beside it). VDDD 1.2 V +-10%.
- Corners (locked): tt 3.3 V 27 C; ss_hot 3.0 V 105 C; ff_cold 3.6 V -40 C; sf_cold 3.6 V -40 C
  (VDDD 1.08 V); fs_hot 3.0 V 105 C. Mismatch: 20 fixed-seed samples at tt.
- NF from .noise with the source resistor at 290 K; two-tone 200 + 250 MHz at -22 dBm each,
  IMD2 the worse of 50 and 450 MHz, IMD3 at 300 MHz, 100 ns window after 400 ns.

## Figures

| row | limit | tt | ss_hot | ff_cold | sf_cold | fs_hot | source |
|---|---|---|---|---|---|---|---|
| gain: lowest \|S21\|^2, 50-880 MHz (dB) | >= 10 | 11.47 | 10.45 | 12.20 | 12.28 | 10.34 | schematic |
| nf: highest NF, 50-880 MHz (dB) | <= 5 | 4.09 | 4.69 | 3.56 | 3.41 | 4.84 | schematic |
| s11: highest \|S11\|, 50-880 MHz (dB) | <= -7 | -8.90 | -7.47 | -9.20 | -9.01 | -8.20 | schematic |
| iip2: two-tone, worse of 50 and 450 MHz (dBm) | >= 20 | 39.53 | 39.01 | 43.79 | 43.09 | 31.03 | schematic |
| iip2_mismatch: worst of 20 samples at tt (dBm) | >= 22 | 36.22 (sample 8; best 45.66) | | | | | schematic |
| iip2_stretch (dBm, tt) | >= 30 (stretch) | 39.53 | | | | | schematic |
| iip3: IMD3 at 300 MHz (dBm) | reported, not held | 8.63 | 8.55 | 8.54 | 10.08 | 7.51 | schematic |
| function_tt / function: 200 MHz gain in the two-tone transient (dB) | >= 10 | 13.82 | 13.23 | 14.32 | 14.64 | 12.89 | schematic |
| monitor: TMON error 10 us after selection, 100 pF (mV) | <= 2 | 0.0023 | 0.0152 | 0.0003 | 0.0051 | 0.0012 | schematic |
| power: idle, all supplies and IREF (mW) | <= 60 (tt) | 55.42 | | | | | schematic |
| stability: lowest mu, 10 MHz-6 GHz | >= 1 | 1.08 | 1.07 | 1.07 | 1.07 | 1.09 | schematic |
| startup: settle after the 1 us ramp (us) | <= 10 | 3.35 | 3.68 | 2.76 | 5.29 | 2.63 | schematic |
| model_gain: model against transistors, 200 MHz (dB) | <= 0.5 | not built (pending) | | | | | model |
| cso_stretch: 137 tones at -40 dBm (dBc) | <= -45 (stretch) | not built (pending) | | | | | model |
| ctrl_bench / ctrl_reset: failed checks / unknown outputs | 0 / 0 | 0 / 0 | | | | | RTL in Icarus |
| ctrl_routed: route, antenna, DRC and electrical violations | 0 | 0 | | | | | controller through stock ORFS |
| ctrl_slack_slow / ctrl_slack_fast: worst slack, 5% derate (ns) | >= 0 | 0.272 / 0.087 | | | | | routed controller, OpenSTA |


## Curves

![gain and S11 across the band at the five corners](lipsa_sp.png)

![noise figure across the band at the five corners](lipsa_nf.png)

Both plots: `make plots` (lipsa/plots.py, their generator), sp and noise benches through
`signoff sim` at each corner, schematic.

## Operating point (tt, schematic, scratch op deck)
I1 1.40 mA (CG stack), N x I1 3.8-3.9 mA (mirror outputs), I2 11.2 mA (inverter); VDD current
16.8 mA; RFIN at 1.51 V, RFOUT at 1.08 V, sense nodes sp 2.79 V and sn 0.43 V.

## Not yet in this datasheet
The Verilog-A model and the multitone CSO/CTB figures, the model's gain agreement, the drawn and
extracted core, the tester's screen and the extension corners are not built yet
(`signoff/pending`).
