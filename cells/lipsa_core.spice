* lipsa_core: the Lipsa LNA core, the five blocks wired (included by the decks, not a listed leaf)
* RFIN feeds the complementary CG pair and, through C1, the CS inverter; the mirrored CG currents and
* the inverter current sum at RFOUT and return to x through RF. The test mux reads, for the
* production screen, the mirror output nodes sn and sp against the bias block's references rn and rp
* (each branch's current against the bias's), and RFOUT's DC level against the bias block's replica
* rep (the inverter's N/P balance); tm (test mode) powers the references and the replica.
.subckt lipsa_core vdd vss vddd rfin rfout iref tmon tm tmb sel0 selb0 sel1 selb1 sel2 selb2
+ sel3 selb3 sel4 selb4 sel5 selb5
Xcg   vdd vss rfin gp gn vbn vbp cg_pair
Xmir  vdd vss rfout gp gn vcp vcn sp sn mirrors
Xcs   vdd vss rfin rfout vbp2 cs_inv
Xbias vdd vss iref vbn vbp vbp2 vcp vcn tmh tmhb rep rn rp bias
Xmux  vdd vss vddd sn rn sp rp rfout rep tmon tm tmb sel0 selb0 sel1 selb1 sel2 selb2
+ sel3 selb3 sel4 selb4 sel5 selb5 tmh tmhb tmux
.ends lipsa_core
