* lipsa_core: the Lipsa LNA core, the five blocks wired (included by the decks, not a listed leaf)
* RFIN feeds the complementary CG pair and, through C1, the CS inverter; the mirrored CG currents and
* the inverter current sum at RFOUT and return to x through RF. The test mux reads the mirror output
* nodes sn and sp (they carry the output branch currents).
.subckt lipsa_core vdd vss vddd rfin rfout iref tmon seln selnb selp selpb
Xcg   vdd vss rfin gp gn vbn vbp cg_pair
Xmir  vdd vss rfout gp gn vcp vcn sp sn mirrors
Xcs   vdd vss rfin rfout vbp2 cs_inv
Xbias vdd vss iref vbn vbp vbp2 vcp vcn bias
Xmux  vdd vss vddd sn sp tmon seln selnb selp selpb tmux
.ends lipsa_core
