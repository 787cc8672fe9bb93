* bias: bias network fed by the bench reference current IREF = 50 uA into the pin (Lipsa)
* Every line is made by a scaled replica of the device it biases, so it tracks process, supply and
* temperature; each line has a cmim bypass. Sources are held within 5% of their design current at
* every corner and at 3.0/3.6 V, -40/105 C (`op` bench: bias_err_max_pct).
*  vbn/vbp: a replica of the CG stack's middle: Mn1r (bulk at vss, Mn1's body effect) carries 50 uA
*           from XMpbr down to inr; inr sits one resistor drop (XRin, 25 uA) above a replica of the
*           NMOS diode Mn3, and vbp one Vsg (Mp1r, 25 uA) below inr. The input therefore sits at
*           V(gn) + ~0.43 V whatever the corner: Mp1 keeps ~0.15 V of saturation margin and Mn1
*           takes the rest of the 3.0 V stack (with a fixed vbp from a resistor, Mp1's margin fell
*           to 54 mV at sf, 3.0 V, 105 C while Mn1 had 330 mV).
*  vcn/vcp: cascode gates. vcp = VDD - Vsg(Mp3 replica) - Vsg(Mp5r): sp sits near gp, so the PMOS
*           output units see the reference's Vsd (ratio 2.0 at every corner); vcn puts sn ~0.55 V.
*  vbp2:    Mp2 replica diode at I2/72 (Mp2 720u against 10u).
* Test mode (tmh high, tmhb low: VDD-level lines from the mux's shifter) for the production screen:
*  rn, rp:  the branches' references, each the source of a small copy of its branch's cascode at the
*           branch's own nominal density, its gate on the same line (XMn5t on vcn, XMp5t on vcp) and its
*           drain at an RFOUT-level node, like the cascode's: so sn - rn = Vgs(XMn5t) - Vgs(Mn5) and
*           sp - rp = Vsg(Mp5) - Vsg(XMp5t) read each branch's current against the bias's own at the
*           die's process and temperature (the gate lines alone move 166 mV over the corners). The
*           copies hang on the lines by their gates only: no current is taken from vcn or vcp, nothing
*           joins them, and reading rn or rp into the tester's 100 pF moves neither line.
*  rep:     one Mp2 unit (gate at vbp2, as Mp2's through Rb) feeding one Mn2 unit (diode): the level
*           of RFOUT = V(x) = Vgs(Mn2) in a part whose mirrors balance (Mn2 then carries Mp2's current)
*           at this die's own process and temperature. WL 13.5 um2 for ~2 mV of its own offset
*           (sigma); ~1.1 mA, so powered in test mode only (the power row leaves ~1.2 mW): its gate
*           is switched between vbp2 and vdd (no switch in its current path, whose drop would move
*           the level).
*  Outside test mode every test-only node is held by a device: rp, pdt and rep pulled to vss
*  (tmhb high), vcd and g2s held at vdd, rn held at vss by its idle sinks.
* NMOS mirror at L = 4u, PMOS at 1u and wide: the sources' drains sit 0.2-2.7 V apart; at L = 1u
* channel-length modulation put XMnba 12% above its design current, at 3u 4.9%.
.subckt bias vdd vss iref vbn vbp vbp2 vcp vcn tmh tmhb rep rn rp
* reference diode: 80u/4u NMOS, long L for mirror accuracy, wide for a low Vdsat (XMnbp's drain,
* vbp, falls to 0.23 V at fs, -40 C)
XMnr iref iref vss vss sg13_hv_nmos w=80u l=4u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u
* NMOS mirror outputs, all of 20u fingers: 50 uA to the PMOS reference, 50 uA for vcp, 175 uA for
* vbp2 (I2 ~13.5 mA), 25 uA out of vbp
XMnba pb iref vss vss sg13_hv_nmos w=80u l=4u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u
XMnbc vcp iref vss vss sg13_hv_nmos w=80u l=4u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u
XMnbe vbp2 iref vss vss sg13_hv_nmos w=280u l=4u ng=14 as=59.2p ad=53.2p ps=325.9u pd=285.3u
XMnbp vbp iref vss vss sg13_hv_nmos w=40u l=4u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
* PMOS reference diode and 50 uA sources for the vbn replica and vcn: 160u/1u, Vdsat ~0.17 V,
* because vbn sits within ~0.45 V of VDD at 3.0 V, 105 C (an 80u source was in triode there, 41 of
* 55 uA at ss_hot, which starved I1)
XMpbd pb pb vdd vdd sg13_hv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
XMpbr vbn pb vdd vdd sg13_hv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
XMpbc vcn pb vdd vdd sg13_hv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
* CG replica: Mn1r 2.25u/0.45u at 50 uA (Mn1 67.5u: I1 = 1.25 mA at tt, below the 30:1 width
* ratio because the narrow replica runs at a higher density and a higher Vds); Mp1r 4.3u/0.4u at
* 25 uA, Mp1's density
XMn1r vbn vbn inr vss sg13_hv_nmos w=2.25u l=0.45u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u
XMp1r vbp vbp inr inr sg13_hv_pmos w=4.3u l=0.4u ng=1 as=1.462p ad=1.462p ps=9.28u pd=9.28u
* input level: 17 kohm rppd x 25 uA = 0.43 V above the Mn3 replica (Mp1's Vsd: Vdsat ~0.29 V plus
* margin); Mn3r 2.1u/0.45u at 25 uA, Mn3's density
XRin inr gnr vss rppd w=1u l=64u
XMn3r gnr gnr vss vss sg13_hv_nmos w=2.1u l=0.45u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
* vcn: Mn5 replica 5u/0.45u at 50 uA (Mn5 240u at 2.5 mA), 11 kohm under it -> sn ~0.55 V
XMn5r vcn vcn cnr vss sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XRcn cnr vss vss rppd w=1u l=40u
* vcp: Mp3 replica 5.1u/0.4u at 50 uA (Mp3's density) under VDD, then Mp5r 10u/0.4u: sp = VDD -
* Vsg(Mp3) + (Vsg(Mp5r) - Vsg(Mp5)); Mp5r at a lower density than Mp5 keeps XMnbc's drain, vcp,
* >= 0.35 V at ss, 3.0 V, -40 C (two PMOS diodes stacked from VDD; vcp 0.35-1.31 V over the five
* corners x 3.0/3.6 V x -40/105 C, op runs), where the 80u/4u sink needs ~0.15 V
XMp3r cpr cpr vdd vdd sg13_hv_pmos w=5.1u l=0.4u ng=1 as=1.734p ad=1.734p ps=10.88u pd=10.88u
XMp5r vcp vcp cpr vdd sg13_hv_pmos w=10u l=0.4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* vbp2: Mp2 replica 10u/0.4u at 175 uA (Mp2 720u): I2 ~13 mA; more I2 buys gain and NF at the hot
* corners but 108u here put the macro at 59.8 mW against the 60 mW row
XMp2r vbp2 vbp2 vdd vdd sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* ---- test mode: the branches' references and the RFOUT replica ----
* One stack, 200 uA in, powered in test mode only: XMpcsa-d (200 uA from pbt) -> XMswn -> rp ->
* XMp5t -> pdt; pdt feeds XMn5t's 100 uA down to rn and the XMnpsa-b sinks, and the diode XMn2t
* takes the other 100 uA, so pdt sits at Vgs(Mn2 density), RFOUT's level, and each copy sees its
* cascode's Vds (with XMn5t's drain at vdd, sn - rn spread 23 mV over the five corners, against
* ~5 mV for a copy at its cascode's Vds: trial op runs of the schematic).
* The stack's own references, on at all times (25 uA, 83 uW at 3.3 V): its sources and sinks
* leave triode when test mode turns the stack on, and the channel charge they give up lands on
* their gate line; on pb and iref, which every bias source shares, it moved vcn by 42 mV and vcp by
* 13 mV for ~0.5 us (mon at tt, schematic). Here it lands on pbt and nbt, which bias nothing else; iref and pb see only gates
* that never switch (pb 0.03 mV, iref 0.07 mV; vcn and vcp still ~3 mV through the references'
* gates as rn and rp rise: mon at tt).
*  pbt: XMnpt (20u/4u from iref: 12.5 uA, XMnba's finger) into the diode XMpbt (40u/1u, XMpbd's
*       density and finger); nbt: XMpnt (40u/1u on pbt: 12.5 uA) into the diode XMnnt (20u/4u)
XMnpt pbt iref vss vss sg13_hv_nmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMpbt pbt pbt vdd vdd sg13_hv_pmos w=40u l=1u ng=4 as=8.8p ad=7.6p ps=51.76u pd=41.52u
XMpnt nbt pbt vdd vdd sg13_hv_pmos w=40u l=1u ng=4 as=8.8p ad=7.6p ps=51.76u pd=41.52u
XMnnt nbt nbt vss vss sg13_hv_nmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* P sources: 4 x 160u/1u on pbt (16 x XMpbt: 200 uA, Vdsat ~0.17 V): rp charges the tester's
* 100 pF from 0 V at 200 uA alone (XMp5t, a PMOS follower, cannot pull rp up): ~1.2 us of slew,
* then R_iso's settling, inside the 10 us to the reading
XMpcsa vcd pbt vdd vdd sg13_hv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
XMpcsb vcd pbt vdd vdd sg13_hv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
XMpcsc vcd pbt vdd vdd sg13_hv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
XMpcsd vcd pbt vdd vdd sg13_hv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
* switch (tmhb low: on): 0.13-0.23 V at 200 uA, leaving the sources 0.69-0.81 V of Vsd (Vdsat
* ~0.17 V; op runs at the five corners x 3.0/3.6 V x -40/105 C)
XMswn rp tmhb vcd vdd sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* PMOS reference: Mp5's density (Mp5 192u at ~2.5 mA, 13 uA/um; here 16u at 200 uA, 12.5 uA/um), L
* and finger width (8u), bulk at vdd as Mp5's; WL 6.4 um2: 1.8 mV of threshold offset (sigma)
XMp5t pdt vcp rp vdd sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* NMOS reference: Mn5's density (240u at ~2.4 mA, 10 uA/um; here 10u at 100 uA), L and finger width;
* WL 4.5 um2: 3.3 mV (sigma), beside the NMOS reading's own spread from I1's (the CG replica's)
XMn5t pdt vcn rn vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* pdt's diode: Mn2's density (30u at ~1.1 mA, 37 uA/um; 2.7u at 100 uA)
XMn2t pdt pdt vss vss sg13_hv_nmos w=2.7u l=0.45u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u
* N sinks: 2 x 80u/4u on nbt (8 x XMnnt: 100 uA); idle outside test mode, holding rn at vss
XMnpsa rn nbt vss vss sg13_hv_nmos w=80u l=4u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u
XMnpsb rn nbt vss vss sg13_hv_nmos w=80u l=4u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u
* hold-downs outside test mode (tmhb high): rp, pdt and rep at vss, so that no test-only node is
* held by leakage alone (a replica diode with no current holds its node by ~1e-16 A); off in test mode
XMqrp rp tmhb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMqpd pdt tmhb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMqre rep tmhb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* RFOUT replica: one Mp2 unit and one Mn2 unit (cs_inv.spice's sizes); g2s is vbp2 in test mode
* (PMOS pass, tmhb low) and vdd otherwise (PMOS pull-up, tmh low). Joining vbp2, g2s shares its
* charge with it: vbp2 moves 14 mV for ~0.1 us on entering test mode (mon at tt; notes/failures.md)
XMpg2 g2s tmhb vbp2 vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpu2 g2s tmh vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp2s rep g2s vdd vdd sg13_hv_pmos w=60u l=0.4u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMn2r rep rep vss vss sg13_hv_nmos w=30u l=0.45u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
* bypass: CG gates 10 pF each (gate swing = v(in) x Cgs/(Cgs+Cbyp) < 3%), cascode gates 5 pF,
* vbp2 5 pF to vdd (Mp2's source)
* (the 10 pF caps as two 82u x 41u halves each: one MIM may cover at most 5625 um2, rule MIM.g)
XCbna vbn vss cap_cmim w=82u l=41u
XCbnb vbn vss cap_cmim w=82u l=41u
XCbpa vbp vss cap_cmim w=82u l=41u
XCbpb vbp vss cap_cmim w=82u l=41u
XCcn vcn vss cap_cmim w=58u l=58u
XCcp vcp vdd cap_cmim w=58u l=58u
XCb2 vbp2 vdd cap_cmim w=58u l=58u
* Wiring and MIM bottom-plate capacitance come from the drawn core's extraction (layout/lipsa_core.py):
* LVS takes no ideal element, so the schematic carries none.
.ends bias
