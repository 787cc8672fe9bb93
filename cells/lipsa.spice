* lipsa: the whole macro, the LNA core and its test controller.
*
* Pins: VDD 3.0-3.6 V; VSS; VDDD 1.2 V +-10% (logic); RFIN, RFOUT; IREF 50 uA in; TMON the
* test-mux monitor; CLK 27 MHz, RST_N, TEST_EN, TEST_SEL on the VDDD domain (TEST_EN and
* TEST_SEL asynchronous: the controller synchronises them).
*
* lipsa_core (cells/lipsa_core.spice) holds the analog blocks and the test mux; lipsa_ctrl is
* the controller's gate netlist (kit standard cells as transistors), generated at build time
* by `make ctrl-netlist` from rtl/lipsa_ctrl.sv (not committed). Its four outputs come straight
* from flops and reset to all-off (seln = selp = 0, selnb = selpb = 1).
*
* A deck includes cells/lipsa_core.spice and this file. The core is not included here: signoff
* inlines every .include of a deck, per deck and without merging repeats, so a core included
* both here and by the deck is defined twice (ngspice: "redefinition of .subckt lipsa_core,
* ignored"), as two trial decks showed. The kit's cells are supplied by
* signoff; a run by hand adds `.include sg13g2_stdcell.spice` (found on the kit's sourcepath).

.include ../build/ctrl/lipsa_ctrl.spice

.subckt lipsa VDD VSS VDDD RFIN RFOUT IREF TMON CLK RST_N TEST_EN TEST_SEL
Xcore VDD VSS VDDD RFIN RFOUT IREF TMON seln selnb selp selpb lipsa_core
Xctrl CLK RST_N TEST_EN TEST_SEL seln selnb selp selpb VDDD VSS lipsa_ctrl
* Estimated wire loads of the select lines, controller to the mux's level shifters: about
* 150 um of Metal2 at ~0.1 fF/um (a parasitic, not a device; the layout will replace it).
Cw_seln  seln  VSS 15f
Cw_selnb selnb VSS 15f
Cw_selp  selp  VSS 15f
Cw_selpb selpb VSS 15f
.ends lipsa
