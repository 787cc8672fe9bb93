* ctrl_gates: the test controller's gate netlist as transistors against its RTL, at one corner
*
* DUT: lipsa_ctrl (build/ctrl/lipsa_ctrl.spice from `make ctrl-netlist`): the kit's 1.2 V
* standard cells as sg13_lv transistors on VDDD = {vddd}. Beside it the RTL (rtl/lipsa_ctrl.sv,
* compiled to build/ctrl/lipsa_ctrl_rtl.vvp by `make ctrl-cosim`) runs in Icarus through
* XSPICE d_cosim, fed from the same pins, so the gates are held to what the RTL does, cycle by
* cycle. Pins: CLK 27 MHz with 1 ns edges through 50 ohm; RST_N, TEST_EN, TEST_SEL with 1 ns
* edges through 50 ohm, asynchronous to CLK (each moves half a period after a rising edge).
* Each output is loaded by 20 fF: a level shifter's input pair and its wire, estimated.
*
* Sequence, in rising CLK edges k (edge k at 10.5 ns + k * 37.037 ns): RST_N low until k=3.5;
* TEST_EN high (N) at 6.5; P at 14.5; N at 22.5; a one-cycle P request at 30.5; TEST_EN low at
* 40.5; P at 46.5; RST_N low at 54.5 (P closed), high at 56.5; N at 64.5; end at k=74.
*
* Prints (no locked row; figures for the report; mon and pwrup run the same netlist):
*   mismatches       cycles at which a gate output differs from the RTL's (or the RTL's is
*                    unknown), sampled at 3/4 of each period, CLK low and outputs settled: 0
*   midrail          of those samples, ones with a gate output between 10% and 90% of VDDD: 0
*   samples          cycles compared
*   overlap_max_mv   highest min(seln, selp) over the run (both gates never close together)
*   gap_min_ns       shortest time at 50% of VDDD from one gate opening to the other closing
*                    (break-before-make: two periods, 74.1 ns, less the flops' skew)
*   clk_q_n_ns       CLK (50%) to seln (50%) at its first closing
*   reset_delay_ns   RST_N falling (50%) to selp falling (50%), clock running
*   i_vddd_ua        VDDD current averaged over the run (clock running, 27 MHz)
* Times are read on the 0.1 ns grid of `linearize`. A run that stops short prints no figure and
* exits 1.

* signoff supplies vddd, the temperature, the models and the kit's cells (it drops the two
* lines below, which serve a run by hand); run by `signoff sim CONFIG ctrl_gates --corner C`.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../build/ctrl/lipsa_ctrl.spice

* ---- supply ----------------------------------------------------------------------------------
Vvddd vddd 0 {vddd}

* ---- pin drivers: real edges through 50 ohm ----------------------------------------------------
Vclk   clk_s  0 PULSE(0 {vddd} 10n 1n 1n 17.5185n 37.037n)
Rclk   clk_s  clk 50
Vrst   rst_s  0 PWL(0 0 139.630n 0 140.630n {vddd} 2028.519n {vddd} 2029.519n 0
+                   2102.593n 0 2103.593n {vddd})
Rrst   rst_s  rst_n 50
Ven    en_s   0 PWL(0 0 250.741n 0 251.741n {vddd} 1510.000n {vddd} 1511.000n 0
+                   1732.222n 0 1733.222n {vddd})
Ren    en_s   test_en 50
Vsel   sel_s  0 PWL(0 0 547.037n 0 548.037n {vddd} 843.333n {vddd} 844.333n 0
+                   1139.630n 0 1140.630n {vddd} 1176.667n {vddd} 1177.667n 0
+                   1732.222n 0 1733.222n {vddd} 2398.889n {vddd} 2399.889n 0)
Rsel   sel_s  test_sel 50

* ---- the gate netlist as transistors -------------------------------------------------------------
Xdut clk rst_n test_en test_sel seln selnb selp selpb vddd 0 lipsa_ctrl
Cln  seln  0 20f
Clnb selnb 0 20f
Clp  selp  0 20f
Clpb selpb 0 20f

* ---- the RTL in Icarus, from the same pins ---------------------------------------------------------
Ain  [clk rst_n test_en test_sel] [dclk drst den dsel] to_dig
.model to_dig adc_bridge(in_low = {vddd / 2} in_high = {vddd / 2})
Artl [dclk drst den dsel] [dn dnb dp dpb] rtl
.model rtl d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/ctrl/lipsa_ctrl_rtl.vvp"]
Aout [dn dnb dp dpb] [r_seln r_selnb r_selp r_selpb] to_ana
.model to_ana dac_bridge(out_low = 0 out_high = {vddd} t_rise = 0.1n t_fall = 0.1n)

