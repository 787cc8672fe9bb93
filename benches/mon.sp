Lipsa mon: every test-mux channel read through TMON into the tester's 100 pF, controller as transistors
* Row monitor: err_mv, the worst channel's |V(TMON) - V(its node)| 10 us after its selection, in mV
* (max 2 mV, every corner), and beside it shift_mv, the largest move of a bias line or of RFOUT's
* level while a line is read. The whole top lipsa: core + lipsa_ctrl (kit 1.2 V standard cells as
* transistors). The `mon` command bench of signoff/lipsa.toml (lipsa/mon.py) wires the core from
* its blocks' schematics, runs this deck and reads its figures from mon.raw.
* Sequence, readings and checks: benches/mon_body.spice, all six channels (nslots = 6), under the
* tester's program (clk_gated = 1: CLK in bursts that carry each pin change through the controller,
* stopped low while TMON settles). With CLK running throughout the same sequence takes ~50 min a
* corner on the schematic (the controller's 46 cells as transistors at 27 MHz); it is recorded by
* `make mon-clk` (signoff sim ... mon --at clk_gated=0, tt and sf_cold: lipsa/mon.py sets the
* parameter from SIGNOFF_CLK_GATED), not run in CI.
.param clk_gated=1 nslots=6
.include benches/mon_body.spice
.end
