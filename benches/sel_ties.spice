* sel_ties: holds the test mux off in the RF benches, where the controller does not act: test mode
* and every channel's select line are held by kit tie cells, where the controller's reset puts
* them: tm = sel0..sel5 = 0, tmb = selb0..selb5 = 1, on the 1.2 V VDDD domain.
* Kit cells from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* (sg13_lv MOS, cornerMOSlv.lib), in their own port order (L_xx VDD VSS).
* One tie cell per line, as a layout would place them: a tie output is a transistor's drain
* (no gate on a rail), so each line sees its own source resistance into its level shifter's
* input: 0.80 kohm (tielo) and 1.65 kohm (tiehi) at tt, 1.2 V, 27 C (ngspice .op with
* 10 uA injected into each line, schematic).
.subckt sel_ties vddd vss tm tmb sel0 selb0 sel1 selb1 sel2 selb2 sel3 selb3 sel4 selb4 sel5 selb5
Xlo_t tm    vddd vss sg13g2_tielo
Xhi_t tmb   vddd vss sg13g2_tiehi
Xlo_0 sel0  vddd vss sg13g2_tielo
Xhi_0 selb0 vddd vss sg13g2_tiehi
Xlo_1 sel1  vddd vss sg13g2_tielo
Xhi_1 selb1 vddd vss sg13g2_tiehi
Xlo_2 sel2  vddd vss sg13g2_tielo
Xhi_2 selb2 vddd vss sg13g2_tiehi
Xlo_3 sel3  vddd vss sg13g2_tielo
Xhi_3 selb3 vddd vss sg13g2_tiehi
Xlo_4 sel4  vddd vss sg13g2_tielo
Xhi_4 selb4 vddd vss sg13g2_tiehi
Xlo_5 sel5  vddd vss sg13g2_tielo
Xhi_5 selb5 vddd vss sg13g2_tiehi
.ends sel_ties
