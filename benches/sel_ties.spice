* sel_ties: holds both test-mux channels open in the RF benches, where the controller does not
* act: the select lines are held by kit tie cells. The lines sit where the
* controller's reset puts them: seln = selp = 0, selnb = selpb = 1, on the 1.2 V VDDD domain.
* Kit cells from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* (sg13_lv MOS, cornerMOSlv.lib), in their own port order (L_xx VDD VSS).
* One tie cell per line, as a layout would place them: a tie output is a transistor's drain
* (no gate on a rail), so each line sees its own source resistance into its level shifter's
* input: 0.80 kohm (tielo) and 1.65 kohm (tiehi) at tt, 1.2 V, 27 C (ngspice .op with
* 10 uA injected into each line, schematic).
.subckt sel_ties vddd vss seln selnb selp selpb
Xlo_n  seln  vddd vss sg13g2_tielo
Xhi_nb selnb vddd vss sg13g2_tiehi
Xlo_p  selp  vddd vss sg13g2_tielo
Xhi_pb selpb vddd vss sg13g2_tiehi
.ends sel_ties
