Lipsa tester: the production IM2 screen's readings through TMON into the tester's 100 pF
* The tester's program on the whole top lipsa (core + lipsa_ctrl as kit standard-cell transistors):
* test mode entered through the controller, then the two channels that the screen judges, RFOUT's
* level (TEST_SEL 4) and the replica's (5), each selected from 0 V and read 10 us after its
* selection (benches/mon_body.spice, the monitor row's sequence, its first nslots = 2 slots), with
* CLK stopped between the bursts that carry each pin change through the controller (clk_gated = 1:
* the die quiet while TMON settles). The branch channels (sn, vcn, sp, vcp) are for diagnosis and
* are not read here: Vgs(Mn5) and Vsg(Mp5) follow process and temperature (mon at the five
* corners), which static limits cannot, and each reading costs the tester 10 us a die. The post
* script lipsa.mon --post --slots 2 prints the readings and the screen's figure d_rfout_mv (RFOUT
* against the replica); lipsa.tester sets the limits and scores it.
* The core is the first instance of the deck and lipsa's first (cells/lipsa.spice: Xcore before
* Xctrl), so mismatch draws that follow netlist order give the core the same draws as in
* tester_twotone (benches/rfcore.spice: Xcore first); benches/tester_draws.spice prints them.
* mm_scale (benches/tester_mm.spice) scales the kit's MOS mismatch for the enlarged set.
.param clk_gated=1 nslots=6 gear=0
.include benches/tester_mm.spice
.control
set drawcore = xdut.xcore
.endc
.include benches/tester_draws.spice
.include benches/mon_body.spice
.if (gear == 1)
.options method=gear
.endif
.end
