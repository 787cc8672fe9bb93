Lipsa design review
===================

The review table of the project: every finding raised against the block design and against the
first cut, with the test or run that shows its fix and what that run gave. R1-R10 are the first
review of the block design, S1-S3 its second review, C1-C8 and M1-M8 the review of the first cut
(schematic), D1-D6 the review of the drawn core, the model and the tester, G1-G5 the review of
the repairs (G2: the production screen) and of the gain-mode plan (G1, G3-G5, open until the gain
modes are built), J1-J7 the review of the screen, the EM record and the LEF. Each cell names its
source: rows R1-R10 and S1-S3 were run on the first cut's schematic (junction areas and
estimated wire loads), except the tester's results in S1-S3, run on this cut's schematic by
``make tester``; rows C and D on the schematic of this cut or on the extracted drawn core,
as they say. "CI run" is the project's whole sign-off (``make test``: the first cut's run of
2026-12-22 for R and S, the drawn core's of 2026-12-23 for C and D); "signoff sim X --corner C"
is one bench at one corner. A cell that says "open" has no test or run yet.

.. list-table::
   :header-rows: 1
   :widths: 5 25 35 35

   * - #
     - finding
     - test or run
     - result
   * - R1
     - Start-up limited by the fixture's DC blocks.
     - ``pwrup`` at every corner (settle_us), fixture with 2.2 nF in and 1 nF out; settled values
       over the last 5 us, drift checked over the 5 us before.
     - settle_us 3.35 (tt), 3.68 (ss_hot), 2.76 (ff_cold), 5.29 (sf_cold), 2.63 us (fs_hot), drift
       0.000% / 0.000 mV (CI run); a first 100 kohm Rb had needed 20 us (notes/failures.md, 8).
   * - R2
     - Input capacitance budget left out Miller and parasitics.
     - ``sp`` at ff_cold and ss_hot; the C_in terms named in ``cells/cs_inv.spice``.
     - S11 max -7.47 dB at ss_hot, -9.20 dB at ff_cold (CI run): met; ~1.9 pF of terms against
       the 3.3 pF budget, 2.35 pF read by an ac run at 200 MHz.
   * - R3
     - Noise-cancelling ratio doubled in the reference's eq. (10).
     - I2 sweep of ``noise`` at every corner: I2 set by XMnbe (the Mp2 replica's current),
       recorded under "R3 sweep" below.
     - NF falls monotonically with I2 up to the power limit: no minimum inside 60 mW, because past
       the nodal cancelling point the inverter's own noise is what more gm2 buys down; XMnbe =
       28 um chosen (NF 4.07 dB tt, 4.84 dB fs_hot; 55.4 mW). NF figures from the noise deck
       before C6 (0.14-0.16 dB high).
   * - R4
     - Unequal mirror poles.
     - ``poles`` bench (``benches/poles.sp``): -3 dB of each diode gate against the input.
     - PMOS 1080 MHz, NMOS 1555 MHz at tt (ratio 0.69); 907 and 1155 MHz at ss_hot (ratio 0.79)
       (signoff sim poles): the 10% budget is NOT met and the PMOS pole is under 1 GHz at ss_hot
       (open; IIP2 still 31-44 dBm at every corner). See C5.
   * - R5
     - Phase skew between the inverter's gates.
     - C2 couples from x; ``twotone`` at sf_cold and fs_hot; ``noise`` at ss_hot.
     - IIP2 43.1 dBm (sf_cold), 31.0 dBm (fs_hot); NF at 50 MHz, ss_hot, 4.48 dB (CI run; noise
       deck before C6).
   * - R6
     - NF referred to the corner temperature.
     - ``noise``: source resistor at 16.85 C, load noiseless; hand check below.
     - The hand check agreed with the deck to 0.001 dB, but recomputed the deck's own formula and
       could not see that the instance temperature was wrong: superseded by C6.
   * - R7
     - The model could not match the gain.
     - RF explicit in ``model/lipsa_lna.va``; the paths as short-circuit transconductances (RF
       removed, output held), and the inverter's self-bias loop as its own term; the ``model``
       bench (lipsa/model.py) at every corner (model_gain row).
     - gain_err_db 0.056 (tt), 0.098 (ss_hot), 0.018 (ff_cold), 0.049 (sf_cold), 0.087 dB
       (fs_hot) against 0.5 (``signoff sim signoff/lipsa.toml model``, 2026-12-23, commit
       6095c8c; model against the extracted core). The model's IIP2 and IIP3 agree within
       0.04 dB (fitted there); its lowest in-band gain reads 0.44-0.57 dB above the transistors'
       (880 MHz), its highest NF 0.3-0.45 dB above.
   * - R8
     - Two-tone figures could be numerical noise.
     - Extractor tests (synthetic polynomial, swapped tones, truncated raw, IMD2 below the floor);
       10 MHz grid and floor test in every run; ``twotone_low`` 6 dB lower for the slopes.
     - Tests pass (pytest, CI run); floor -103 to -124 dBc at the five corners with the IMD2
       products at -53 to -78 dBc, >= 40 dB above it (CI run); slopes at tt 2.4 (IMD2 450 MHz),
       2.5 (50 MHz), 3.1 (IMD3) (signoff sim twotone/twotone_low): IMD2 falls faster than 2:1
       near its null, as higher even orders take part. See C7 and C8.
   * - R9
     - Corners missed worst cases.
     - Locked corners sf_cold and fs_hot run; ``make corners`` extension set (ss_cold, sf_hot,
       fs_cold).
     - Locked set run in CI; the extension set and the crossings are recorded below (section
       "R9: extension corners and crossings"): every block works at each, no row missed.
   * - R10
     - Monitor bench missed its worst start.
     - ``mon`` from .ic 0 V, PMOS channel first, a reading counts only after a > 100 mV move
       within 1 us, TMON held to 0 V before any selection.
     - err_mv 0.0023 (tt), 0.0152 (ss_hot), 0.0003 (ff_cold), 0.0051 (sf_cold), 0.0012 mV
       (fs_hot) (CI run); the planted swapped gate drive fails it (tried at one corner; a
       release-only [[fault]]).
   * - S1
     - Mux sensed nodes blind to the IM2 balance: the diode gates gn and gp are set by Mn3 and
       Mp3 alone, which share the one stack current, so a strong Mp4, Mn4, Mn2 or Mp2 leaves both
       readings unchanged, and gp moves with VDD.
     - Sense nodes moved to the mirror output drains under their cascodes (``sn`` below Mn5,
       ``sp`` above Mp5, ``cells/mirrors.spice``): each moves with its own branch current; the
       tester refers the PMOS reading to VDD.
     - Built. ``make tester`` (schematic, tt; run of 2026-12-23): both planted cases stay inside
       the screen's limits and are listed misses. The planted mirror mismatch (NMOS mirror output
       units 10% narrow, ``tests/cases/tester/mirror_imbalance.patch``) moves vn by +10.40 mV and
       the ratio by +1.16 robust sigma (IIP2 34.88 -> 33.27 dBm); the planted inverter mismatch
       (Mn2 10% narrow, ``inverter_imbalance.patch``) moves vn by +0.72 mV, vp by -0.37 mV and the
       ratio by +0.11 robust sigma (IIP2 -> 31.53 dBm): as the review feared, it moves V(RFOUT)
       (+26.4 mV), which sn and sp see only through the cascodes. Over the mismatch run the
       ratio's correlation with IIP2 is -0.03, V(RFOUT)'s -0.85; the readings' spread is the
       cascode biases' (notes/failures.md, 23: a circuit change, not made).
   * - S2
     - A screen scored only on good parts cannot show it rejects bad ones: once the 22 dBm
       mismatch row is met, all 20 samples are good and an always-pass screen scores perfectly.
     - ``make tester``: the 20-sample score plus a recorded set with enlarged mismatch or a planted
       N/P imbalance holding parts below 20 dBm, listing bad parts accepted and good rejected.
     - ``make tester`` (schematic, tt; run of 2026-12-23, exit 0, 118 min on 3 cores). Limits
       0.5395-0.6559 (median +- 6 robust sigma of the mismatch run's ratio, never from IIP2);
       good means IIP2 >= 22 dBm. Mismatch run: 20 of 20 good and accepted (IIP2 34.08-35.42
       dBm). Enlarged mismatch (4 x the kit's MOS sigmas, 10 samples, seed 2): IIP2 32.69-35.34
       dBm, none bad: 9 accepted, 1 good part rejected (listed). Planted N/P imbalance set (no
       mismatch): the mirror's alone (Mn4 x 0.7, x 1.3: 30.56, 40.76 dBm) and the inverter's
       alone (Mn2 x 0.5, x 0.3: 23.74, 22.04 dBm) good and accepted; both together (Mn2 x 0.3
       with Mn4 x 0.6 and x 0.5) 19.54 and 18.96 dBm, bad and rejected (+6.92, +8.43 robust
       sigma) for their mirror part. No part under 20 dBm comes from the kit's mismatch, even at
       4 x; the ratio's correlation with IIP2 over the mismatch run is -0.03. Misses listed: the
       two planted cases (S1) and the one good part rejected.
   * - S3
     - One seed, two decks, different parts: if draws follow netlist order, the controller's
       devices in the tester's deck shift every later draw.
     - The core expanded first in every deck (``benches/rfcore.spice``); the tester compares the
       drawn mismatch values of named core devices sample by sample.
     - ``make tester`` (schematic, tt; run of 2026-12-23): in each of the 30 mismatch samples (20
       at the kit's mismatch, 10 enlarged) the two tester decks (``tester``: whole top with the
       controller; ``tester_twotone``: the twotone netlist) printed the same draws (threshold
       shift, mobility factor, drawn W and L) for all 72 named core MOS devices
       (``benches/tester_draws.spice``, by schematic path below the core), and each drew a
       non-zero shift; the 9 parts without mismatch printed equal (zero) shifts in both. A
       difference fails the run (tests/test_tester.py plants one).
       ``tester_twotone`` gave the twotone bench's own IIP2 in the two samples compared
       (34.762 and 35.048 dBm, ``signoff sim ... twotone --samples 2 --schematic``). Schematic
       only: the deck names devices by schematic path, which the extraction renames.
   * - C1
     - The CG stack and the vbn source do not fit in 3.0 V: Mn1 leaves saturation at ss_hot and
       fs_hot, the vbn source runs in triode at every 3.0 V corner and I1 falls.
     - The ``op`` bench (``lipsa/op.py``, ``benches/op.sp``), rows ``headroom`` (min 50 mV) and
       ``bias_sources`` (max 5%) at every locked corner with ``at`` = 3.0/3.6 V x -40/105 C. Mends
       in notes/failures.md, 10 and 12: N = 2, Mn1 3 x 22.5u, diode units at moderate density, the
       input level set from a replica of the NMOS diode, PMOS sources 160u/1u, NMOS bias mirror at
       L = 4u.
     - Lowest saturation margin over the signal path 107.9 mV (ss_hot, 3.0 V, 105 C, Mn1), 116.9
       (fs_hot, 3.0 V, 105 C), 121.8 (ff_cold, 3.0 V, 105 C), 153.9 (tt), 190.4 mV (sf_cold); bias
       sources within 3.73% (fs_hot, 3.0 V, -40 C) (``signoff sim signoff/lipsa.toml op`` at each
       corner, schematic operating point). The 150 mV budget is reached except at ss_hot and
       fs_hot at 3.0 V, 105 C. I1 1.25 mA at tt (1.1-1.6 mA over the 20 combinations): it follows
       the replica's Vgs and is printed, not held.
   * - C2
     - The MIM bottom plates (Metal5 to substrate) are missing from the schematic: with them S11
       and gain fail at the hot corners.
     - Plates estimated in cs_inv (C1's and C2's Metal5 at 7.1 aF/um2) with the wiring estimates,
       ``sp`` at every corner (notes/failures.md, 11); then on the extraction, which draws them.
       C1 50 pF (6 units of 74u: MIM.g caps one MIM at 5625 um2), C2 3 units of 66u.
     - Schematic with the estimates: S11 -7.57 dB at ss_hot (from -6.33), -7.99 (fs_hot). Extracted
       (the drawn core): see the figures table below. RF x C1 = 55 ns against the 100 ns budget,
       with the recorded run on the 50 MHz edge in cells/cs_inv.spice: NF's band maximum unchanged
       at the hot corners, NF at 50 MHz +0.25 dB, IIP2 at the 50 MHz product >= 32 dBm.
   * - C3
     - The mirror ratio is not N at DC or small signal, and differs between the PMOS and NMOS
       mirrors (unequal reference and output Vds).
     - ``op`` prints ratio_p and ratio_n (DC output over reference current) at every corner and
       combination. vcp from a replica of the Mp3 diode puts sp near gp (PMOS output units at the
       reference's Vsd); sn ~0.55 V.
     - ratio_p 1.98-2.00, ratio_n 1.85-1.90 against N = 2 (schematic operating point, every
       corner and combination); the NMOS output units sit at ~0.55 V against the diode's ~0.9 V:
       matching them too would leave the NMOS cascode under 50 mV at 3.0 V. IIP2 holds (C8).
   * - C4
     - The mirror output units, whose drains are the mux sense nodes, barely saturate at the hot
       and 3.0 V corners.
     - ``op`` (the mirror output units are in the signal path the headroom row holds).
     - Mp4 >= 0.5 V of margin everywhere (sp tracks gp); Mn4 >= 0.15 V; the cascodes Mp5, Mn5
       >= 0.2 V (schematic operating point).
   * - C5
     - Gain at 880 MHz is lost in the mirrors' phase lag: 0.3 dB of margin left before layout.
     - ``poles`` and ``sp`` at every corner; N = 2 raises the mirror poles at equal density.
     - Schematic: PMOS pole 1127 MHz (tt), 1053 MHz (ss_hot); NMOS 1791 and 1526 MHz
       (``signoff sim poles``), ratio 0.63-0.69. Extracted (``make corners``): PMOS 1461-1703
       MHz, NMOS 1591-2009 MHz, ratio 0.85-0.93 at the locked corners (0.93 at ss_hot, 0.90 at
       fs_hot): both above 1 GHz everywhere, within 10% only at the hot corners. IIP2 29.2-36.3
       dBm at the five corners regardless (extracted twotone).
   * - C6
     - The NF bench's source resistor, given ``temp=16.85``, sits at 317 K in ngspice-45's .noise,
       not 290 K: NF read about 0.15 dB high.
     - Source resistor noiseless, F = 1 + inoise^2 / (4 k T0 Rs), T0 = 290 K, Rs = 50 ohm
       (``benches/noise.sp``). Known answer ``tests/cases/nf_pad.sp`` (tests/test_noise.py): a
       matched 6 dB T pad between 50 ohm ports at 290 K, pad noisy, source and load noiseless,
       the bench's own formula line. ``signoff sim signoff/lipsa.toml noise --corner tt
       --samples 0``, and ``--corner fs_hot``, before and after.
     - Pad 6.0206 dB at 50, 465 and 880 MHz (6.02 asked, 0.01 dB bar); the earlier deck's
       method (source at instance temp=16.85, F = inoise^2 / (4 k T0 Rs)) reads 6.1205 dB on
       the pad and fails. nf_max_db before -> after: first-cut core, tt 4.0857 -> 3.9250 dB,
       fs_hot 4.8387 -> 4.7039 dB; core with the headroom changes (C1-C4), tt 4.3232 -> 4.1712
       dB, fs_hot 4.9437 -> 4.8122 dB (schematic).
   * - C7
     - The extractor's tests could not see the worse-product pick, the IIP3 weighting or which
       tone is doubled: equal tones, products within 0.09 dB; unequal tones were assumed equal.
     - Per-tone levels (``--pin``, ``--pin2``) in lipsa/twotone.py, each product referred by the
       gains of the tones that make it; refusal when the tones' gains differ by more than 1 dB.
       New cases in tests/test_twotone.py: IMD2 products 6 dB apart (each way round), unequal
       tones on a synthetic polynomial (both tone orders) and through ngspice, a 0.8 dB input
       tilt, tones off their given levels. Mutations by hand in a scratch copy.
     - Each mutation fails a case: max for min (2 cases), IIP3 level weights swapped (4), IIP3
       gain weights swapped (1), both swapped (4), high and low tones swapped (4), tone levels
       swapped (5), IIP2 from tone 1's level twice (4), no refusal (1). pytest: 23 twotone cases
       pass.
   * - C8
     - IIP2 here is a cancellation residue, not an intercept: the IMD2 slope is 2.2-2.65 between
       -28 and -22 dBm, and IIP2 falls at higher levels.
     - The two-tone post prints pin_dbm beside every IIP2; ``benches/twotone_high.sp`` at
       -16 dBm a tone; ``make typ`` and ``make corners`` print each IMD slope after the IIP2 row
       of the level above.
     - ``make corners`` in a scratch copy with the twotone_high bench entered (schematic), core
       with the headroom changes (C1-C4): IIP2 (the worse product) at -28 / -22 / -16 dBm a
       tone: tt 35.7 / 34.4 / 29.8, ss_hot 34.5 / 34.0 / 32.0, ff_cold 38.6 / 36.7 / 29.4,
       sf_cold 38.8 / 37.4 / 31.7, fs_hot 29.9 / 29.2 / 26.4 dBm. IMD2 slopes from -28 to -22 dBm
       2.08-2.32 (450 MHz) and 0.83-2.62 (50 MHz, near its null at sf_cold and ff_cold); from -22
       to -16 dBm 2.33-3.20 and 2.60-4.64; IMD3 3.05-3.12 and 3.20-3.49. The IIP2 row holds at
       -22 dBm only: at -16 dBm IIP2 is 2.1-7.3 dB lower, still 26.4 dBm or more. Every product
       stands 45 dB or more above its floor: no figure is floor-limited. The first-cut core gave
       27.1-35.8 dBm at -16 dBm, IMD2 slopes 1.40-2.51 and 2.52-5.87.
   * - M1
     - ``make mc`` always exited 1: the table script could not read the mismatch lines.
     - ``python3 -m lipsa.table --mc``: nominal, lowest, highest and sigma of each figure;
       tests/test_table.py on the lines ``signoff sim ... --samples 2`` printed. ``make typ``,
       ``corners`` and ``mc`` now make every run, print the table, then fail if a run failed or
       missed a row (a pipe into tee had hidden signoff's exit status); tried with a stand-in
       ``signoff`` on PATH.
     - ``make mc``'s two steps by hand in a scratch copy (first-cut core, two cores): 20
       samples, exit 0; iip2_dbm 36.218 to 45.662 dBm (sigma 2.48), the worst sample 8, as in
       the CI run. tests/test_table.py: 8 cases pass.
   * - M2
     - pwrup's iddd_ua was a mean over uneven time steps.
     - A mean over time, as p_mw (tests/test_pwrup.py: 100 uA for 1 us on 1 ns steps, then
       50 uA for 4 us on 100 ns steps).
     - 60.00 uA read (a mean of the samples gives 98 uA).
   * - M3
     - Every two-tone run printed floor_mhz = 10 without the note its docstring promised.
     - A note when the floor is in the lowest empty bin: a drift over the window, what the run
       has not settled, not the solver's error (tests/test_twotone.py, a decaying exponential).
     - The note prints at 10 MHz; the clean synthetic cases print none.
   * - M4
     - The two-tone deck did not check that its transient reached its end time.
     - ``benches/twotone_body.spice``: on the transient's own time vector, before anything else,
       an error and exit 1 if the last point is short of 500 ns (as mon.sp).
     - The check reads the end in every two-tone run (C8's runs); its error path tried on a small
       deck.
   * - M5
     - The no_snubber fault patch has a stale hunk header.
     - The no_snubber patch rewritten for the drawn core (D1).
     - See D1.
   * - M6
     - Comments that disagree with the netlist: Mn5 "same width as Mn4" (360 against 288 um),
       "poles above 1 GHz", the snubber's 0.29 against 0.43 pF.
     - Cell comments rewritten with the sizes of this cut.
     - Done; each size's reason beside its device.
   * - M7
     - File headers that summarise ports and point to the architecture, to review numbers or to
       scratch folders that are not committed.
     - Headers rewritten: no port summaries, no pointers to documents or folders outside the repository.
     - Done (cells/, benches/).
   * - M8
     - The README pointed outside the repository; two documents folders and two review tables.
     - One folder, doc/ (datasheet, plots, this table); the README names the specification and
       ``signoff/lipsa.limits.toml``, and points nowhere outside the repository.
     - Done.
   * - D1
     - Circuit faults go blind once the core is drawn: a fault patched into a cell's schematic is
       not in the drawn GDS that every bench then simulates.
     - Each circuit fault is one patch to the cell and to the layout script, with ``build = "make
       -s -B gds"`` redrawing the GDS in the fault's copy: ``tests/cases/faults/no_snubber.patch``
       (cs_inv and layout/lipsa_core.py, row stability), ``tmux_tg_swapped.patch`` (tmux and
       layout/periphery.py, row monitor, release-only). The layout fault ``mirror_gate_via.patch``
       (one mirror output unit's gate left unjoined in each mirror row) in signoff/lipsa_core.toml,
       caught by lvs.
     - no_snubber on the extraction: mu 0.939 (tt), 0.941 (ss_hot), 0.940 (ff_cold), 0.929
       (sf_cold), 0.948 (fs_hot), against 1.057-1.085 clean (``signoff sim stab`` on the patched copy):
       caught at every corner. mirror_gate_via: caught by lvs (24 NMOS and 23 PMOS groups in the
       layout against 23 and 22, 40 nets against 38; CI run). tmux_tg_swapped at tt only (one
       20-minute run): the mon deck stops with its own error (TMON 1126 mV before any selection:
       not high impedance), which signoff prints as "not measured"; whether the faults check counts
       that as a catch is not yet shown (it runs with ``--release`` only).
   * - D2
     - Device probes do not survive extraction: extracted devices are renamed, so an op bench
       reading named devices voids once the layout is listed.
     - ``op`` is a command bench listing the five blocks in ``cell`` and wiring the core
       from their schematics itself (lipsa/op.py), so its probes keep their schematic names.
     - It runs unchanged with lipsa_core drawn and listed; C-only extraction leaves the operating
       point as it is.
   * - D3
     - A route to pending that eases rows already met: the drawn core must land with every row
       met on the schematic still met on the extraction.
     - Every locked row run on the extraction at every corner (CI run).
     - Every row that was met on the schematic is met on the extraction; no row went pending
       (figures below).
   * - D4
     - CI time: extracted transients may take 35-45 min; the run must be timed as soon as the
       first GDS extracts, without cutting window, step, samples or unit instances.
     - Timed on the first extractions: one two-tone transient at tt 217 s, one ``mon`` at tt
       1181 s (``signoff sim``, extracted, a loaded machine); then the whole CI run.
     - CI run of 2026-12-23 (clean clone, 8 cores): 3604 s, inside the 120 min limit and over
       the 30 min aim; ``mon`` and ``pwrup`` 20-25 min a corner each on the extraction (their
       time-out raised to 60 min in signoff/lipsa.toml), the 20 mismatch samples 3-4 min each.
       Nothing was cut.
   * - D5
     - Block runs cannot be extracted (only lipsa_core is drawn): the model must say which
       parameter comes from which run; gain_err_db printed as a magnitude.
     - The bench lists the five blocks and lipsa_core in ``cell``: the paths' g1, poles, g3 and
       noise and the loop from the blocks' schematics; rf from the kit resistor alone; gin, cin,
       gout, cout, the IM2 residue and the IMD3 scale from the extracted core's own runs. It
       prints one line ``model: PARAM from RUN`` a parameter, and gain_err_db as a magnitude.
     - Met at every corner (R7's figures). Both the block-run and the core-run terms are needed:
       third order from the block runs alone reads 11 dB low (notes/failures.md, 20).
   * - D6
     - The second circuit fault: a slip a designer could make, caught by a locked row, that
       visibly moves a figure the model bench prints; a faulted drawing must still match its own
       faulted schematic, so that the catch is the circuit's and not LVS's.
     - ``tests/cases/faults/mirror_ref_on_gn.patch`` (cells/cg_pair.spice and
       layout/lipsa_core.py together): one of the four PMOS reference units (XMp3d) with its
       gate on gn instead of gp, drawn the same way; [[fault]] in signoff/lipsa.toml, ``fails =
       "spec:gain"``. ``signoff sim sp`` on the extraction of the patched and of the clean tree
       at the five corners; ``signoff sim model`` at tt, ss_hot and fs_hot on both trees;
       ``signoff run signoff/lipsa_core.toml`` on the patched tree.
     - Gain min, extracted, clean / faulted: 11.95 / 10.74 (tt), 10.95 / 9.81 (ss_hot), 12.70 /
       11.47 (ff_cold), 12.65 / 11.47 (sf_cold), 10.93 / 9.75 dB (fs_hot): caught at ss_hot and
       fs_hot. g1_cg_ms (model bench, schematic blocks): 28.2 / 12.4 (tt), 23.2 / 10.9 (ss_hot),
       24.7 / 10.8 mS (fs_hot); the model follows the fault (gain_err_db 0.001-0.03). The patched
       drawing passes DRC and LVS against its patched schematic (core_gain fails there, 9.81 dB
       at ss_hot). iip2 does not catch it (core IIP2 23.2, 23.5, 27.5 dBm at tt, ss_hot,
       fs_hot, extracted, model bench). CI run (commit b4e0832): the faults check of
       signoff/lipsa.toml caught it by spec:gain, 9.75 dB at fs_hot (2 of 5 corners under 10 dB);
       in the CI of commit a92f785 its GDS build had failed on a temp-file race with the other
       fault's build (notes/failures.md, 24).
   * - G1
     - Bypass leaves Mn2 on: x takes RFOUT's DC through RF, so with the bias lines at their rails
       Mn2 still draws ~13 mA and sets BP's IIP2 near +1 to +7 dBm.
     - Open: the gain modes (bypass) are the next item; BP's op and twotone, and the mode-step
       bench with the DC blocks recharging, will show the fix (RF's DC path opened at x, x pulled
       to VSS through a switched ~20 kohm).
     - open
   * - G2
     - Referred readings put 11-13 kohm bias nodes behind the mux (vcn: ~13 us to settle within
       2 mV into 100 pF from 0 V); the replica's own offset; the LNA's bias moved by a reading.
     - The mux reads six channels (cells/tmux.spice: sn, vcn, sp, vcp, RFOUT, rep); in test mode
       vcn and vcp are stiffened by a parallel leg at 4x their current and the same density, and
       the RFOUT replica (one Mp2 unit into one Mn2 unit) is powered (cells/bias.spice). ``mon``
       (command bench, schematic, controller as transistors) reads every channel from 0 V into
       100 pF at every corner and prints err_mv and shift_mv (the largest move of vbn, vbp, vbp2,
       vcn, vcp or RFOUT while a line is read); ``make tester`` scores the screen on RFOUT
       against the replica.
     - ``mon`` (schematic, tester's program): every channel within 2 mV at every corner, worst
       0.387 mV (ss_hot, vcn) in the CI run of b90a65c; the largest bias move while a line is read
       0.196 mV (ss_hot, vcn while vcn is read); entering test mode moves the lines by at most
       2.6 mV, settled (0.1 mV) before the first selection. The replica tracks: d_rfout of the
       nominal part 2.41-3.14 mV over the five corners (CI and the mended runs of ``mon``).
       ``make tester``: not run to its end on this circuit; a partial run (commit 14c361b) rejected
       the planted inverter imbalance (+6.87 robust sigmas) and the Mp2 open (-6.05) and passed
       all five corners' nominal parts; the Mn2 open (+5.93), the planted mirror imbalance and the
       mirror and CG opens stayed inside (datasheet, "Production screen"). The correlation with
       IIP2 is not measured yet.
   * - G3
     - Neither bypass switch fits as planned: a TG at ~1.2 V on 3.0 V gives IIP2 22-27 dBm; a
       floating bootstrapped NMOS bridges RFIN and RFOUT in HG (~0.35-0.6 pF on C_in, a reverse
       path at 3-6 GHz).
     - Open: the gain modes; HG's sp and stab with the bypass drawn in, BP's twotone.
     - open
   * - G4
     - A lower RF into x cannot give a flat MG step (7.3 dB at 50 MHz to 4.75 dB at 880 MHz).
     - Open: the gain modes; MG's sp at every corner, the step printed at 50 and 880 MHz.
     - open
   * - G5
     - A -10 dB bypass match is out of reach with ~1.7 pF left on RFIN and ~1.45 pF on RFOUT.
     - Open: the gain modes; BP's sp at every corner against the -7 dB target.
     - open
   * - J1
     - The LEF's RF input cannot be reached: ``rfin`` was the TopMetal1 of C1's top plates, 1.06 um
       inside the left edge, ringed by TopMetal1 OBS, with TopMetal2 and Metal5 obstructed over
       it; ``vddd`` was a POWER pin on a stub that joined nothing.
     - Every pin drawn to the macro's edge on its own layer (RFIN: a 1.64 um TopMetal1 strap from
       C1's plate to the left edge); each layer's OBS from the metal drawn on it, bloated by its
       spacing (the kit's tech LEF); vddd no longer a port of the core (none of its devices uses
       it). ``tests/test_lef.py``: every pin of the generated LEF reaches the boundary with no OBS
       of its layer over it, and the hand-written ``tests/cases/lef_inner_pin.lef`` and
       ``lef_obs_on_edge_pin.lef`` are rejected; ``signoff run signoff/lipsa_core.toml``;
       ``signoff sim signoff/lipsa.toml sp`` and ``stab`` with ``--corner tt --samples 0`` on
       commit 15c8860 and on the repair.
     - Commit 520542a: test_lef passes (the same check run by hand on 15c8860's LEF names rfin
       alone, 1.060 um inside the left edge); SIGNOFF PASS, lef 3 of 3 (20 pins, no metal outside
       a PIN or OBS), LVS 197 devices and 20 ports matched, core_gain 10.82 dB at ss_hot.
       Extracted, tt, before / after: lowest gain 11.822 / 11.822 dB, highest S11 -9.5450 /
       -9.5448 dB, mu 1.0543 / 1.0543; RFIN's wiring capacitance 138.9 / 139.1 fF.
   * - J2
     - Test-only nodes (the legs' vcs, vps, cprs; the replica's rep) were held by 1e-16 A of
       leakage and set by the sign-off's rshunt; transients stopped with 'timestep too small' at
       clock edges.
     - The vcn/vcp legs removed (nothing reads the gate lines now, J4); rp, pdt and rep pulled to
       vss outside test mode (XMqrp, XMqpd, XMqre, gate tmhb), vcd and g2s held at vdd by their
       devices, rn by its idle sinks; rshunt out of both configurations; mon's body on the
       sign-off's gear with no retry. A slow gate line (0.3 uA into ~80 fF) tried for the replica
       stopped a run at its own weakly held node and was dropped (notes/failures.md, 34).
     - ``op`` probe of the schematic at the five corners, test mode off: every test-only node at
       vss or vdd. ``signoff sim signoff/lipsa.toml mon`` at tt, ss_hot, ff_cold, sf_cold, fs_hot
       (schematic, commit 2733273's circuit): all five ran to their end with gear, no stop, err
       0.0136 / 0.0681 / 0.0027 / 0.0214 / 0.0103 mV. The tester's transient at sf_cold (the
       earlier circuit, its own run) still stopped at 13.603 us: listed in signoff/pending.
   * - J3
     - Entering test mode threw the legs' charge onto vcn and vcp (and pb, iref).
     - No leg joins a line any more; the reference stack's sources and sinks hang on their own
       always-on diodes pbt and nbt (25 uA), so their triode-to-saturation charge lands on lines
       that bias nothing else. mon prints tm_kick_mv, the largest move of vbn, vbp, vbp2, vcn, vcp,
       pb, iref or RFOUT between test mode's entry and the first selection.
     - mon at tt, schematic: with the stack's sources on pb, vcn moved 42.5 mV (pb 18 mV); with
       pbt/nbt, pb 0.03 mV, iref 0.07 mV, vcn 2.9 mV, vcp 3.4 mV; the largest is vbp2, 13.7 mV,
       where the replica's gate g2s joins it (9.8-16.3 mV over the five corners), all settled to
       <= 0.007 mV by the first selection (tm_shift_mv). vbp2's kick is left (notes/failures.md, 35).
   * - J4
     - The screen judged RFOUT's balance only; the branch readings were referred to their gate
       lines, whose Vgs moves 166 mV over the corners.
     - Channels 1 and 3 read rn and rp, the sources of copies of Mn5 and Mp5 at the cascodes' own
       density and Vds, gates on vcn and vcp (cells/bias.spice); the tester judges n = sn - rn,
       p = sp - rp, their ratio (each times its cascode's gm/Id) and d_rfout, each against static
       limits from the mismatch run.
     - mon, schematic, nominal parts at tt / ss_hot / ff_cold / sf_cold / fs_hot: n 12.8 / 13.1 /
       18.0 / 20.0 / 9.3 mV, p -6.4 / -7.9 / -15.3 / -18.6 / -0.1 mV, ratio 7.16 / 6.79 / 7.88 /
       8.22 / 6.75 %. ``make tester`` (the circuit before pbt/nbt, 2026-12-24, 54 min with -j 8
       beside other work): tt, ss_hot, ff_cold, fs_hot passed, sf_cold's transient stopped; the
       Mn2 and Mp2 opens, the inverter case and both ladder parts under 20 dBm (17.8, 19.0 dBm)
       rejected; the Mn4, Mp4, Mn1, Mp1 opens and the mirror case accepted (largest reading 2.8-4.0
       robust sigma): listed misses; correlations with IIP2 over the 20 samples -0.20 (n), -0.23
       (p), -0.32 (ratio), -0.26 (d_rfout), all samples at 34.1-35.4 dBm.
   * - J5
     - Budgets worked at the wrong levels (vcp, vcn, XMswn's drop).
     - tmux.spice and bias.spice comments at the levels that op prints: sn 0.50-0.61 V, sp
       VDD-0.94..VDD-0.90 V, vcp 0.35-1.31 V, XMswn 0.13-0.23 V at 200 uA.
     - Op probes of the schematic at the five corners and at ss, tt, fs x 3.0/3.6 V x -40/105 C.
   * - J7
     - The screen's population cost a transient per part.
     - Populations scored from an operating point a channel (benches/tester_op.sp, test-mode and
       select lines static); the transient program only for the five corners' nominal parts,
       printing its agreement with the op.
     - ``make tester`` prints the agreement; its record is in the datasheet's screen section.
   * - J6
     - CI runs 76 min of its 120 before the gain modes: ``pwrup`` 39-43 min a corner (the
       controller's 46 cells as transistors clocking at 27 MHz for 21 us on the extraction),
       ``mon`` ~12 min a corner.
     - ``pwrup`` clocks in one 41-cycle burst, from the ramp's end to 1 us after RST_N's release,
       then holds CLK low as the tester does; same 21 us window, step and netlist; p_mw adds VDDD's
       power over the burst's idle clock periods to VDD's over the last 5 us (benches/pwrup.sp,
       tests/test_pwrup.py). ``make typ``, ``corners`` and ``crossings`` run their benches side
       by side (JOBS). Shown by: CI's time printed at the end of ``.ci/run``, <= 45 min.
     - ``signoff sim signoff/lipsa.toml pwrup --corner tt`` (extracted, 2026-12-24): 40 min 17 s
       with CLK running, 4 min 43 s with the burst, settle_us 3.1411 / 3.1410 us and p_mw
       58.7699 / 58.7699 mW; fs_hot 5 min 54 s, settle_us 2.428 us; a held-clock run 2 min 2 s
       (notes/failures.md, 33). Open: the whole CI has not been timed with this change.

Margin before drawing (C1-C5 mended, plates and wiring estimated)
-----------------------------------------------------------------
The schematic of commit b466f9f, with C1's and C2's MIM bottom plates and the wiring estimated
in the cells (``Cw_``/``Cpl_`` lines, since removed: the drawn core's extraction carries them),
against the targets set for it before drawing. Runs: ``signoff sim`` of sp, noise, stab,
twotone and pwrup at each corner in a scratch copy (2026-12-23), schematic. The snubber was then
15.5u (0.36 pF); C1 2 x 129u (the same 49-50 pF later drawn as 6 x 74u).

=============  =======  =======  =======  =======  =======  ==========  ===================
figure         tt       ss_hot   ff_cold  sf_cold  fs_hot   target      met
=============  =======  =======  =======  =======  =======  ==========  ===================
gain (dB)      11.23    10.28    11.94    11.97    10.24    >= 10.8     no (10.24, fs_hot)
NF (dB)        4.17     4.75     3.76     3.42     4.81     <= 4.6      no (4.81, fs_hot)
S11 (dB)       -8.19    -7.57    -8.21    -8.10    -7.99    <= -7.8     no (-7.57, ss_hot)
IIP2 (dBm)     34.9     34.1     37.4     38.0     29.3     >= 25       yes
mu             1.063    1.076    1.049    1.058    1.082    >= 1.05     no (1.049, ff_cold)
power (mW)     57.4                                         <= 60       yes
=============  =======  =======  =======  =======  =======  ==========  ===================

The attempts behind the misses are in notes/failures.md, 10 and 11 (three recorded, different
sizings, and more I2 against the power row); the layout went ahead with these best figures. On
the extraction every one of these rows has more margin than on the schematic (figures table of
the datasheet): the kit's pre-layout model (``pre_layout=1``) adds estimated overlap and fringe
capacitance that the extracted devices (``pre_layout=0``) replace with the drawn wiring, and the
extraction simulates each finger as its own device, with less gate resistance (a schematic with
every finger split read NF 0.2 dB lower and gain 0.3 dB lower at tt and fs_hot).

R3 sweep
--------
A scratch explorer deck (not kept), schematic, 2026-12-22, noise deck before C6 (its NF reads
0.14-0.16 dB high). XMnbe sets the Mp2 replica current (I2 = 72 x that current, nominally). VDD
current at tt from an operating point; gain, S11 and NF are each the worst over 50-880 MHz.

=======  ======  =====  ========  ========  ===========  ===========  ==========
XMnbe    IDD tt  NF tt  NF        NF        gain         gain         S11
                        ss_hot    fs_hot    ss_hot       fs_hot       ss_hot
=======  ======  =====  ========  ========  ===========  ===========  ==========
14 um    11.4    4.73   5.46      5.63      8.61         8.57         -7.40
18 um    13.0    4.46   5.14      5.31      9.31         9.26         -7.42
22 um    14.5    4.27   4.91      5.08      9.85         9.79         -7.44
26 um    16.0    4.13   4.74      4.91      10.28        10.22        -7.45
28 um    16.8    4.07   4.67      4.84      10.46        10.41        -7.45
30 um    17.6    4.02   4.61      4.77      10.63        10.57        -7.45
38 um    20.6    3.89   4.43      4.59      11.16        11.11        -7.45
=======  ======  =====  ========  ========  ===========  ===========  ==========

IDD in mA, NF, gain and S11 in dB.

R6 hand check (superseded by C6)
--------------------------------
Superseded: this check recomputed the deck's own formula from the deck's own inoise, so it could
not see that ngspice-45 put the source resistor, given ``temp=16.85``, at 317 K rather than 290 K.
C6's known-answer deck (a matched 6 dB pad, ``tests/cases/nf_pad.sp``) found it; the bench now
has a noiseless source and F = 1 + inoise^2 / (4 k T0 Rs). The check as it was made:

The noise deck computed F = inoise^2 / (4 k T0 Rs) with T0 = 290 K and Rs = 50 ohm, the source
resistor held at 16.85 C whatever the corner, the circuit at the corner's temperature. ngspice
gives its noise spectra in V/sqrt(Hz), so inoise is squared (an early draft that forgot it read
93 dB). One point, by hand, from a scratch copy of the deck at ss_hot (105 C; schematic with a
stand-in mux, 2026-12-22): at 500 MHz inoise = 1.4543 nV/sqrt(Hz); the source alone is
sqrt(4 k 290 K 50 ohm) = 0.8949 nV/sqrt(Hz); 20 log10(1.4543 / 0.8949) = 4.218 dB, and the deck
printed nf[45] = 4.218 dB. With the source resistor left at the corner's 378 K the same point
read 4.552 dB: the hot source's own extra noise would have been counted against the amplifier.

R9: extension corners and crossings
-----------------------------------
Corners inside the specification's ranges that the locked five do not hold, in their own
configuration, ``benches/lipsa_ext.toml``: it includes ``signoff/lipsa.toml`` whole (cells, the
drawn core, benches, options, locked limits) and adds ``[[corner]]`` tables, each with VDDD at its
low end, 1.08 V. Only ``signoff sim`` runs it, from ``make corners`` and ``make crossings``; its
corners are no corners of ``signoff/lipsa.toml``, so CI holds no row there. Runs of 2026-12-23, one
core each, with the benches, cells, layout script and post scripts as at commit d4e1650. Source:
``sp``, ``noise``, the two-tone benches, ``stab``, ``poles`` and ``mon`` hold the core and simulate
its Magic extraction (each run's netlist reads "lipsa_core, extracted by Magic"; signoff's own row
lines say "met on the schematic" all the same); ``op`` is the schematic operating point
(lipsa/op.py); ``ctrl_gates`` and ``mon`` run the controller's gate netlist as the kit's cells'
transistors.

**Extension set** (``make corners``: exit 0, 1 h 56 min on one core, of which 24 two-tone
transients of 3.5-7 min; every figure below is a row of its table, which prints all the benches'
figures, the slopes, and the three corners' definitions under it). Made by::

    signoff sim signoff/lipsa.toml BENCH --corner CORNER --samples 0
        CORNER tt ss_hot ff_cold sf_cold fs_hot
    signoff sim benches/lipsa_ext.toml BENCH --corner CORNER --samples 0
        CORNER ss_cold sf_hot fs_cold
        BENCH sp noise twotone twotone_low twotone_high stab poles, at each corner
    python3 -m lipsa.table build/results tt ss_hot ff_cold sf_cold fs_hot \
        --ext benches/lipsa_ext.toml ss_cold sf_hot fs_cold

ss_cold is ss, res/cap/hbt wcs, 3.0 V, -40 C (ss_hot's process, passives and VDDD, cold): the CG
stack's headroom. sf_hot is sf, wcs, 3.0 V, 105 C (sf_cold's, hot and at the low supply): the
PMOS-strong skew hot. fs_cold is fs, res bcs, cap and hbt wcs, 3.0 V, -40 C (fs_hot's, cold).
Starred columns are outside the locked set.

======================= ======== ======== ======== ======== ======== ======== ======== ========
figure (extracted core) tt       ss_hot   ff_cold  sf_cold  fs_hot   ss_cold* sf_hot*  fs_cold*
======================= ======== ======== ======== ======== ======== ======== ======== ========
sp.gain_min_db          11.946   10.954   12.699   12.65    10.93    12.372   11.136   12.404
sp.s11_max_db           -9.5905  -8.6491  -9.7081  -9.5796  -9.2551  -9.4426  -8.8699  -9.756
noise.nf_max_db         3.9311   4.4074   3.5503   3.193    4.5621   3.1082   4.4079   3.2347
twotone.gain_db         13.731   13.039   14.268   14.474   12.868   14.267   13.188   14.159
twotone_low.iip2_dbm    35.106   35.797   36.873   37.59    29.997   35.035   30.164   33.155
twotone.iip2_dbm        33.829   35.085   35.239   36.337   29.185   35.599   29.545   34.236
twotone_high.iip2_dbm   29.217   32.3     28.448   30.929   26.242   39.929   27.144   41.984
IMD2 450 slope -28/-22  2.21     2.12     2.27     2.21     2.13     1.85     2.10     1.72
IMD2 50 slope -28/-22   2.37     2.18     2.61     3.02     2.16     1.90     2.11     1.82
IMD2 450 slope -22/-16  2.76     2.45     3.12     2.89     2.48     0.37     2.39     1.43
IMD2 50 slope -22/-16   3.08     2.62     4.57     4.00     2.56     1.27     2.43     0.12
twotone.iip3_dbm        9.607    9.199    9.547    11.027   8.269    10.964   8.887    9.922
stab.mu_min             1.0679   1.0665   1.0647   1.0574   1.0845   1.0537   1.0665   1.0688
poles.pole_p_mhz        1586.6   1478.1   1702.5   1675     1460.9   1594.9   1474.2   1606.3
poles.pole_n_mhz        1837.4   1590.6   2009.1   1983.2   1623.9   1871.4   1622.8   1908
poles.pole_ratio        0.86348  0.92929  0.8474   0.84462  0.89965  0.85225  0.90846  0.84184
======================= ======== ======== ======== ======== ======== ======== ======== ========

Gain, S11 and NF in dB; IIP2 and IIP3 in dBm, at -28, -22 and -16 dBm a tone (twotone_low, twotone,
twotone_high); the slopes are the table's ``twotone.imd2_*_slope`` (-28 to -22 dBm) and
``twotone_high.imd2_*_slope`` (-22 to -16 dBm) rows; poles in MHz. Every locked row's limit holds
at the three (gain >= 10 dB, S11 <= -7 dB, NF <= 5 dB, IIP2 >= 20 dBm, 200 MHz gain >= 10 dB, mu >=
1). sf_hot is the weakest of them in every RF figure: gain 11.14 dB, S11 -8.87 dB, NF 4.41 dB, IIP2
29.5 dBm at -22 dBm and 27.1 dBm at -16 dBm, near fs_hot's 29.2 and 26.2 dBm: the hot skews, either
way round, set the IM2 residue. At the cold ss and fs corners IMD2 barely grows from -22 to -16 dBm
(slopes 0.12-1.43): the residue's null lies in that range, so IIP2 there reads higher at -16 dBm
(39.9, 42.0 dBm) and is no intercept. Against the budgets: S11 <= -7.5 dB, poles >= 1 GHz (lowest
1474 MHz, sf_hot) and mu >= 1.05 (1.0537 at ss_cold, the least margin) hold; the mirror poles' 10%
equality does not at ss_cold (0.852) and fs_cold (0.842), as at tt, ff_cold and sf_cold (R4). The
stack headroom budget, 150 mV at 3.0 V and -40 C for ss, sf and fs, from ``op``'s own point of each
corner (``signoff sim benches/lipsa_ext.toml op --corner ss_cold``, ``sf_hot``, ``fs_cold``;
schematic operating point): ss 198.7 mV, sf 207.6 mV, fs **135.2 mV**, every one at Mp1 (cg_pair
XMp1a): fs misses the budget by 15 mV (the headroom row's 50 mV holds).

**Crossings** (``make crossings``: exit 0, 59 min on one core: ``mon`` 24 min at ss_cold and
20 min at ff_hot_3v6, ``ctrl_gates`` about 2 min a crossing, ``sp``, ``noise`` and ``op`` under
10 s each). Each block's shortest bench: the core's ``sp``, ``noise`` and ``op``, and the
controller's gates against the RTL (``ctrl_gates``) at every crossing; the test mux with the
controller as transistors (``mon``) at the two crossings worst for it only, ss 3.0 V -40 C (the
slowest gates and level shifters, the highest TG and R_iso resistance) and ff 3.6 V 105 C with
VDDD 1.08 V (the leakiest TGs, the level shifters' widest supply gap); ``mon`` was not run at the
other five. Made by::

    signoff sim benches/lipsa_ext.toml BENCH --corner CROSSING --samples 0
        BENCH sp noise op ctrl_gates, CROSSING ss_cold ff_hot ff_hot_3v6 ss_bcs_cold ss_bcs_hot
        ff_wcs_cold ff_wcs_hot; and BENCH mon at ss_cold and ff_hot_3v6
    python3 -m lipsa.table --crossings build/results/crossings benches/lipsa_ext.toml \
        sp=C noise=C op=C ctrl_gates=C mon=ss_cold,ff_hot_3v6      (C: the seven, comma-separated)

The table prints every figure of each bench; the works column holds the block limits (gain
>= 10 dB, S11 <= -7 dB, NF <= 5 dB, headroom >= 50 mV, bias sources within 5%, monitor <= 2 mV:
the locked rows, whose verdicts signoff printed in each run, all met; ctrl_gates: 0 mismatches
and 0 mid-rail samples of 71, "0/0" below). Passives are res, cap and hbt alike. Headroom and
bias error are ``op``'s point at the crossing's own temperature and supply, with the device that
``op`` names (Mp1: cg_pair XMp1a; Mn5: the mirrors' NMOS cascode). VDDD 1.08 V at every crossing.

=========== ============== ====== ====== ===== ========= ==== ===== ======= =====
crossing    process, pass- gain   S11    NF    headroom  bias ctrl  mon     works
            ives, V, C     (dB)   (dB)   (dB)  (mV)      (%)  gates (mV)
=========== ============== ====== ====== ===== ========= ==== ===== ======= =====
ss_cold     ss wcs 3.0 -40 12.372 -9.443 3.108 198.7 Mp1 2.25 0/0   0.0093  yes
ff_hot      ff bcs 3.0 105 11.142 -9.308 4.775 121.8 Mp1 2.47 0/0   not run yes
ff_hot_3v6  ff bcs 3.6 105 11.249 -9.493 4.834 141.4 Mp1 3.09 0/0   0.00069 yes
ss_bcs_cold ss bcs 3.0 -40 12.249 -9.792 3.411 119.6 Mp1 2.82 0/0   not run yes
ss_bcs_hot  ss bcs 3.0 105 10.836 -9.088 4.755 102.0 Mp1 2.04 0/0   not run yes
ff_wcs_cold ff wcs 3.6 -40 12.821 -9.469 3.219 209.2 Mn5 3.62 0/0   not run yes
ff_wcs_hot  ff wcs 3.0 105 11.252 -8.978 4.418 185.4 Mn5 2.47 0/0   not run yes
=========== ============== ====== ====== ===== ========= ==== ===== ======= =====

Every block works at every crossing: no figure fails and nothing is left for the circuit. The least
margins: gain 10.84 dB at ss_bcs_hot (slow devices hot with the low rppd corner: RF and the
level-setting resistors low), the lowest of any corner run, 0.84 dB over the limit and just over
the 10.8 dB budget at 880 MHz; NF 4.83 dB at ff_hot_3v6 (0.17 dB); S11 -8.98 dB at ff_wcs_hot;
headroom 102.0 mV at Mp1 for ss_bcs (105 C, 3.0 V: the bcs rppd lowers the input level that sets
Mp1's Vsd; 119.6 mV at -40 C); bias sources within 3.62% (ff_wcs_cold, -40 C, 3.6 V; also the worst
of op's four points at any crossing). ``op``'s four points, all within the rows at every crossing,
are in each run's lines; at ff_wcs its worst device is Mn5 (the NMOS cascode), elsewhere Mp1.
ctrl_gates (the two-channel controller and mux of that run): CLK to seln 0.3-0.6 ns,
break-before-make gap 74.1 ns, both gates never on together (overlap <= 0.098 mV). mon: err_mv
0.0093 mV (PMOS channel) at ss_cold and 0.00069 mV at ff_hot_3v6, each channel's TMON moving
>= 0.9 V within 1 us of its selection.
