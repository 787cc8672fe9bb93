# Lipsa

Lipsa is a 50-880 MHz single-ended wideband LNA hard macro for the broadcast TV tuner of an
automotive infotainment chip, on IHP SG13G2 with sg13_hv MOS, 3.0-3.6 V, -40 to 105 C. It holds
its IIP2 without a balun by IM2 cancellation in complementary NMOS/PMOS push-pull, laid over
thermal-noise cancelling by current amplification (Im, Nam, Kim and Lee, "A wideband CMOS low
noise amplifier employing noise and IM2 distortion cancellation for a digital TV tuner", JSSC
2009). A DC test mux lets a production tester read, through one pin, RFOUT's DC level against an
on-die replica of a balanced part (the inverter's N/P balance, which sets most of the IM2 residue)
and each mirrored branch against its cascode's gate line.

The specification's rows and limits stand in its locked table `signoff/lipsa.limits.toml`,
which the sign-off judges and the project never edits.

## Block diagram

```
              fixture (off-chip)                lipsa_core
 50 ohm --+-- C_blk 2.2n -- RFIN --+--> cg_pair: VDD-Mp3(diode,gp)-Mn1-RFIN-Mp1-Mn3(diode,gn)-VSS
 port     L_ch 1u                  |        gp --> mirrors: 2 x Mp3, cascoded (sp) --+
          |                        |        gn --> mirrors: 2 x Mn3, cascoded (sn) --+
         VSS                       +-- C1 -- x --> cs_inv: Mn2 gate                 +-- RFOUT -- 1n -- 50 ohm
                                   (49 pF)   x -- C2 -- gp2 > Mp2 gate              |   |
                                             x <-------- RF (rppd, 1.1k) -----------+   +-- snubber 95R+0.54p
 IREF --> bias --> vbn, vbp (CG gates, replicas), vcp, vcn (cascodes), vbp2 -- Rb --> gp2
          bias, test mode only: rn/rp (copies of Mn5/Mp5), rep (one Mp2 unit into one Mn2 unit)
 sn, rn, sp, rp, RFOUT, rep -- R_iso --> tmux: level shifters, thick-oxide TGs --> TMON (100 pF)
 CLK, RST_N, TEST_EN, TEST_SEL[2:0] --> lipsa_ctrl (1.2 V kit cells) --> tm/tmb, sel0-5/selb0-5 --> tmux
```

The CG pair's two devices share one current; their currents reach RFOUT through the two N = 2
mirrors with opposite signs, the inverter's through Mn2 and Mp2: the linear terms add and the
second-order terms of the NMOS and PMOS halves (and of the CG and CS halves) cancel. The
inverter also cancels the CG devices' channel noise. Blocks are one file each in `cells/`,
hand-written SPICE with the reason for each size beside the device. The core is drawn by one
KLayout script, `layout/lipsa_core.py` (with the bias and test-mux blocks in
`layout/periphery.py`), from the kit's device cells; every bench that holds the core simulates
its Magic extraction.

![the drawn core, 545 x 237 um](doc/lipsa_core_layout.png)

## Results

The core is drawn: every row that holds the core is judged on its **extracted** layout (Magic,
capacitance only) at each locked corner; the `op` and `em` rows are the schematic operating point
(a DC point that C-only extraction leaves unchanged), and `mon` runs the schematic, as the
specification holds the monitor row. Run: "CI" is `bash .ci/run` on a clean clone of commit
b90a65c, empty HOME, 2026-12-24: `signoff run signoff/lipsa_core.toml` SIGNOFF PASS; in
`signoff run signoff/lipsa.toml` every row below named "CI" was met, but the run failed on `mon`
at tt and ff_cold ('timestep too small') and on `model` and `multitone` (a block deck left on
the bias block's old ports), both mended after it; those rows name the runs of the mended code.
Worst over the five locked corners (per corner in [doc/datasheet.md](doc/datasheet.md), with
plots):

| row | limit | worst | where | source |
|---|---|---|---|---|
| gain (lowest \|S21\|^2, 50-880 MHz) | >= 10 dB | 10.80 dB | fs_hot, 880 MHz | extracted, CI |
| nf (highest, 50-880 MHz, referred to 290 K) | <= 5 dB | 4.55 dB | fs_hot, 50 MHz | extracted, CI |
| s11 (highest, 50-880 MHz) | <= -7 dB | -8.61 dB | ss_hot, 880 MHz | extracted, CI |
| iip2 (200 + 250 MHz, -22 dBm each) | >= 20 dBm | 29.2 dBm | fs_hot | extracted, CI |
| iip2_mismatch (worst of 20 samples, tt) | >= 22 dBm | 33.4 dBm | tt sample 9 | extracted, kit mismatch, CI |
| iip2_stretch (tt) | >= 30 dBm | 33.9 dBm | tt | extracted, CI |
| iip3 (reported, not held) | - | 8.3 dBm | fs_hot | extracted, CI |
| function_tt, function (200 MHz gain in the transient) | >= 10 dB | 13.7 dB (tt), 12.9 dB | fs_hot | extracted, CI |
| monitor (every channel, TMON 10 us after selection, 100 pF) | <= 2 mV | 0.068 mV | ss_hot, channel rp (the largest bias move while a line is read 0.005 mV; on entering test mode vbp2 9.8-16.3 mV, settled by the first selection) | schematic, controller as transistors, tester's program, gear, no retry; `signoff sim signoff/lipsa.toml mon` at all five corners, 2026-12-24 (this circuit) |
| power (tt) | <= 60 mW | 58.77 mW | tt | extracted core, CI |
| stability (mu, 10 MHz-6 GHz) | >= 1 | 1.045 | sf_cold, 5.9 GHz | extracted, CI |
| startup | <= 10 us | 5.02 us | sf_cold | extracted core, controller as transistors, CI |
| headroom (op: lowest Vds - Vdsat, 3.0/3.6 V x -40/105 C) | >= 50 mV | 108 mV | ss_hot, 3.0 V, 105 C (Mn1) | schematic operating point, CI |
| bias_sources (op: largest bias-source error) | <= 5% | 3.7% | fs_hot, 3.0 V, -40 C | schematic operating point, CI |
| em (the project's own: current / DC limit, every drawn conductor, RF and test mode) | <= 1 | 0.741 | ff_cold, 3.6 V, -40 C, test mode (XRcns's vss head, Metal1) | schematic operating point in the drawn widths, CI |
| core_gain (the drawn core alone) | >= 10 dB | 10.82 dB | ss_hot | extracted (signoff/lipsa_core.toml), CI |
| ctrl_bench, ctrl_reset | 0, 0 | 0, 0 | - | RTL in Icarus, CI |
| ctrl_routed, ctrl_slack_slow, ctrl_slack_fast | 0, >= 0, >= 0 ns | 0, 0.270, 0.087 ns | - | controller through stock ORFS, CI |
| model_gain (\|model - transistors\|, 200 MHz) | <= 0.5 dB | 0.063 dB | tt (the other corners not rerun) | model against extracted; `signoff sim signoff/lipsa.toml model --corner tt` of commit 1112c57 (the CI's model bench had failed on benches/model_cs.sp) |
| cso_stretch (137 carriers at -40 dBm, one seeded realisation) | <= -45 dBc | -47.84 dBc | tt, channel 128 (823.25 MHz) | model fitted at tt; `signoff sim signoff/lipsa.toml multitone --corner tt` of commit 1112c57 (the CI's had failed with the model bench) |

The production IM2 screen (`make tester`, recorded, not in CI; schematic) judges both branches
against their references (sn - rn, sp - rp), their current ratio and RFOUT against the on-die
replica, each within static limits from the mismatch run (datasheet, "Production screen"). Its
last full run (the circuit just before the reference stack got its own diodes, 2026-12-24)
passed the nominal parts of tt, ss_hot, ff_cold and fs_hot (sf_cold's transient stopped),
rejected the planted inverter imbalance, the Mn2 and Mp2 opens and both ladder parts under 20 dBm,
and accepted the mirror imbalance and the Mn4, Mp4, Mn1, Mp1 opens (listed misses); over the
mismatch run, whose IIP2 spans only 34.1-35.4 dBm, no reading correlates with IIP2 beyond |0.32|.

The drawn core alone (`signoff/lipsa_core.toml`): DRC clean, LVS matched, its LEF abstract
(build/layout/lipsa_core.lef, written by the layout script: 544.86 x 236.5 um, 20 pins, each on
its own metal and reaching the macro's edge, OBS over the metal drawn on each layer bloated by
its spacing) passing signoff's lef check and the project's reach test (`tests/test_lef.py`),
every part of its N+ Activ outside NWell within 20 um of a substrate tie (LU.b, `tests/test_latchup.py`),
core_gain 10.82 dB at ss_hot (extracted); 0.129 mm2 (`signoff run signoff/lipsa_core.toml` of
commit 520542a, SIGNOFF PASS). Before drawing, the schematic with its plates and wiring estimated
held gain 10.24 dB, NF 4.81 dB, S11 -7.57 dB at the worst corners, short of the margins set for
it (10.8 dB, 4.6 dB, -7.8 dB; `doc/design_review.rst`); the extraction reads more margin, since
the kit's pre-layout device model carries estimated overlap and fringe capacitance that the drawn
wiring replaces.

## Set-up and use

Two commands set up a fresh machine of this kind (Debian 13 with the EDA tools and the IHP kit
under `$PDK_ROOT`); the first also runs the whole LNA at typical, the second passes the tests:

    bash .ci/setup && make typ
    make test

`make test` runs pytest and then the sign-off, whole, of both configurations:
`signoff/lipsa_core.toml` (the drawn core alone: DRC, LVS, extraction and row core_gain on the
extraction) and `signoff/lipsa.toml` (every row of the specification, each bench on the drawn
core's extraction). **`signoff` is a tool this project needs** (installed on the machine, not in
this repository): it runs the benches at the locked corners and holds each figure to the
specification. Only its last line `SIGNOFF PASS`
signs a figure off; `SIGNOFF OPEN` means that everything that failed is on the pending list
`signoff/pending`, which CI prints.

| target | what it does |
|---|---|
| `make build` | synthesises the test controller (yosys, kit 1.2 V cells) and writes its gate netlist as SPICE; draws the core's GDS with its LEF abstract and its record of DC conductors (`layout/lipsa_core.py`: build/layout/lipsa_core.gds, .lef, .em.json, generated, not committed); compiles the Verilog-A model (`make model`: OpenVAF, build/model/) |
| `make layout` | the GDS, then `signoff run signoff/lipsa_core.toml` (DRC, LVS, extraction, core_gain), then `signoff run signoff/lipsa.toml` (every bench on the extraction); `make layout-png` redraws `doc/lipsa_core_layout.png` |
| `make typ` | S-parameters, NF (.noise) and the two-tone test (200 + 250 MHz at -22 dBm each, and 6 dB lower and higher: IIP2 with its tone level and the IMD slopes) at tt, as a table; like `make corners` and `make crossings` it runs its benches side by side, `JOBS=N` at once (the core count by default), each bench's lines in build/results/BENCH.CORNER.txt |
| `make corners` | the same benches, stab and poles at the five locked corners and at the extension set outside them (ss_cold, sf_hot, fs_cold at 3.0 V: `benches/lipsa_ext.toml`), one table |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (slow and cold, fast and hot at low supply, passives at the other extreme), with whether each block still works |
| `make mc` | the two-tone bench over the 20-sample fixed-seed mismatch run at tt: nominal, lowest, highest and sigma of each figure |
| `make plots` | the datasheet's plots (generated by `lipsa/plots.py`): gain and S11 (`doc/lipsa_sp.png`), NF (`lipsa_nf.png`), IIP2 against tone level (`lipsa_iip2.png`), the model against the transistors (`lipsa_model.png`) |
| `make ctrl-tb` | the controller's self-checking Icarus bench |
| `make test` | pytest, then the sign-off of both configurations |
| `make multitone` | the model fitted anew at tt, then 137 carriers at -40 dBm each (55.25 + 6k MHz): CSO at every channel and CTB with each channel's carrier off (`lipsa/multitone.py`); `make multitone-png` redraws `doc/lipsa_multitone.png` from it |
| `make tester` | the production IM2 screen, recorded and not in CI (`lipsa/tester.py`, `benches/tester.toml`; `TESTER_JOBS=N` ngspice at once, 8 by default): both branches against their references (sn - rn, sp - rp), their current ratio and RFOUT against the replica, each within static limits from the 20-sample mismatch run, read from an operating point a channel (`benches/tester_op.sp`) and scored against each part's IIP2 over the mismatch run, an enlarged-mismatch set, the planted mirror and inverter imbalances and their ladders, a defect set (one unit open in each of Mn2, Mp2, Mn4, Mp4, Mn1, Mp1) and the five corners' nominal parts; for those five, the transient tester program (test mode through the controller as transistors, every channel read into 100 pF) is held against the op; prints the limits, each reading's correlation with IIP2, the verdicts, the ladders, the score and the misses |
| `make mon-clk` | the monitor row's bench with CLK running at 27 MHz throughout (`mon --at clk_gated=0`) at tt and sf_cold, recorded and not in CI (~50 min a corner) |

## Repository

| folder | holds |
|---|---|
| `cells/` | the blocks: `cg_pair`, `mirrors`, `cs_inv`, `bias`, `tmux` (leaf cells), `lipsa_core`, `lipsa` (top with the controller) |
| `layout/` | `lipsa_core.py`, the script that draws the whole core from the kit's PCells, and `periphery.py`, its bias and test-mux blocks |
| `rtl/` | `lipsa_ctrl.sv`, its bench, the synthesis script and the gate-netlist-to-SPICE converter |
| `model/` | `lipsa_lna.va`, the Verilog-A model of the core (OpenVAF) |
| `benches/` | plain ngspice decks (sp, noise, twotone, twotone_low, twotone_high, stab, poles, op, mon with its body `mon_body.spice`, pwrup, ctrl_gates; the model bench's block, core and model decks `model_*.sp`, multitone, tester, tester_op, tester_twotone); `lipsa_ext.toml` and `tester.toml`, configurations for `signoff sim` only, the fixture, the RF harness, the tie cells |
| `lipsa/` | Python: ngspice raw reader, intercept extractor, stability, power-up, operating-point (`op` bench), the test mux's readings (`mon` bench, `mon.py`), electromigration (`em` bench, `em.py`), the model's characterisation (`model` bench), multitone CSO/CTB, the tester's screen and score (`tester.py`), plot and results-table scripts |
| `flow/ctrl/` | the controller through the kit's stock OpenROAD flow (command bench ctrl_flow) |
| `signoff/` | the two sign-off configurations (`lipsa.toml`, `lipsa_core.toml`), the locked limits' copies, the pending list |
| `tests/` | pytest; `cases/` holds the inputs the project writes (decks, planted-fault patches, the tester's planted imbalances and defects in `cases/tester/`, the em bench's hand-written record and tech LEF excerpt, the LEF test's hand-written macros, the latch-up test's hand-written layouts), `fixtures/` what tools printed |
| `doc/` | the datasheet (`datasheet.md`) and its plots, the review table (`design_review.rst`) |
| `notes/failures.md` | each design failure met: what, cause, fix |

## CI

`.ci/run` installs the Python packages (`requirements.txt`), checks that the EDA tools, KLayout's
Python module and the kit are on the machine, builds from source (the controller's netlist, the
core's GDS with its LEF and EM record, and the model) and runs `make test`. The CI run of commit
b90a65c on this machine (8 cores, clean clone, empty HOME, 2026-12-24) ran past the 45 min aimed
at: pytest 66 s and `signoff/lipsa_core.toml` under a minute, then in `signoff/lipsa.toml` the 25
extracted two-tone transients (20 of them the mismatch samples, ~5 min each), `mon` (~12 min a
corner on the schematic under the tester's program) and `pwrup` (39-43 min a corner on the
extraction: the six-channel controller's 46 cells clock at 27 MHz for 21 us) set its length; no
window, step, sample count or unit instance was cut for time. The run took 4581 s (76 min) with
`make tester` at the lowest priority beside it, and its `signoff run signoff/lipsa.toml` failed as
above (its planted faults, em_mn2_strap among them, were all caught: 4 of 4). `make corners` took 1
h 56 min and `make crossings` 59 min before this change (one core a run, in parallel).

Since that run `pwrup` clocks the controller only where it has work, as the tester's program does:
RST_N holds it in reset through the ramp, CLK runs one burst of 41 cycles from the ramp's end to
1 us after RST_N's release (27 edges after it; the synchronisers need two to reach the idle state)
and then stands still, low, for the rest of the same 21 us window at the same step. The `power`
row still counts the running clock: p_mw is VDD's power over the last 5 us plus VDDD's over the
burst's whole clock periods once the controller is idle (benches/pwrup.sp, lipsa/pwrup.py). One
corner now takes 4 min 43 s at tt and 5 min 54 s at fs_hot, against 40 min 17 s at tt with CLK
running throughout, with the same figures (tt: settle_us 3.141 us, p_mw 58.770 mW both ways; fs_hot:
settle_us 2.428 us, the CI's 2.43); runs: `signoff sim signoff/lipsa.toml pwrup --corner C
--samples 0` on the extracted core, one other of these runs beside each and a machine shared with
other work, 2026-12-24 (notes/failures.md, 33). The whole CI has not been timed with this change
yet. `make typ` runs its five benches side by side: 909 s with `JOBS=2` (2026-12-24, same
machine), where its runs' own times add up to 1315 s (sp 5 s, noise 6 s, the three two-tone
transients 383-501 s); with the default of one job a core it is bounded by its longest run.