* ngspice lowers trtol to 1 beside XSPICE devices; raising it again (xtrtol) ran faster but
* stopped with 'timestep too small' at ff_cold, so it stays at 1.
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(clk) v(rst_n) v(seln) v(selnb) v(selp) v(selpb) v(r_seln) v(r_selnb) v(r_selp) v(r_selpb) i(vvddd)
tran 0.1n 2751n 0 1n
* A transient that stops short leaves a shorter plot, and linearize would extend it: refuse.
let tend = vecmax(time)
if tend lt 2750e-9
  echo "ctrl_gates: error: the transient stopped at $&tend s"
  quit 1
end
linearize
* Crossing times on the uniform 0.1 ns grid, without .meas (its echoed values would read as
* figures): the first grid time after T0 where a vector is past LEVEL is
* vecmin(time + 1 * (not past) + 1 * (time < T0)), one second marking the excluded points.
let vd = vecmax(v(clk))
let half = vd / 2
let t = time
* ---- break-before-make and timing at 50% of VDDD ------------------------------------------
let both = (v(seln) lt v(selp)) * v(seln) + (v(seln) ge v(selp)) * v(selp)
let overlap_max_mv = vecmax(both) * 1000
* first N closing: TEST_EN at k=6.5, synchroniser edges 7 and 8, change seen at edge 9, gap
* edges 9 and 10, closed at edge 11
let t0 = 10.5e-9 + 10.5 * 37.037e-9
let t_edge11 = vecmin(t + 1 * (v(clk) le half) + 1 * (t lt t0))
let t_n_close = vecmin(t + 1 * (v(seln) le half) + 1 * (t lt t0))
let clk_q_n_ns = (t_n_close - t_edge11) * 1e9
* N opens and P closes after TEST_SEL rises at k=14.5; P opens and N closes after k=22.5
let t_n_open = vecmin(t + 1 * (v(seln) ge half) + 1 * (t lt 547.5e-9))
let t_p_close = vecmin(t + 1 * (v(selp) le half) + 1 * (t lt 547.5e-9))
let t_p_open = vecmin(t + 1 * (v(selp) ge half) + 1 * (t lt 843.8e-9))
let t_n_close2 = vecmin(t + 1 * (v(seln) le half) + 1 * (t lt 843.8e-9))
let gap_np = t_p_close - t_n_open
let gap_pn = t_n_close2 - t_p_open
let gap_min_ns = ((gap_np lt gap_pn) * gap_np + (gap_np ge gap_pn) * gap_pn) * 1e9
* RST_N falls at k=54.5 with P closed
let t_rst = vecmin(t + 1 * (v(rst_n) ge half) + 1 * (t lt 2020e-9))
let t_p_rst = vecmin(t + 1 * (v(selp) ge half) + 1 * (t lt 2020e-9))
let reset_delay_ns = (t_p_rst - t_rst) * 1e9
let i_vddd_ua = -mean(i(vvddd)) * 1e6
* ---- cycle-by-cycle comparison with the RTL, at 3/4 of each period --------------------------
let lo = 0.1 * vd
let hi = 0.9 * vd
let mismatches = 0
let midrail = 0
let samples = 0
let npts = length(t)
let k = 2
while k lt 73
  let idx = floor((10.5e-9 + (k + 0.75) * 37.037e-9) / 0.1e-9 + 0.5)
  if idx ge npts
    echo "ctrl_gates: error: no sample for cycle $&k"
    quit 1
  end
  let g1 = v(seln)[idx]
  let g2 = v(selnb)[idx]
  let g3 = v(selp)[idx]
  let g4 = v(selpb)[idx]
  let r1 = v(r_seln)[idx]
  let r2 = v(r_selnb)[idx]
  let r3 = v(r_selp)[idx]
  let r4 = v(r_selpb)[idx]
  let mid = (g1 gt lo and g1 lt hi) + (g2 gt lo and g2 lt hi) + (g3 gt lo and g3 lt hi) + (g4 gt lo and g4 lt hi)
  let rmid = (r1 gt lo and r1 lt hi) + (r2 gt lo and r2 lt hi) + (r3 gt lo and r3 lt hi) + (r4 gt lo and r4 lt hi)
  let diff = ((g1 gt half) ne (r1 gt half)) + ((g2 gt half) ne (r2 gt half)) + ((g3 gt half) ne (r3 gt half)) + ((g4 gt half) ne (r4 gt half))
  let samples = samples + 1
  if diff + rmid gt 0
    let mismatches = mismatches + 1
    echo "ctrl_gates: cycle $&k differs: gates $&g1 $&g2 $&g3 $&g4, RTL $&r1 $&r2 $&r3 $&r4"
  end
  if mid gt 0
    let midrail = midrail + 1
  end
  let k = k + 1
end
echo "mismatches = $&mismatches"
echo "midrail = $&midrail"
echo "samples = $&samples"
echo "overlap_max_mv = $&overlap_max_mv"
echo "gap_min_ns = $&gap_min_ns"
echo "clk_q_n_ns = $&clk_q_n_ns"
echo "reset_delay_ns = $&reset_delay_ns"
echo "i_vddd_ua = $&i_vddd_ua"
.endc
.end
