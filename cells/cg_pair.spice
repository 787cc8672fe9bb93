* cg_pair: complementary common-gate input pair with diode-connected loads (Lipsa)
* One current I1 (1.25 mA at tt, 3.3 V, 27 C) runs VDD - Mp3 - Mn1 - in - Mp1 - Mn3 - VSS. Mn1 and
* Mp1 both have their sources at the input, so their transconductances add in the input match while
* their second-order currents reach the output with opposite signs through the two mirrors.
* Mp3 and Mn3 are the mirrors' reference units; each unit is its own instance (own mismatch draw)
* and the output units live in mirrors.spice with the same unit sizes (N = 2).
* Headroom at 3.0 V (the four-high stack): VDD = Vsg3 + Vds1 + Vsd1 + Vgs3. At ss, 3.0 V, 105 C the
* diodes take 1.06 + 0.97 V, leaving ~0.97 V for Mn1's and Mp1's Vds: hence Mn1 wide (low Vdsat),
* diode units at moderate density, and the input's DC level set from the NMOS diode's replica
* (bias.spice), so that Mp1's share tracks Mn3's Vgs; the `op` bench holds every device >= 50 mV.
* Junction areas: as/ad/ps/pd from the kit's rule for ng=3 (z1 0.34u, z2 0.38u).
.subckt cg_pair vdd vss in gp gn vbn vbp
* CG NMOS: 3 units of 22.5u/0.45u = 67.5u at 1.25 mA (gm + gmb ~ 9 mS). Vdsat 0.30 V at tt (0.51 V
* with a single 30u unit, which left it in triode at 3.0 V, 105 C). Bulk at vss: its source at
* ~1.35 V carries ~0.35 V of body effect, which the bias replica XMn1r copies.
XMn1a gp vbn in vss sg13_hv_nmos w=22.5u l=0.45u ng=3 as=5.4p ad=5.4p ps=31.44u pd=31.44u
XMn1b gp vbn in vss sg13_hv_nmos w=22.5u l=0.45u ng=3 as=5.4p ad=5.4p ps=31.44u pd=31.44u
XMn1c gp vbn in vss sg13_hv_nmos w=22.5u l=0.45u ng=3 as=5.4p ad=5.4p ps=31.44u pd=31.44u
* CG PMOS: 4 units of 60u/0.4u = 240u, source and bulk at the input (no body effect); its n-well
* capacitance lands on the input (C_in budget). Mn1 : Mp1 strength sets the IM2 null of the input
* node (IIP2 31-40 dBm at the five corners with 67.5u : 240u, twotone). Separate units: the kit's
* PSP card carries a fixed gate resistance per instance (notes/failures.md, 2).
XMp1a gn vbp in in sg13_hv_pmos w=60u l=0.4u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMp1b gn vbp in in sg13_hv_pmos w=60u l=0.4u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMp1c gn vbp in in sg13_hv_pmos w=60u l=0.4u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMp1d gn vbp in in sg13_hv_pmos w=60u l=0.4u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
* PMOS diode load (mirror reference): 4 units of 36u/0.4u (~9 uA/um, Vsg 1.05 V at tt): with N = 2
* the mirror pole gm3 / (C_gp (1 + N)) stays at 1.17 GHz (tt), 1.09 GHz (ss_hot) at this lower
* density, which frees ~0.1 V of the stack against 24u units at N = 3.
XMp3a gp gp vdd vdd sg13_hv_pmos w=36u l=0.4u ng=3 as=8.64p ad=8.64p ps=49.44u pd=49.44u
XMp3b gp gp vdd vdd sg13_hv_pmos w=36u l=0.4u ng=3 as=8.64p ad=8.64p ps=49.44u pd=49.44u
XMp3c gp gp vdd vdd sg13_hv_pmos w=36u l=0.4u ng=3 as=8.64p ad=8.64p ps=49.44u pd=49.44u
XMp3d gp gp vdd vdd sg13_hv_pmos w=36u l=0.4u ng=3 as=8.64p ad=8.64p ps=49.44u pd=49.44u
* NMOS diode load (mirror reference): 4 units of 30u/0.45u (~10 uA/um, Vgs 0.89 V at tt). Its noise,
* mirrored N times, grows with its gm: 30u is the compromise between that noise and the stack's
* headroom (36u units cost ~0.05 dB of NF for 20 mV).
XMn3a gn gn vss vss sg13_hv_nmos w=30u l=0.45u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMn3b gn gn vss vss sg13_hv_nmos w=30u l=0.45u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMn3c gn gn vss vss sg13_hv_nmos w=30u l=0.45u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMn3d gn gn vss vss sg13_hv_nmos w=30u l=0.45u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
* Wiring and MIM bottom-plate capacitance come from the drawn core's extraction (layout/lipsa_core.py):
* LVS takes no ideal element, so the schematic carries none.
.ends cg_pair
