* mirrors: the two N:1 current mirrors carrying the common-gate currents to the output (Lipsa)
* N = 2: each output is 8 units against the 4 reference units in cg_pair (same unit sizes), each
* unit its own instance so that mismatch is drawn per unit. N = 2 rather than 3: the mirror poles
* rise by (1 + 3) / (1 + 2) at equal density, the mirrored diode noise falls with N^2, and the
* 1.25 mA saved goes to the inverter (I2), whose gm per mA is higher (NF -0.2 dB, equal gain).
* Cascodes hold the output units' drains (sp, sn) still, so Cgd of Mp4/Mn4 is not
* Miller-multiplied on gp/gn. sp and sn are also the test-mux sense nodes: they carry the output
* branch currents.
* Vds matching (ratio error): bias.spice sets vcp from a replica of the Mp3 diode, so sp sits
* near gp and Mp4 sees Mp3's Vsd (PMOS ratio 1.99-2.00 at every corner, `op` bench); sn sits
* ~0.55 V, between the Mn4 margin and Mn5's, so the NMOS ratio is 1.86-1.90 (Mn3's Vds is ~0.9 V).
.subckt mirrors vdd vss out gp gn vcp vcn sp sn
* PMOS output: 8 x 36u/0.4u = 288u, N x I1 = 2.5 mA
XMp4a sp gp vdd vdd sg13_hv_pmos w=36u l=0.4u ng=3 as=8.64p ad=8.64p ps=49.44u pd=49.44u
XMp4b sp gp vdd vdd sg13_hv_pmos w=36u l=0.4u ng=3 as=8.64p ad=8.64p ps=49.44u pd=49.44u
XMp4c sp gp vdd vdd sg13_hv_pmos w=36u l=0.4u ng=3 as=8.64p ad=8.64p ps=49.44u pd=49.44u
XMp4d sp gp vdd vdd sg13_hv_pmos w=36u l=0.4u ng=3 as=8.64p ad=8.64p ps=49.44u pd=49.44u
XMp4e sp gp vdd vdd sg13_hv_pmos w=36u l=0.4u ng=3 as=8.64p ad=8.64p ps=49.44u pd=49.44u
XMp4f sp gp vdd vdd sg13_hv_pmos w=36u l=0.4u ng=3 as=8.64p ad=8.64p ps=49.44u pd=49.44u
XMp4g sp gp vdd vdd sg13_hv_pmos w=36u l=0.4u ng=3 as=8.64p ad=8.64p ps=49.44u pd=49.44u
XMp4h sp gp vdd vdd sg13_hv_pmos w=36u l=0.4u ng=3 as=8.64p ad=8.64p ps=49.44u pd=49.44u
* PMOS cascode: 192u/0.4u (24 fingers, drain shared in the middle, on out), ~13 uA/um, the density
* of its replica XMp5r; smaller than the units it covers to keep the output node's capacitance low
XMp5 out vcp sp vdd sg13_hv_pmos w=192u l=0.4u ng=24 as=38.88p ad=36.48p ps=217.7u pd=201.1u
* NMOS output: 8 x 30u/0.45u = 240u, N x I1 = 2.5 mA
XMn4a sn gn vss vss sg13_hv_nmos w=30u l=0.45u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMn4b sn gn vss vss sg13_hv_nmos w=30u l=0.45u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMn4c sn gn vss vss sg13_hv_nmos w=30u l=0.45u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMn4d sn gn vss vss sg13_hv_nmos w=30u l=0.45u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMn4e sn gn vss vss sg13_hv_nmos w=30u l=0.45u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMn4f sn gn vss vss sg13_hv_nmos w=30u l=0.45u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMn4g sn gn vss vss sg13_hv_nmos w=30u l=0.45u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMn4h sn gn vss vss sg13_hv_nmos w=30u l=0.45u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
* NMOS cascode: 240u/0.45u (24 fingers, drain on out), gate at vcn: sn ~0.55 V leaves Mn4 >= 0.15 V
* and Mn5 >= 0.2 V of saturation margin at 3.0 V
XMn5 out vcn sn vss sg13_hv_nmos w=240u l=0.45u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u
* Wiring and MIM bottom-plate capacitance come from the drawn core's extraction (layout/lipsa_core.py):
* LVS takes no ideal element, so the schematic carries none.
.ends mirrors
