Lipsa mon: DC test mux read through TMON into the tester's 100 pF, controller as transistors
* Row monitor: err_mv = the worse channel's |V(TMON) - V(sense node)| 10 us after selection, in mV
* (max 2 mV, every corner). Sense nodes: sp (drain of Mp4 under its cascode) and sn (drain of Mn4
* under its cascode), nets of lipsa_core.
* The whole top lipsa: core + lipsa_ctrl (kit 1.2 V standard cells as transistors).
* Sequence (pins through 50 ohm, 1 ns edges): RST_N low until 0.2 us; TEST_SEL high at 0.3 us with
* TEST_EN still low (nothing selected: TMON stays at its 0 V start, printed as tmon_before_sel_mv);
* TEST_EN high at ts_p = 0.5 us selects the PMOS channel; TEST_SEL low at ts_n = ts_p + 10.1 us
* selects the NMOS channel (the controller opens both gates for two cycles in between).
* Readings at ts + 10 us, selection being the pin's edge (the controller's synchroniser and gap,
* ~5 clock cycles, count inside the 10 us).
* A reading counts only if TMON moved > 100 mV within 1 us of its selection; a channel that never
* closes prints no err_mv and ends the run with an error, saying which channel. So does a TMON that
* leaves 0 V by more than 100 mV before the first selection (not high impedance outside test mode).
* The operating point is checked (RFOUT biased, sense nodes in their ranges) and the transient is
* checked to start from it; every reading is taken by index from a linearized run, so no figure
* can be left over from an earlier measure.
.include cells/lipsa_core.spice
.include cells/lipsa.spice
.include benches/fixture.spice

.param ts_p=0.5u tread=10u ts_n={ts_p+tread+0.1u} tmove=1u
.csparam ts_p=ts_p ts_n=ts_n tread=tread tmove=tmove

* ---- supplies and reference ----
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
Ven en_s 0 PWL(0 0 {ts_p} 0 {ts_p+1n} {vddd})
Ren en_s TEST_EN 50
Vsel sel_s 0 PWL(0 0 300n 0 301n {vddd} {ts_n} {vddd} {ts_n+1n} 0)
Rsel sel_s TEST_SEL 50
.include benches/logic_pads.spice

* ---- the macro ----
Xdut VDD 0 VDDD RFIN RFOUT IREF TMON CLK RST_N TEST_EN TEST_SEL lipsa

* ---- tester load on TMON, from 0 V ----
Ctmon TMON 0 100p
.ic v(TMON)=0

* ---- RF ports as in the fixture: 50 ohm source and load, no signal ----
Rsrc port 0 50
Xfi port RFIN 0 fix_in
Xfo RFOUT load 0 fix_out
Rload load 0 50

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
let tstop = ts_n + tread + 10n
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
linearize v(TMON) v(xdut.xcore.sp) v(xdut.xcore.sn)
let dt = 5n
let k_p0 = floor(ts_p/dt + 0.5)
let k_p1 = floor((ts_p + tmove)/dt + 0.5)
let k_p10 = floor((ts_p + tread)/dt + 0.5)
let k_n0 = floor(ts_n/dt + 0.5)
let k_n1 = floor((ts_n + tmove)/dt + 0.5)
let k_n10 = floor((ts_n + tread)/dt + 0.5)
let npts = length(v(TMON))
if npts < k_n10 + 1
  echo "error: the run ended early: $&npts points"
  quit 1
end
let tm = v(TMON)
let vsp = v(xdut.xcore.sp)
let vsn = v(xdut.xcore.sn)
* TMON before any selection (TGs open, TMON from 0 V): high impedance
let off_mv = 1000*abs(tm[k_p0])
let move_p_mv = 1000*abs(tm[k_p1] - tm[k_p0])
let move_n_mv = 1000*abs(tm[k_n1] - tm[k_n0])
let err_p_mv = 1000*abs(tm[k_p10] - vsp[k_p10])
let err_n_mv = 1000*abs(tm[k_n10] - vsn[k_n10])
let sp_v = vsp[k_p10]
let sn_v = vsn[k_n10]
echo "tmon_before_sel_mv = $&off_mv"
echo "sp_at_reading_v = $&sp_v"
echo "sn_at_reading_v = $&sn_v"
echo "move_p_mv = $&move_p_mv"
echo "move_n_mv = $&move_n_mv"
echo "err_p_mv = $&err_p_mv"
echo "err_n_mv = $&err_n_mv"
if off_mv > 100
  echo "error: TMON is not high impedance outside test mode: it reached $&off_mv mV before any selection"
  quit 1
end
if move_p_mv <= 100
  echo "error: PMOS channel never closed: TMON moved $&move_p_mv mV in the 1 us after its selection"
  quit 1
end
if move_n_mv <= 100
  echo "error: NMOS channel never closed: TMON moved $&move_n_mv mV in the 1 us after its selection"
  quit 1
end
let err_mv = err_p_mv
if err_n_mv > err_p_mv
  let err_mv = err_n_mv
end
echo "err_mv = $&err_mv"
.endc
.end
