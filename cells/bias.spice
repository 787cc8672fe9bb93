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
* NMOS mirror at L = 4u, PMOS at 1u and wide: the sources' drains sit 0.2-2.7 V apart; at L = 1u
* channel-length modulation put XMnba 12% above its design current, at 3u 4.9%.
.subckt bias vdd vss iref vbn vbp vbp2 vcp vcn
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
* Vsg(Mp3) + (Vsg(Mp5r) - Vsg(Mp5)); Mp5r at a lower density than Mp5 keeps XMnbc's drain >= 0.6 V
* at 3.0 V, -40 C (two PMOS diodes stacked from VDD)
XMp3r cpr cpr vdd vdd sg13_hv_pmos w=5.1u l=0.4u ng=1 as=1.734p ad=1.734p ps=10.88u pd=10.88u
XMp5r vcp vcp cpr vdd sg13_hv_pmos w=10u l=0.4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* vbp2: Mp2 replica 10u/0.4u at 175 uA (Mp2 720u): I2 ~13 mA; more I2 buys gain and NF at the hot
* corners but 108u here put the macro at 59.8 mW against the 60 mW row
XMp2r vbp2 vbp2 vdd vdd sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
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
