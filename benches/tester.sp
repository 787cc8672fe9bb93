Lipsa tester: the production IM2 screen's readings, every channel through TMON into the tester's 100 pF
* The tester's program on the whole top lipsa (core + lipsa_ctrl as kit standard-cell transistors):
* test mode entered through the controller, each of the six channels selected in turn from 0 V and
* read 10 us after its selection (benches/mon_body.spice, the monitor row's sequence), with CLK
* stopped between the bursts that carry each pin change through the controller (clk_gated = 1:
* the die quiet while TMON settles). The post script lipsa.mon --post prints the readings and the
* screen's three figures (lipsa/mon.py): d_rfout_mv (RFOUT against the replica), vgs5n_mv (vcn
* against sn) and vsg5p_mv (sp against vcp); lipsa.tester sets limits on them and scores them.
* The core is the first instance of the deck and lipsa's first (cells/lipsa.spice: Xcore before
* Xctrl), so mismatch draws that follow netlist order give the core the same draws as in
* tester_twotone (benches/rfcore.spice: Xcore first); benches/tester_draws.spice prints them.
* mm_scale (benches/tester_mm.spice) scales the kit's MOS mismatch for the enlarged set.
.param clk_gated=1
.include benches/tester_mm.spice
.control
set drawcore = xdut.xcore
.endc
.include benches/tester_draws.spice
.include benches/mon_body.spice
.end
