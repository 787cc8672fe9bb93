* op: the core's operating point, its bench body (lipsa/op.py adds the models, the blocks, the
* core and the probes, and runs it: the `op` command bench of signoff/lipsa.toml)
* Supplies, the reference current and the ports as in every RF bench (benches/rfcore.spice), the
* test-mux selects held off by kit tie cells; no signal. The core is lipsa_core_op: the same
* netlist as cells/lipsa_core.spice, built from the blocks' schematics.
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdd iref 50u
Rref vdd iref 1meg
Xcore vdd 0 rfin rfout iref tmon tm tmb sel0 selb0 sel1 selb1 sel2 selb2
+ sel3 selb3 sel4 selb4 sel5 selb5 lipsa_core_op
* test mode and every channel off, as the controller's reset puts them (benches/sel_ties.spice)
Xlo_tm tm vddd 0 sg13g2_tielo
Xhi_tmb tmb vddd 0 sg13g2_tiehi
Xlo_sel0 sel0 vddd 0 sg13g2_tielo
Xhi_selb0 selb0 vddd 0 sg13g2_tiehi
Xlo_sel1 sel1 vddd 0 sg13g2_tielo
Xhi_selb1 selb1 vddd 0 sg13g2_tiehi
Xlo_sel2 sel2 vddd 0 sg13g2_tielo
Xhi_selb2 selb2 vddd 0 sg13g2_tiehi
Xlo_sel3 sel3 vddd 0 sg13g2_tielo
Xhi_selb3 selb3 vddd 0 sg13g2_tiehi
Xlo_sel4 sel4 vddd 0 sg13g2_tielo
Xhi_selb4 selb4 vddd 0 sg13g2_tiehi
Xlo_sel5 sel5 vddd 0 sg13g2_tielo
Xhi_selb5 selb5 vddd 0 sg13g2_tiehi
Rtmon tmon 0 10meg
* ports: the input choke's DC return (157 ohm through 1 uH) and the blocked output
Rch rfin_ch 0 157
Lch rfin_ch rfin_l 1u
Cblk rfin_l rfin 2.2n
Rl rfout_l 0 50
Cblko rfout rfout_l 1n
.control
set num_threads=1
op
* a failed operating point leaves no plot, or one from a transient: refuse both
if length(v(rfout)) ne 1
  echo "op: error: no operating point"
  quit 1
end
* the physical point has RFOUT near 1.1 V and ~17 mA from VDD; refuse a spurious solver state
if v(rfout) < 0.3 | v(rfout) > v(vdd) - 0.3 | abs(i(vdd)) > 0.05
  echo "op: error: RFOUT at $&v(rfout) V, VDD current $&i(vdd) A: the core did not bias"
  quit 1
end
* @PROBES@
echo "OP_DONE"
.endc
.end
