Lipsa tester: the production IM2 screen, both branches read through TMON into the tester's 100 pF
* The whole top lipsa (core + lipsa_ctrl as kit standard-cell transistors), test mode entered
* through the controller as a tester would: RST_N low until 0.2 us; TEST_EN high at ts_n = 0.5 us
* with TEST_SEL low selects the NMOS channel (sense node sn); TEST_SEL high at ts_p = ts_n + tread
* + 0.1 us selects the PMOS channel (sp; the controller opens both gates for two cycles between).
* Each channel is read once, tread after its pin's edge (the synchroniser and the gap, ~5 clock
* cycles, count inside tread), into 100 pF from .ic 0 V:
*   vn_v     = V(TMON) on channel N                     (sn: the NMOS output units' drains)
*   vp_v     = VDD - V(TMON) on channel P               (sp referred to VDD: VDD - V)
*   ratio    = vn_v / vp_v                              (the screen's figure, lipsa.tester)
*   err_n_mv, err_p_mv = |V(TMON) - V(sense node)| at the reading (the settling error left)
* tread = 8 us: R_iso + R_on into 100 pF is tau ~0.7 us at tt (tmux.spice), so 8 us is ~11 tau
* after the controller's ~0.2 us; each run prints what is left (err_*_mv, and 2 us sooner) so the
* settling error is shown, not assumed: at most 0.036 mV at 8 us (channel P, after the 1.8 V step
* from sn to sp), 0.53 mV at 6 us (make tester, schematic, tt). The monitor row's 10 us reading
* holds 2 mV; this screen reads 2 us sooner and shows its own error.
* Every reading is taken by index from a linearized run; a channel whose TMON does not move
* > 100 mV within 1 us of its selection ends the run with an error (channel never closed), as
* does a TMON that leaves 0 V by > 100 mV before the first selection. The operating point is
* checked (RFOUT biased, sense nodes in their ranges) and the transient must start from it.
* The core is the first instance of the deck and lipsa's first (cells/lipsa.spice: Xcore before
* Xctrl), so mismatch draws that follow netlist order give the core the same draws as in
* tester_twotone (benches/rfcore.spice: Xcore first); benches/tester_draws.spice prints them.
* mm_scale (benches/tester_mm.spice) scales the kit's MOS mismatch for the enlarged set.
.include cells/lipsa_core.spice
.include cells/lipsa.spice
.include benches/fixture.spice
.include benches/tester_mm.spice

.param ts_n=0.5u tread=8u ts_p={ts_n+tread+0.1u} tmove=1u
.csparam ts_n=ts_n ts_p=ts_p tread=tread tmove=tmove

* ---- the macro first: its core's devices take the first draws ----
Xdut VDD 0 VDDD RFIN RFOUT IREF TMON CLK RST_N TEST_EN TEST_SEL lipsa

* ---- supplies and reference (the tester's VDD, to which the PMOS reading is referred) ----
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
* IREF 50 uA into the pin from VDD, 1 Mohm and 1 pF beside it
Iref VDD IREF 50u
Rref VDD IREF 1meg
Cref VDD IREF 1p

* ---- logic pins: sources with 1 ns edges through 50 ohm ----
* CLK 27 MHz (period 37.037 ns), 0 to VDDD
Vclk clk_s 0 PULSE(0 {vddd} 10n 1n 1n 17.5185n 37.037n)
Rclk clk_s CLK 50
Vrst rst_s 0 PWL(0 0 200n 0 201n {vddd})
Rrst rst_s RST_N 50
Ven en_s 0 PWL(0 0 {ts_n} 0 {ts_n+1n} {vddd})
Ren en_s TEST_EN 50
Vsel sel_s 0 PWL(0 0 {ts_p} 0 {ts_p+1n} {vddd})
Rsel sel_s TEST_SEL 50
.include benches/logic_pads.spice

* ---- tester load on TMON, from 0 V ----
Ctmon TMON 0 100p
.ic v(TMON)=0

* ---- RF ports as in the fixture: 50 ohm source and load, no signal ----
Rsrc port 0 50
Xfi port RFIN 0 fix_in
Xfo RFOUT load 0 fix_out
Rload load 0 50

.control
set drawcore = xdut.xcore
.endc
.include benches/tester_draws.spice

.control
set num_threads=1
save v(TMON) v(xdut.xcore.sp) v(xdut.xcore.sn) v(RFOUT) v(VDD)
* -- operating point: the core must bias and the sense nodes sit in their ranges --
op
let op_rfout = v(RFOUT)
let op_sp = v(xdut.xcore.sp)
let op_sn = v(xdut.xcore.sn)
let op_vdd = v(VDD)
set op_rfout = $&op_rfout
echo "op_rfout_v = $&op_rfout"
echo "op_sp_v = $&op_sp"
echo "op_sn_v = $&op_sn"
if op_rfout < 0.3 | op_rfout > op_vdd - 0.3
  echo "error: operating point: RFOUT at $&op_rfout V, the core did not bias"
  quit 1
end
if op_sn < 0.2 | op_sn > 1.2
  echo "error: operating point: sn at $&op_sn V, outside 0.2-1.2 V (its range: about 0.3-0.9 V)"
  quit 1
end
if op_sp < op_vdd - 1.2 | op_sp > op_vdd - 0.2
  echo "error: operating point: sp at $&op_sp V, outside VDD-1.2..VDD-0.2 V (about VDD-0.9..VDD-0.3 V)"
  quit 1
end
* -- transient, then a fixed 5 ns grid for readings by index --
let tstop = ts_p + tread + 10n
set tstop_s = $&tstop
tran 5n $&tstop
* a transient that stopped short must not give readings (linearize would pad it to tstop)
let tlast = time[length(time) - 1]
if tlast < $tstop_s - 1n
  echo "error: the transient stopped at $&tlast s, before $tstop_s s"
  quit 1
end
let t0_rfout = v(RFOUT)[0]
if abs(t0_rfout - $op_rfout) > 0.01
  echo "error: the transient did not start from the operating point (RFOUT $&t0_rfout V against $op_rfout V)"
  quit 1
end
linearize v(TMON) v(xdut.xcore.sp) v(xdut.xcore.sn) v(VDD)
let dt = 5n
let k_n0 = floor(ts_n/dt + 0.5)
let k_n1 = floor((ts_n + tmove)/dt + 0.5)
let k_nr = floor((ts_n + tread)/dt + 0.5)
let k_p0 = floor(ts_p/dt + 0.5)
let k_p1 = floor((ts_p + tmove)/dt + 0.5)
let k_pr = floor((ts_p + tread)/dt + 0.5)
let npts = length(v(TMON))
if npts < k_pr + 1
  echo "error: the run ended early: $&npts points"
  quit 1
end
let tm = v(TMON)
let vsp = v(xdut.xcore.sp)
let vsn = v(xdut.xcore.sn)
let vvdd = v(VDD)
* TMON before any selection (TGs open, TMON from 0 V): high impedance
let off_mv = 1000*abs(tm[k_n0])
let move_n_mv = 1000*abs(tm[k_n1] - tm[k_n0])
let move_p_mv = 1000*abs(tm[k_p1] - tm[k_p0])
echo "tmon_before_sel_mv = $&off_mv"
echo "move_n_mv = $&move_n_mv"
echo "move_p_mv = $&move_p_mv"
if off_mv > 100
  echo "error: TMON is not high impedance outside test mode: it reached $&off_mv mV before any selection"
  quit 1
end
if move_n_mv <= 100
  echo "error: NMOS channel never closed: TMON moved $&move_n_mv mV in the 1 us after its selection"
  quit 1
end
if move_p_mv <= 100
  echo "error: PMOS channel never closed: TMON moved $&move_p_mv mV in the 1 us after its selection"
  quit 1
end
* -- the two readings, the PMOS one referred to VDD, and what settling left of each --
let vn_v = tm[k_nr]
let vp_v = vvdd[k_pr] - tm[k_pr]
let ratio = vn_v / vp_v
let sn_v = vsn[k_nr]
let sp_ref_v = vvdd[k_pr] - vsp[k_pr]
let err_n_mv = 1000*abs(tm[k_nr] - vsn[k_nr])
let err_p_mv = 1000*abs(tm[k_pr] - vsp[k_pr])
* the same 2 us sooner: what a 6 us reading would leave (the settling trend)
let k_ne = floor((ts_n + tread - 2u)/dt + 0.5)
let k_pe = floor((ts_p + tread - 2u)/dt + 0.5)
let err_n_2us_sooner_mv = 1000*abs(tm[k_ne] - vsn[k_ne])
let err_p_2us_sooner_mv = 1000*abs(tm[k_pe] - vsp[k_pe])
echo "sn_v = $&sn_v"
echo "sp_ref_v = $&sp_ref_v"
echo "err_n_mv = $&err_n_mv"
echo "err_p_mv = $&err_p_mv"
echo "err_n_2us_sooner_mv = $&err_n_2us_sooner_mv"
echo "err_p_2us_sooner_mv = $&err_p_2us_sooner_mv"
echo "vn_v = $&vn_v"
echo "vp_v = $&vp_v"
echo "ratio = $&ratio"
.endc
.end
