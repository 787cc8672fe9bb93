* ctrl_gates: the test controller's gate netlist as transistors against its RTL, at one corner
*
* DUT: lipsa_ctrl (build/ctrl/lipsa_ctrl.spice from `make ctrl-netlist`): the kit's 1.2 V
* standard cells as sg13_lv transistors on VDDD = {vddd}. Beside it the RTL (rtl/lipsa_ctrl.sv,
* compiled to build/ctrl/lipsa_ctrl_rtl.vvp by `make ctrl-cosim`) runs in Icarus through
* XSPICE d_cosim, fed from the same pins, so the gates are held to what the RTL does, cycle by
* cycle. Pins: CLK 27 MHz with 1 ns edges through 50 ohm; RST_N, TEST_EN, TEST_SEL0-2 with 1 ns
* edges through 50 ohm, asynchronous to CLK (each moves half a period after a rising edge).
* Each of the 14 outputs is loaded by 20 fF: a level shifter's input pair and its wire, estimated.
*
* Sequence, in rising CLK edges k (edge k at 10.5 ns + k * 37.037 ns; pins move at k + 0.5):
*   RST_N low until 3.5; TEST_EN high with code 0 at 6.5 (tm at edge 9, sel0 at 11); code 1 at
*   14.5, 2 at 22.5, 3 at 30.5, 4 at 38.5, 5 at 46.5 (every channel, each from the one before);
*   code 6 at 54.5 and 7 at 62.5 (test mode, no channel); code 2 at 70.5; TEST_EN low at 78.5
*   (sel2 open at 81, tm low at 82); code 5 at 82.5 with TEST_EN low (nothing moves); TEST_EN high
*   with code 4 at 86.5; RST_N low at 94.5 with sel4 closed, high at 96.5 (TEST_EN still high:
*   sel4 closes again at 101); a one-cycle code 0 at 104.5 (sel4 opens at 107, the gap restarts
*   at 108, sel4 closes at 110); code 3 at 112.5; TEST_EN low at 118.5; end at k = 126.
*
* Prints (no locked row; figures for the report; mon and pwrup run the same netlist):
*   mismatches        cycles at which a gate output differs from the RTL's (or the RTL's is
*                     unknown), sampled at 3/4 of each period, CLK low and outputs settled: 0
*   midrail           of those samples, ones with a gate output between 10% and 90% of VDDD: 0
*   samples           cycles compared (14 outputs each)
*   overlap_max_mv    highest min(sel_i, sel_j) over every pair of sel lines and the whole run
*                     (no two gates ever close together)
*   gap_min_ns        shortest time at 50% of VDDD from the last gate opening to the next closing,
*                     over the seven changes from one closed channel to another (break-before-
*                     make: two periods, 74.1 ns, less the flops' skew; three in the restart)
*   tm_overlap_max_mv highest min(any sel, VDDD - tm) over the run less 10 ns after RST_N falls,
*                     where both fall together (no gate is closed while tm is low)
*   tm_lead_min_ns    shortest time from tm rising (50%) to the first gate closing (50%), over the
*                     three starts of test mode (two periods less skew)
*   tm_lag_min_ns     shortest time from the last gate opening (50%) to tm falling (50%), over
*                     the two ends of test mode with a channel closed (one period less skew)
*   clk_q_n_ns        CLK (50%) to sel0 (sn, the NMOS branch; 50%) at its first closing
*   reset_delay_ns    RST_N falling (50%) to the later of sel4 and tm falling (50%), clock running
*   i_vddd_ua         VDDD current averaged over the run (clock running, 27 MHz)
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
Vrst   rst_s  0 PWL(0 0 139.630n 0 140.630n {vddd} 3509.996n {vddd} 3510.996n 0
+                   3584.070n 0 3585.070n {vddd})
Rrst   rst_s  rst_n 50
Ven    en_s   0 PWL(0 0 250.740n 0 251.740n {vddd} 2917.405n {vddd} 2918.405n 0
+                   3213.700n 0 3214.700n {vddd} 4398.885n {vddd} 4399.885n 0)
Ren    en_s   test_en 50
* TEST_SEL, one PWL a bit: codes 0 1 2 3 4 5 6 7 2 5 4 0 4 3 (above)
Vsel0  sel0_s 0 PWL(0 0 547.036n 0 548.036n {vddd} 843.332n {vddd} 844.332n 0
+                   1139.629n 0 1140.629n {vddd} 1435.924n {vddd} 1436.924n 0
+                   1732.220n 0 1733.220n {vddd} 2028.516n {vddd} 2029.516n 0
+                   2324.812n 0 2325.812n {vddd} 2621.108n {vddd} 2622.108n 0
+                   3065.552n 0 3066.552n {vddd} 3213.700n {vddd} 3214.700n 0
+                   4176.662n 0 4177.662n {vddd})
Rsel0  sel0_s test_sel0 50
Vsel1  sel1_s 0 PWL(0 0 843.332n 0 844.332n {vddd} 1435.924n {vddd} 1436.924n 0
+                   2028.516n 0 2029.516n {vddd} 3065.552n {vddd} 3066.552n 0
+                   4176.662n 0 4177.662n {vddd})
Rsel1  sel1_s test_sel1 50
Vsel2  sel2_s 0 PWL(0 0 1435.924n 0 1436.924n {vddd} 2621.108n {vddd} 2622.108n 0
+                   3065.552n 0 3066.552n {vddd} 3880.367n {vddd} 3881.367n 0
+                   3917.403n 0 3918.403n {vddd} 4176.662n {vddd} 4177.662n 0)
Rsel2  sel2_s test_sel2 50

* ---- the gate netlist as transistors -------------------------------------------------------------
Xdut clk rst_n test_en test_sel0 test_sel1 test_sel2 tm tmb
+    sel0 selb0 sel1 selb1 sel2 selb2 sel3 selb3 sel4 selb4 sel5 selb5 vddd 0 lipsa_ctrl
Ctm   tm    0 20f
Ctmb  tmb   0 20f
Cs0   sel0  0 20f
Csb0  selb0 0 20f
Cs1   sel1  0 20f
Csb1  selb1 0 20f
Cs2   sel2  0 20f
Csb2  selb2 0 20f
Cs3   sel3  0 20f
Csb3  selb3 0 20f
Cs4   sel4  0 20f
Csb4  selb4 0 20f
Cs5   sel5  0 20f
Csb5  selb5 0 20f

* ---- the RTL in Icarus, from the same pins ---------------------------------------------------------
* d_cosim takes the module's ports in order, each bus most significant bit first.
Ain  [clk rst_n test_en test_sel2 test_sel1 test_sel0] [dclk drst den dsel2 dsel1 dsel0] to_dig
.model to_dig adc_bridge(in_low = {vddd / 2} in_high = {vddd / 2})
Artl [dclk drst den dsel2 dsel1 dsel0]
+    [dtm dtmb ds5 ds4 ds3 ds2 ds1 ds0 dsb5 dsb4 dsb3 dsb2 dsb1 dsb0] rtl
.model rtl d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/ctrl/lipsa_ctrl_rtl.vvp"]
Aout [dtm dtmb ds0 dsb0 ds1 dsb1 ds2 dsb2 ds3 dsb3 ds4 dsb4 ds5 dsb5]
+    [r_tm r_tmb r_sel0 r_selb0 r_sel1 r_selb1 r_sel2 r_selb2 r_sel3 r_selb3 r_sel4 r_selb4
+     r_sel5 r_selb5] to_ana
.model to_ana dac_bridge(out_low = 0 out_high = {vddd} t_rise = 0.1n t_fall = 0.1n)

* ngspice lowers trtol to 1 beside XSPICE devices; raising it again (xtrtol) ran faster but
* stopped with 'timestep too small' at ff_cold, so it stays at 1.
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(clk) v(rst_n) v(tm) v(tmb) v(sel0) v(selb0) v(sel1) v(selb1) v(sel2) v(selb2)
+    v(sel3) v(selb3) v(sel4) v(selb4) v(sel5) v(selb5) v(r_tm) v(r_tmb) v(r_sel0) v(r_selb0)
+    v(r_sel1) v(r_selb1) v(r_sel2) v(r_selb2) v(r_sel3) v(r_selb3) v(r_sel4) v(r_selb4)
+    v(r_sel5) v(r_selb5) i(vvddd)
tran 0.1n 4700n 0 1n
* A transient that stops short leaves a shorter plot, and linearize would extend it: refuse.
let tend = vecmax(time)
if tend lt 4699e-9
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
let tper = 37.037e-9
* ---- the highest sel line, and the highest of every pair's lower one --------------------------
let smax = 0 * t
let ov = 0 * t
foreach a 0 1 2 3 4 5
  let smax = (smax gt v(sel$a)) * smax + (smax le v(sel$a)) * v(sel$a)
  foreach b 0 1 2 3 4 5
    if $a lt $b
      let p = (v(sel$a) lt v(sel$b)) * v(sel$a) + (v(sel$a) ge v(sel$b)) * v(sel$b)
      let ov = (ov gt p) * ov + (ov le p) * p
    end
  end
end
let overlap_max_mv = vecmax(ov) * 1000
* ---- break-before-make at every change from one closed channel to another ---------------------
* pins at k = 14.5 .. 46.5 (0 to 1 .. 4 to 5), 104.5 (4, the restart) and 112.5 (4 to 3)
let gap_min_ns = 1e6
foreach k 14.5 22.5 30.5 38.5 46.5 104.5 112.5
  let tp = 10.5e-9 + $k * tper
  let t_open = vecmin(t + 1 * (smax ge half) + 1 * (t lt tp))
  let t_close = vecmin(t + 1 * (smax le half) + 1 * (t lt t_open))
  let g = (t_close - t_open) * 1e9
  if t_close gt 1e-3
    echo "ctrl_gates: error: no gate closed after the change at k=$k"
    quit 1
  end
  if g lt gap_min_ns
    let gap_min_ns = g
  end
end
* ---- tm against the sel lines ---------------------------------------------------------------------
let t_rst = vecmin(t + 1 * (v(rst_n) ge half) + 1 * (t lt 3500e-9))
let ntm = vd - v(tm)
let q = (smax lt ntm) * smax + (smax ge ntm) * ntm
let tm_overlap_max_mv = vecmax(q * ((t lt t_rst) + (t gt t_rst + 10e-9))) * 1000
* test mode starts: TEST_EN at 6.5 and 86.5, RST_N released at 96.5 with TEST_EN high
let tm_lead_min_ns = 1e6
foreach k 6.5 86.5 96.5
  let tp = 10.5e-9 + $k * tper
  let t_up = vecmin(t + 1 * (v(tm) le half) + 1 * (t lt tp))
  let t_close = vecmin(t + 1 * (smax le half) + 1 * (t lt t_up))
  let g = (t_close - t_up) * 1e9
  if t_close gt 1e-3
    echo "ctrl_gates: error: tm did not rise or no gate closed after k=$k"
    quit 1
  end
  if g lt tm_lead_min_ns
    let tm_lead_min_ns = g
  end
end
* test mode ends with a channel closed: TEST_EN low at 78.5 (sel2) and 118.5 (sel3)
let tm_lag_min_ns = 1e6
foreach k 78.5 118.5
  let tp = 10.5e-9 + $k * tper
  let t_open = vecmin(t + 1 * (smax ge half) + 1 * (t lt tp))
  let t_down = vecmin(t + 1 * (v(tm) ge half) + 1 * (t lt t_open))
  let g = (t_down - t_open) * 1e9
  if t_down gt 1e-3
    echo "ctrl_gates: error: no gate opened or tm did not fall after k=$k"
    quit 1
  end
  if g lt tm_lag_min_ns
    let tm_lag_min_ns = g
  end
end
* ---- timing at 50% of VDDD ------------------------------------------------------------------------
* first closing of sel0: TEST_EN at k=6.5, synchroniser edges 7 and 8, change seen at edge 9,
* gap edges 9 and 10, closed at edge 11
let t0 = 10.5e-9 + 10.5 * tper
let t_edge11 = vecmin(t + 1 * (v(clk) le half) + 1 * (t lt t0))
let t_s0_close = vecmin(t + 1 * (v(sel0) le half) + 1 * (t lt t0))
let clk_q_n_ns = (t_s0_close - t_edge11) * 1e9
* RST_N falls at k=94.5 with sel4 closed and tm high
let t_s4_rst = vecmin(t + 1 * (v(sel4) ge half) + 1 * (t lt t_rst))
let t_tm_rst = vecmin(t + 1 * (v(tm) ge half) + 1 * (t lt t_rst))
let t_last = (t_s4_rst gt t_tm_rst) * t_s4_rst + (t_s4_rst le t_tm_rst) * t_tm_rst
let reset_delay_ns = (t_last - t_rst) * 1e9
let i_vddd_ua = -mean(i(vvddd)) * 1e6
* ---- cycle-by-cycle comparison with the RTL, at 3/4 of each period --------------------------
* Per grid point: outputs whose gate and RTL levels differ (diff), gate outputs (mid) and RTL
* outputs (rmid) between 10% and 90% of VDDD.
let lo = 0.1 * vd
let hi = 0.9 * vd
let diff = ((v(tm) gt half) ne (v(r_tm) gt half)) + ((v(tmb) gt half) ne (v(r_tmb) gt half))
let mid = (v(tm) gt lo and v(tm) lt hi) + (v(tmb) gt lo and v(tmb) lt hi)
let rmid = (v(r_tm) gt lo and v(r_tm) lt hi) + (v(r_tmb) gt lo and v(r_tmb) lt hi)
foreach a 0 1 2 3 4 5
  let diff = diff + ((v(sel$a) gt half) ne (v(r_sel$a) gt half))
  let diff = diff + ((v(selb$a) gt half) ne (v(r_selb$a) gt half))
  let mid = mid + (v(sel$a) gt lo and v(sel$a) lt hi) + (v(selb$a) gt lo and v(selb$a) lt hi)
  let rmid = rmid + (v(r_sel$a) gt lo and v(r_sel$a) lt hi)
  let rmid = rmid + (v(r_selb$a) gt lo and v(r_selb$a) lt hi)
end
let mismatches = 0
let midrail = 0
let samples = 0
let npts = length(t)
let k = 2
while k lt 126
  let idx = floor((10.5e-9 + (k + 0.75) * tper) / 0.1e-9 + 0.5)
  if idx ge npts
    echo "ctrl_gates: error: no sample for cycle $&k"
    quit 1
  end
  let samples = samples + 1
  let d = diff[idx] + rmid[idx]
  if d gt 0
    let mismatches = mismatches + 1
    let r1 = v(r_tm)[idx]
    let g1 = v(tm)[idx]
    echo "ctrl_gates: cycle $&k differs on $&d outputs (tm: gates $&g1, RTL $&r1)"
  end
  if mid[idx] gt 0
    let midrail = midrail + 1
  end
  let k = k + 1
end
echo "mismatches = $&mismatches"
echo "midrail = $&midrail"
echo "samples = $&samples"
echo "overlap_max_mv = $&overlap_max_mv"
echo "gap_min_ns = $&gap_min_ns"
echo "tm_overlap_max_mv = $&tm_overlap_max_mv"
echo "tm_lead_min_ns = $&tm_lead_min_ns"
echo "tm_lag_min_ns = $&tm_lag_min_ns"
echo "clk_q_n_ns = $&clk_q_n_ns"
echo "reset_delay_ns = $&reset_delay_ns"
echo "i_vddd_ua = $&i_vddd_ua"
.endc
.end
