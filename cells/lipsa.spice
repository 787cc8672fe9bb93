* lipsa: the whole macro, the LNA core and its test controller.
*
* Pins: VDD 3.0-3.6 V; VSS; VDDD 1.2 V +-10% (logic); RFIN, RFOUT; IREF 50 uA in; TMON the
* test-mux monitor; CLK 27 MHz, RST_N, TEST_EN, TEST_SEL0-2 on the VDDD domain (TEST_EN and
* TEST_SEL asynchronous: the controller synchronises them). TEST_SEL picks the channel: 0 sn,
* 1 rn, 2 sp, 3 rp, 4 RFOUT's level, 5 the replica's level, 6 and 7 none (cells/tmux.spice).
*
* lipsa_core (cells/lipsa_core.spice) holds the analog blocks and the test mux; lipsa_ctrl is
* the controller's gate netlist (kit standard cells as transistors), generated at build time
* by `make ctrl-netlist` from rtl/lipsa_ctrl.sv (not committed). Its outputs come straight from
* flops and reset to all-off: test mode tm = 0 (tmb = 1), every sel<k> = 0 (selb<k> = 1).
*
* A deck includes cells/lipsa_core.spice and this file. The core is not included here: signoff
* inlines every .include of a deck, per deck and without merging repeats, so a core included
* both here and by the deck is defined twice (ngspice: "redefinition of .subckt lipsa_core,
* ignored"), as two trial decks showed. The kit's cells are supplied by
* signoff; a run by hand adds `.include sg13g2_stdcell.spice` (found on the kit's sourcepath).

.include ../build/ctrl/lipsa_ctrl.spice

.subckt lipsa VDD VSS VDDD RFIN RFOUT IREF TMON CLK RST_N TEST_EN TEST_SEL0 TEST_SEL1 TEST_SEL2
Xcore VDD VSS VDDD RFIN RFOUT IREF TMON tm tmb sel0 selb0 sel1 selb1 sel2 selb2 sel3 selb3
+ sel4 selb4 sel5 selb5 lipsa_core
Xctrl CLK RST_N TEST_EN TEST_SEL0 TEST_SEL1 TEST_SEL2 tm tmb sel0 selb0 sel1 selb1 sel2 selb2
+ sel3 selb3 sel4 selb4 sel5 selb5 VDDD VSS lipsa_ctrl
* Estimated wire loads of the test-mode and select lines, controller to the mux's level shifters:
* about 150 um of Metal2 at ~0.1 fF/um each (a parasitic, not a device; the layout will replace it).
Cw_tm    tm    VSS 15f
Cw_tmb   tmb   VSS 15f
Cw_sel0  sel0  VSS 15f
Cw_selb0 selb0 VSS 15f
Cw_sel1  sel1  VSS 15f
Cw_selb1 selb1 VSS 15f
Cw_sel2  sel2  VSS 15f
Cw_selb2 selb2 VSS 15f
Cw_sel3  sel3  VSS 15f
Cw_selb3 selb3 VSS 15f
Cw_sel4  sel4  VSS 15f
Cw_selb4 selb4 VSS 15f
Cw_sel5  sel5  VSS 15f
Cw_selb5 selb5 VSS 15f
.ends lipsa
