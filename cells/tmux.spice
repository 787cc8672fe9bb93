* tmux: Lipsa DC test mux, IHP SG13G2, sg13_hv devices on VDD (3.0-3.6 V), logic in on VDDD (1.08-1.32 V).
*
* Two channels, each: R_iso (rppd) from the sense node, a 1.2-to-3.3 V level shifter (tmux_ls), and a
* thick-oxide transmission gate to tmon.
*   sn: drain of the NMOS mirror output Mn4 under its cascode, ~0.3-0.9 V   (channel N, seln/selnb)
*   sp: drain of the PMOS mirror output Mp4 under its cascode, ~VDD-0.9..VDD-0.3 V (channel P, selp/selpb)
* seln/selnb and selp/selpb are complementary VDDD-level pairs from lipsa_ctrl; a channel conducts
* while its sel is high. Both sel low: both TGs off, tmon is high impedance.
*
* Budgets: R_iso + R_on <= 10 kohm at the cold corners and ss_hot;
* TG leakage x R <= 0.1 mV at 105 C; shifter <= 100 ns, pull-down >= 2x the latch at sf_cold
* (sf, VDD 3.6 V, VDDD 1.08 V, -40 C), zero static current.
* Figures behind the sizes: kit-model runs of the schematic (device and channel decks, not kept):
*   R_iso, rppd w=1u l=24u: 6.2 kohm typ, 7.0k wcs/105 C, 6.8k wcs/-40 C, 5.6k bcs/-40 C (+-11%, flat
*   in T; rhigh would add ~40% cold). TG on-resistance at the worst node voltages (sn = 0.9 V,
*   sp = VDD-0.9 V), ss, 3.0 V, 105 C: 0.8 kohm (channel N), 1.4 kohm (channel P).
*   R_iso + R_on, worst: 8.4 kohm ss_hot, 7.4k sf_cold, 6.2k ff_cold (<= 10k): tau <= 0.84 us into
*   100 pF, > 11 tau inside the 10 us window less the controller's ~0.2 us.
*   Off leakage into tmon at 105 C: <= 0.16 nA (fs_hot): x 8.4 kohm = 1.3 uV (budget 100 uV).
*   Shifter: pull-down/latch 5.2x at sf_cold (5.0x worst of 20 mismatch samples), 8.2x ss_hot,
*   11.5x tt; delay <= 14 ns (ss_hot); supply current in either state <= 0.3 nA (leakage).
* Junction areas from the kit's own rule (z1 = 0.34u end diffusion, z2 = 0.38u shared diffusion):
*   ng=1: as=ad=w*z1, ps=pd=2*(w+z1); ng=2 (drain shared in the middle): as=(w/2)*2*z1,
*   ad=w*z2/2, ps=2*(w+2*z1), pd=w+2*z2.

* ---- level shifter: cross-coupled PMOS latch, NMOS pull-downs driven from VDDD, two buffers ----
* in/inb: complementary VDDD logic. on = in at VDD level (drives the TG NMOS gate),
* onb = not in at VDD level (drives the TG PMOS gate). Latch nodes x (= not in) and y (= in).
* No static current: in either state one side is held by an off pull-down, the other by an off PMOS.
.subckt tmux_ls vdd vss in inb on onb x y
* pull-downs: sf_cold (1.08 V gate, Vds = VDD/2) 41 uA/um x 3u = 123 uA against the latch PMOS's
* 23.8 uA (Vsg 3.6 V, Vsd 1.8 V): 5.2x, above the 2x bar with room for mismatch of the narrow PMOS
XMnx x in vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMny y inb vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* latch PMOS: narrowest device, long L, so the 1.08 V pull-down wins; still 8.7 uA at ss_hot
* (3.0 V, 105 C), which lifts y (~65 fF with its power-up cmim) in ~10 ns
XMpx x y vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpy y x vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* power-up state: cmim from y to VSS (~4x y's ~10 fF of coupling to VDD: Mpb2's gate, Mpy's drain
* well) holds y near 0.4 V while VDD ramps with VDDD still absent; Mpx then lifts x to VDD and the
* latch wakes up 'off' (x high, y low, both TG devices off); leakage afterwards is the 3u pull-down's
* and keeps y low. A symmetric latch woke up metastable with the TG PMOS on (a power-up run)
XCpu y vss cap_cmim w=6u l=6u
* buffers: one inverter on each latch node (equal loading); they drive the TG gates (~10-25 fF)
* in ~1 ns and keep TMON's swing off the weakly held latch nodes
XMnb1 on x vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpb1 on x vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnb2 onb y vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpb2 onb y vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends tmux_ls

.subckt tmux vdd vss vddd sn sp tmon seln selnb selp selpb
* vddd is the logic supply of the driving cells; the shifters need none of it (inputs swing 0..VDDD).
* ---- channel N: sense node sn (0.3-0.9 V): the NMOS carries it, Vgs >= 2.1 V at 3.0 V ----
* R_iso: rppd (+-11%, flat in T; rhigh would rise ~40% cold), 6.2 kohm: with the open TG and wire
* (~13 fF) beyond it, the sense node sees 14 kohm at 880 MHz (an ac run), < 1% of the
* cascode source's own ~1/gm (tens of ohms)
XRn sn tn vss rppd w=1u l=24u b=0 m=1
Xlsn vdd vss seln selnb onn onbn xn yn tmux_ls
* TG NMOS: 0.8 kohm at ss_hot, sn = 0.9 V (3.4 kohm*um at W/L = 1/0.45); two fingers, drain (shared,
* smaller junction) on tmon, which the other channel also loads
XMTn1 tmon onn tn vss sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* TG PMOS: completes the gate (sn near 0.9 V at low VDD), same size as channel P's for equal tmon load
XMTp1 tmon onbn tn vdd sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* ---- channel P: sense node sp (VDD-0.9..VDD-0.3 V): the PMOS carries it ----
XRp sp tp vss rppd w=1u l=24u b=0 m=1
Xlsp vdd vss selp selpb onp onbp xp yp tmux_ls
* TG PMOS: 1.4 kohm at ss_hot, sp = VDD-0.9 (11 kohm*um at W/L = 1/0.4); with 0.9 V of body bias
XMTp2 tmon onbp tp vdd sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* TG NMOS: same as channel N's, helps at the low end of sp
XMTn2 tmon onp tp vss sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* Wiring and MIM bottom-plate capacitance come from the drawn core's extraction (layout/lipsa_core.py):
* LVS takes no ideal element, so the schematic carries none.
.ends tmux
