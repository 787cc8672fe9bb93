* cs_inv: complementary common-source inverter, the noise-cancelling path (Lipsa)
* x follows the input through C1; C2 couples x (not the input) to Mp2's gate, so both gates carry the
* same phase and the inverter's NMOS and PMOS second-order currents can null. RF (rppd) returns the
* output to x: it sets the gain's flatness, supplies (1+A)/RF of the input conductance and
* self-biases Mn2 (V(out) = V(x) at DC). Mp2's current is set by the bias mirror through Rb.
* Input at tt (schematic, ac run with the plates and wire loads below): 19.3 mS and 3.0 pF at
* 330 MHz (15.6 mS and 2.9 pF at ss_hot); C_in terms: Mn2 12 x (34 fF Cgs + (1+A) x 0.5 fF Cgd),
* Mp2 through C2 12 x 61 fF, Mp1 Cgs and well 4 x 75 fF, Mn1, the MIM bottom plates on x and gp2,
* the 0.25 pF pad and the wiring: against the 3.3 pF budget.
.subckt cs_inv vdd vss in out vbp2
* Mn2: 12 units of 30u/0.45u = 360u at I2 = 13.2 mA (tt; gm 51 mS): with Mp2 the inverter gives
* gm2 ~ 90 mS against N(gm_n1 + gmb_n1 + gm_p1) ~ 29 mS + (N+1)/RF: past the noise-cancelling point,
* where NF keeps falling with I2 (an I2 sweep of the noise bench); I2 is set by the 60 mW power
* row (57 mW at tt). Separate units: the kit's card has a fixed gate resistance per instance, which
* was half of Mn2's noise as one device.
XMn2a out x vss vss sg13_hv_nmos w=30u l=0.45u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMn2b out x vss vss sg13_hv_nmos w=30u l=0.45u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMn2c out x vss vss sg13_hv_nmos w=30u l=0.45u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMn2d out x vss vss sg13_hv_nmos w=30u l=0.45u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMn2e out x vss vss sg13_hv_nmos w=30u l=0.45u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMn2f out x vss vss sg13_hv_nmos w=30u l=0.45u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMn2g out x vss vss sg13_hv_nmos w=30u l=0.45u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMn2h out x vss vss sg13_hv_nmos w=30u l=0.45u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMn2i out x vss vss sg13_hv_nmos w=30u l=0.45u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMn2j out x vss vss sg13_hv_nmos w=30u l=0.45u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMn2k out x vss vss sg13_hv_nmos w=30u l=0.45u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMn2l out x vss vss sg13_hv_nmos w=30u l=0.45u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
* Mp2: 12 units of 60u/0.4u = 720u, source at vdd, gate AC-coupled from x and DC-biased from
* vbp2 (replica 10u against 720u): gm 39 mS, so the inverter's N and P v^2 terms meet near a null.
XMp2a out gp2 vdd vdd sg13_hv_pmos w=60u l=0.4u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMp2b out gp2 vdd vdd sg13_hv_pmos w=60u l=0.4u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMp2c out gp2 vdd vdd sg13_hv_pmos w=60u l=0.4u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMp2d out gp2 vdd vdd sg13_hv_pmos w=60u l=0.4u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMp2e out gp2 vdd vdd sg13_hv_pmos w=60u l=0.4u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMp2f out gp2 vdd vdd sg13_hv_pmos w=60u l=0.4u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMp2g out gp2 vdd vdd sg13_hv_pmos w=60u l=0.4u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMp2h out gp2 vdd vdd sg13_hv_pmos w=60u l=0.4u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMp2i out gp2 vdd vdd sg13_hv_pmos w=60u l=0.4u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMp2j out gp2 vdd vdd sg13_hv_pmos w=60u l=0.4u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMp2k out gp2 vdd vdd sg13_hv_pmos w=60u l=0.4u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMp2l out gp2 vdd vdd sg13_hv_pmos w=60u l=0.4u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
* C1 in -> x: 6 x 8.2 pF cmim (C1 = 49 pF; one MIM may cover at most 5625 um2, rule MIM.g), top
* plate (PLUS) on the input side. Its Metal5 bottom
* plate (0.24 pF to substrate) loads x, i.e. the input: 100 pF cost 0.5 dB of S11 at ss_hot
* (-7.02 against -7.55 dB). RF*C1 = 55 ns, short of the 100 ns budget; a recorded run shows the
* 50 MHz edge unharmed where it matters: NF max over the band unchanged at the hot corners (4.74
* and 4.80 dB with 50 pF, 4.74 and 4.80 with 100 pF, ss_hot and fs_hot), NF at 50 MHz +0.25 dB
* (tt 4.15 against 3.90 dB, still under the band's max elsewhere), gain within 0.02 dB, IIP2 at
* the 50 MHz product 33.5-40 dBm (notes/failures.md, 11).
XC1a in x cap_cmim w=74u l=74u
XC1b in x cap_cmim w=74u l=74u
XC1c in x cap_cmim w=74u l=74u
XC1d in x cap_cmim w=74u l=74u
XC1e in x cap_cmim w=74u l=74u
XC1f in x cap_cmim w=74u l=74u
* C2 x -> gp2: 3 x 6.5 pF = 19.6 pF (MIM.g), >> Mp2's gate capacitance with Miller (~2 pF), so Mp2
* sees ~90% of v(x).
XC2a x gp2 cap_cmim w=66u l=66u
XC2b x gp2 cap_cmim w=66u l=66u
XC2c x gp2 cap_cmim w=66u l=66u
* RF: 1.1 kohm rppd (+-10%, never rhigh): 2u wide, 8.2u long. 1.1k rather than 1k: +0.1 dB of gain
* and less of its noise, for a lower (1+A)/RF term in the input match, which the wider Mn1 supplies.
XRF out x vss rppd w=2u l=8.2u
* Rb: ~15 kohm rhigh, vbp2 -> gp2: Rb*C2 = 0.3 us (corner ~0.5 MHz), short enough for start-up
* (100 kohm took 20 us to settle gp2 after power-up); its noise reaches x only through C2 and is
* 0.3% of the source's noise current.
XRb vbp2 gp2 vss rhigh w=0.5u l=5u
* output snubber: ~95 ohm rppd + 0.54 pF cmim to vss. Loads RFOUT only above ~2 GHz, where the RF
* path's reverse transmission and the input's capacitance push Edwards-Sinsky mu toward 1 (0.95-0.98
* near 4 GHz without it). On the extraction mu falls toward the top of the 6 GHz sweep: with 15.5u
* it was 1.036 at ff_cold, with 19u 1.057 (sf_cold lowest) for -0.2 dB of gain at 880 MHz.
XRsn out sn1 vss rppd w=4u l=1.2u
XCsn sn1 vss cap_cmim w=19u l=19u
* Wiring and MIM bottom-plate capacitance come from the drawn core's extraction (layout/lipsa_core.py):
* LVS takes no ideal element, so the schematic carries none.
.ends cs_inv
