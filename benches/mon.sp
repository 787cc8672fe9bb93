Lipsa mon: every test-mux channel read through TMON into the tester's 100 pF, controller as transistors
* Row monitor: err_mv, the worst channel's |V(TMON) - V(its node)| 10 us after its selection, in mV
* (max 2 mV, every corner), and beside it shift_mv, the largest move of a bias line or of RFOUT's
* level while a line is read. The whole top lipsa: core + lipsa_ctrl (kit 1.2 V standard cells as
* transistors). The `mon` command bench of signoff/lipsa.toml (lipsa/mon.py) wires the core from
* its blocks' schematics, runs this deck and reads its figures from mon.raw.
* Sequence, readings and checks: benches/mon_body.spice. CLK runs throughout (clk_gated = 0): the
* monitor row's reading with the controller clocking beside the mux.
.param clk_gated=0 nslots=6
.include benches/mon_body.spice
.end
