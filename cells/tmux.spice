* tmux: Lipsa DC test mux, IHP SG13G2, sg13_hv devices on VDD (3.0-3.6 V), logic in on VDDD (1.08-1.32 V).
*
* Six channels, each: R_iso (rppd) from its node, a 1.2-to-3.3 V level shifter (tmux_ls), and a
* thick-oxide transmission gate to tmon. The screen reads each branch against its reference, a copy
* of the branch's cascode at its own density (cells/bias.spice), and RFOUT's level against an on-die
* replica of a balanced part. Levels from `op` runs of the schematic at the five corners:
*   0 sn:    drain of the NMOS mirror output units under their cascode Mn5, 0.50-0.61 V
*   1 rn:    the NMOS branch's reference (sn - rn: the NMOS branch current against the bias's), ~sn
*   2 sp:    drain of the PMOS mirror output units under Mp5, 2.06-2.70 V (VDD-0.9..VDD-0.6 V)
*   3 rp:    the PMOS branch's reference (sp - rp: the PMOS branch current against the bias's), ~sp
*   4 rfout: RFOUT's DC level, V(x) = Vgs(Mn2) at the inverter's NMOS current, 1.03-1.24 V
*   5 rep:   the replica's level: Vgs of one Mn2 unit fed by one Mp2 unit, 1.03-1.24 V
* sel<k>/selb<k> are complementary VDDD-level pairs from lipsa_ctrl; channel k conducts while sel<k>
* is high, at most one at a time. All sel low: every TG off, tmon is high impedance.
* tm/tmb (VDDD level, from lipsa_ctrl) is test mode: its own shifter makes tmh/tmhb at VDD level,
* which power the replica and the branches' references (cells/bias.spice) in test mode only.
*
* Budgets: R_iso + R_on (+ the source's own resistance) <= 12 kohm at the cold corners and ss_hot;
* TG leakage x R <= 0.1 mV at 105 C; shifter <= 100 ns, pull-down >= 2x the latch at sf_cold
* (sf, VDD 3.6 V, VDDD 1.08 V, -40 C), zero static current.
* Figures behind the sizes: kit-model runs of the schematic (device and channel decks, not kept):
*   R_iso, rppd w=1u l=24u: 6.2 kohm typ, 7.0k wcs/105 C, 6.8k wcs/-40 C, 5.6k bcs/-40 C (+-11%, flat
*   in T; rhigh would add ~40% cold). TG on-resistance at the worst node voltages (sn = 0.9 V,
*   sp = VDD-0.9 V), ss, 3.0 V, 105 C: 0.8 kohm (NMOS-led channels), 1.4 kohm (PMOS-led); the
*   mid-rail channels (rfout, rep at 1.03-1.24 V) have both devices on with >= 1.5 V of drive.
*   R_iso + R_on, worst: 8.4 kohm ss_hot: tau <= 0.84 us into 100 pF, > 8 tau inside the 10 us
*   window less the controller's ~0.2 us; rp, a PMOS follower's source fed 200 uA, first slews the
*   100 pF up from 0 V (~1.2 us).
*   Off leakage into tmon at 105 C: <= 0.16 nA a channel (fs_hot), six channels ~1 nA: x 8.4 kohm
*   = 8 uV (budget 100 uV).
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

* ---- one channel: R_iso, shifter, TG (NMOS 4u carries the low nodes, PMOS 8u the high ones; equal
* sizes in every channel, so tmon sees six equal drains) ----
.subckt tmux_ch vdd vss node tmon sel selb
* R_iso: rppd (+-11%, flat in T; rhigh would rise ~40% cold), 6.2 kohm: with the open TG and wire
* (~13 fF) beyond it, an RF node (sn, sp, rfout) sees 14 kohm at 880 MHz (an ac run), < 1% of its
* own impedance (a cascode's source, tens of ohms; RFOUT ~25 ohm)
XR node t vss rppd w=1u l=24u b=0 m=1
Xls vdd vss sel selb on onb x y tmux_ls
* TG NMOS: 0.8 kohm at ss_hot, node = 0.9 V (3.4 kohm*um at W/L = 1/0.45); two fingers, drain (shared,
* smaller junction) on tmon, which the other channels also load
XMTn tmon on t vss sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* TG PMOS: 1.4 kohm at ss_hot, node = VDD-0.9 (11 kohm*um at W/L = 1/0.4, with 0.9 V of body bias)
XMTp tmon onb t vdd sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
.ends tmux_ch

.subckt tmux vdd vss vddd sn rn sp rp rfout rep tmon tm tmb sel0 selb0 sel1 selb1 sel2 selb2
+ sel3 selb3 sel4 selb4 sel5 selb5 tmh tmhb
* vddd is the logic supply of the driving cells; the shifters need none of it (inputs swing 0..VDDD).
Xc0 vdd vss sn    tmon sel0 selb0 tmux_ch
Xc1 vdd vss rn    tmon sel1 selb1 tmux_ch
Xc2 vdd vss sp    tmon sel2 selb2 tmux_ch
Xc3 vdd vss rp    tmon sel3 selb3 tmux_ch
Xc4 vdd vss rfout tmon sel4 selb4 tmux_ch
Xc5 vdd vss rep   tmon sel5 selb5 tmux_ch
* test mode at VDD level: tmh high and tmhb low while tm is high (the replica and the branches'
* references in bias.spice); its latch wakes up 'off' like the channels' (power-up cmim on y)
Xlst vdd vss tm tmb tmh tmhb xt yt tmux_ls
* Wiring and MIM bottom-plate capacitance come from the drawn core's extraction (layout/lipsa_core.py):
* LVS takes no ideal element, so the schematic carries none.
.ends tmux
