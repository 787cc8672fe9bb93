Lipsa tester: the production IM2 screen's readings through TMON into the tester's 100 pF
* The tester's program on the whole top lipsa (core + lipsa_ctrl as kit standard-cell transistors):
* test mode entered through the controller, then every channel that the screen judges, each
* selected from 0 V and read 10 us after its selection (benches/mon_body.spice, the monitor row's
* sequence, all nslots = 6 slots in its order: rfout, rep, sp, sn, rn, rp), with CLK stopped
* between the bursts that carry each pin change through the controller (clk_gated = 1: the die
* quiet while TMON settles). The post script lipsa.mon --post --slots 6 prints the readings and
* the screen's figures (n_mv, p_mv, ratio_pct, d_rfout_mv); lipsa.tester takes the same readings
* from this run's mon.raw at full precision, holds them against the operating points of the same
* netlist (benches/tester_op.sp, from which the populations are scored) and gives this run's
* verdict. lipsa.tester runs it for the nominal parts at the five locked corners (minutes each).
* The core is the first instance of the deck and lipsa's first (cells/lipsa.spice: Xcore before
* Xctrl), so mismatch draws that follow netlist order give the core the same draws as in
* tester_twotone (benches/rfcore.spice: Xcore first); benches/tester_draws.spice prints them.
* mm_scale (benches/tester_mm.spice) scales the kit's MOS mismatch for the enlarged set.
.param clk_gated=1 nslots=6
.include benches/tester_mm.spice
.control
set drawcore = xdut.xcore
.endc
.include benches/tester_draws.spice
.include benches/mon_body.spice
.end
