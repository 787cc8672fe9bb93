* mon_body: the test mux read channel by channel through TMON (Lipsa), the body of two decks:
* benches/mon.sp (the `mon` command bench: CLK running, clk_gated = 0) and benches/tester.sp (the
* production screen per mismatch sample: clk_gated = 1). Each deck sets clk_gated before including it.
* Sequence (pins through 50 ohm, 1 ns edges): RST_N low until 0.2 us; TEST_SEL = 6 (test mode, no
* channel) at 0.25 us; TEST_EN high at ten = 0.5 us: test mode on (the replica powered, vcn and vcp
* stiffened), nothing selected for tpre = 3 us (entering test mode kicks vbn and vbp by ~16 mV
* through the stiffening sources' drain switches; 0.1 mV is left after 3 us, tt); TMON from .ic 0 V
* must stay there (> 100 mV before the first selection: not high impedance outside a channel, an
* error).
* Then nslots slots (set by the deck: 6, every channel, in mon; 2 in the tester's program) of
* tslot = 10.5 us, slot k starting at ts_k = ten + tpre + k*tslot; the run ends at the last
* slot's reading:
*   TEST_SEL = channel (slot order: 4 rfout, 5 rep, 2 sp, 0 sn, 1 vcn, 3 vcp: the screen's two
*   first), the relay open; reading at ts_k + tread (tread = 10 us; the controller's
*   synchroniser and break-before-make gap, ~5 clock cycles, count inside it); TEST_SEL = 6 at
*   ts_k + tread + 50 ns; the tester's discharge relay closes (10 ohm) from ts_k + 10.3 us to
*   ts_k + 10.5 us (200 time constants) and brings TMON back to 0 V for the next slot.
* The relay is the tester's (a bench switch outside the macro), as is the 100 pF.
* The deck checks the operating point (RFOUT biased, sense nodes in their ranges) and that the
* transient starts from it and reaches its end, and writes mon.raw in its run folder on a 5 ns grid
* (linearized): TMON, the six channel nodes and the LNA's bias lines. lipsa/mon.py takes the
* readings from it by index (no figure can be left over from an earlier measure): per channel the
* error |V(TMON) - V(node)| at the reading, TMON's move in the 1 us after selection (> 100 mV, else
* the channel never closed), and the shift of every bias line and of RFOUT from just before the
* selection to the reading.
.include cells/lipsa_core.spice
.include cells/lipsa.spice
.include benches/fixture.spice

* The trapezoidal rule here, in place of the sign-off's gear: with gear the sf_cold run of this
* sequence stopped at a clock edge with 'timestep too small' (node tmhb, 45.566 us), the same each
* time it ran; with trap it ran to its end and read the same figures (within 1 uV). Trap in turn
* stopped the tt and ff_cold runs of a CI run, where gear had run through: lipsa/mon.py runs a deck
* that stops so once more with gear and says so (notes/failures.md, 31).
.options method=trap

.param ten=0.5u tpre=3u tslot=10.5u tread=10u tsel0=0.25u
.param ts0={ten+tpre} ts1={ts0+tslot} ts2={ts1+tslot} ts3={ts2+tslot} ts4={ts3+tslot} ts5={ts4+tslot}
.param toff=50n tdis0=10.3u tend={ts0+(nslots-1)*tslot+tread+20n}
.csparam tend=tend

* ---- the macro first: its core's devices take the first mismatch draws (the tester's samples) ----
Xdut VDD 0 VDDD RFIN RFOUT IREF TMON CLK RST_N TEST_EN TEST_SEL0 TEST_SEL1 TEST_SEL2 lipsa

* ---- supplies and reference ----
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
* IREF 50 uA into the pin from VDD, 1 Mohm and 1 pF beside it
Iref VDD IREF 50u
Rref VDD IREF 1meg
Cref VDD IREF 1p

* ---- logic pins: sources with 1 ns edges through 50 ohm ----
* CLK 27 MHz (period 37.037 ns), 0 to VDDD
* clk_gated = 1 (the tester's program, benches/tester.sp) runs CLK only in bursts, from before each
* pin change until the change has passed the synchroniser, the gap and tm, and holds it low in
* between: the controller keeps its state in static flops, and the die is quiet while TMON settles.
* Each burst is a PULSE with its own count of cycles on the free-running clock's grid (first rise
* at 10 ns + k x tclk), the bursts in series and never overlapping, so no runt pulse reaches a flop
* and no clock edge is left for the solver to step through between them.
* clk_gated = 0 (mon): CLK runs throughout, the monitor row's worst case (clock feedthrough).
.param tclk=37.037n
.func rise_after(t) {10n + tclk*(floor((t-10n)/tclk)+1)}
.func cycles(a,b) {floor((b-a)/tclk)+1}
.if (clk_gated == 0)
Vclk clk_s 0 PULSE(0 {vddd} 10n 1n 1n 17.5185n {tclk})
.else
* reset, TEST_SEL = 6 and TEST_EN; then slot 0's selection; then each slot's end with the next
* slot's selection
Vcb0 clk_s cb1 PULSE(0 {vddd} 10n 1n 1n 17.5185n {tclk} {cycles(10n, ten+0.6u)})
Vcb1 cb1 cb2 PULSE(0 {vddd} {rise_after(ts0-0.1u)} 1n 1n 17.5185n {tclk} {cycles(ts0-0.1u, ts0+0.6u)})
Vcb2 cb2 cb3 PULSE(0 {vddd} {rise_after(ts0+tread+10n)} 1n 1n 17.5185n {tclk} {cycles(ts0+tread+10n, ts1+0.6u)})
Vcb3 cb3 cb4 PULSE(0 {vddd} {rise_after(ts1+tread+10n)} 1n 1n 17.5185n {tclk} {cycles(ts1+tread+10n, ts2+0.6u)})
Vcb4 cb4 cb5 PULSE(0 {vddd} {rise_after(ts2+tread+10n)} 1n 1n 17.5185n {tclk} {cycles(ts2+tread+10n, ts3+0.6u)})
Vcb5 cb5 cb6 PULSE(0 {vddd} {rise_after(ts3+tread+10n)} 1n 1n 17.5185n {tclk} {cycles(ts3+tread+10n, ts4+0.6u)})
Vcb6 cb6 0 PULSE(0 {vddd} {rise_after(ts4+tread+10n)} 1n 1n 17.5185n {tclk} {cycles(ts4+tread+10n, ts5+0.6u)})
.endif
Rclk clk_s CLK 50
Vrst rst_s 0 PWL(0 0 200n 0 201n {vddd})
Rrst rst_s RST_N 50
Ven en_s 0 PWL(0 0 {ten} 0 {ten+1n} {vddd})
Ren en_s TEST_EN 50
* TEST_SEL, bit by bit: 6 (110) from tsel0; slot codes 4 (100), 5 (101), 2 (010), 0 (000), 1 (001),
* 3 (011), each back to 6 at ts_k + tread + toff; every bit of a change moves at the same instant
Vsel0 s0_s 0 PWL(0 0
+ {ts1} 0 {ts1+1n} {vddd} {ts1+tread+toff} {vddd} {ts1+tread+toff+1n} 0
+ {ts4} 0 {ts4+1n} {vddd} {ts4+tread+toff} {vddd} {ts4+tread+toff+1n} 0
+ {ts5} 0 {ts5+1n} {vddd} {ts5+tread+toff} {vddd} {ts5+tread+toff+1n} 0)
Rsel0 s0_s TEST_SEL0 50
Vsel1 s1_s 0 PWL(0 0 {tsel0} 0 {tsel0+1n} {vddd}
+ {ts0} {vddd} {ts0+1n} 0 {ts0+tread+toff} 0 {ts0+tread+toff+1n} {vddd}
+ {ts1} {vddd} {ts1+1n} 0 {ts1+tread+toff} 0 {ts1+tread+toff+1n} {vddd}
+ {ts3} {vddd} {ts3+1n} 0 {ts3+tread+toff} 0 {ts3+tread+toff+1n} {vddd}
+ {ts4} {vddd} {ts4+1n} 0 {ts4+tread+toff} 0 {ts4+tread+toff+1n} {vddd})
Rsel1 s1_s TEST_SEL1 50
Vsel2 s2_s 0 PWL(0 0 {tsel0} 0 {tsel0+1n} {vddd}
+ {ts2} {vddd} {ts2+1n} 0 {ts2+tread+toff} 0 {ts2+tread+toff+1n} {vddd}
+ {ts3} {vddd} {ts3+1n} 0 {ts3+tread+toff} 0 {ts3+tread+toff+1n} {vddd}
+ {ts4} {vddd} {ts4+1n} 0 {ts4+tread+toff} 0 {ts4+tread+toff+1n} {vddd}
+ {ts5} {vddd} {ts5+1n} 0 {ts5+tread+toff} 0 {ts5+tread+toff+1n} {vddd})
Rsel2 s2_s TEST_SEL2 50
.include benches/logic_pads.spice

* ---- tester load on TMON, from 0 V, and the tester's discharge relay ----
Ctmon TMON 0 100p
.ic v(TMON)=0
Vdis dis 0 PWL(0 0
+ {ts0+tdis0} 0 {ts0+tdis0+1n} 1 {ts1} 1 {ts1+1n} 0
+ {ts1+tdis0} 0 {ts1+tdis0+1n} 1 {ts2} 1 {ts2+1n} 0
+ {ts2+tdis0} 0 {ts2+tdis0+1n} 1 {ts3} 1 {ts3+1n} 0
+ {ts3+tdis0} 0 {ts3+tdis0+1n} 1 {ts4} 1 {ts4+1n} 0
+ {ts4+tdis0} 0 {ts4+tdis0+1n} 1 {ts5} 1 {ts5+1n} 0)
* The relay's contact as a conductance that follows its drive smoothly: 0.1 S closed (10 ohm),
* 1 pS open. An ideal switch element (S, vt/vh) in its place stopped a tester run with 'timestep
* too small' at a clock edge (notes/failures.md, 31).
Brelay TMON 0 I = v(TMON)*(1e-12 + 0.1*v(dis))

* ---- RF ports as in the fixture: 50 ohm source and load, no signal ----
Rsrc port 0 50
Xfi port RFIN 0 fix_in
Xfo RFOUT load 0 fix_out
Rload load 0 50

.control
set num_threads=1
save v(TMON) v(RFOUT) v(VDD) v(xdut.xcore.sn) v(xdut.xcore.sp) v(xdut.xcore.rn) v(xdut.xcore.rp)
+ v(xdut.xcore.vcn) v(xdut.xcore.vcp) v(xdut.xcore.rep) v(xdut.xcore.vbn) v(xdut.xcore.vbp)
+ v(xdut.xcore.vbp2) v(xdut.xcore.xbias.pb) v(IREF) v(xdut.tm)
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
* -- transient, then a fixed 5 ns grid written for the readings --
tran 5n $&tend
* a transient that stopped short must not give readings (linearize would pad it to tend)
let tlast = time[length(time) - 1]
if tlast < tend - 1n
  echo "error: the transient stopped at $&tlast s, before $&tend s"
  quit 1
end
let t0_rfout = v(RFOUT)[0]
if abs(t0_rfout - $op_rfout) > 0.01
  echo "error: the transient did not start from the operating point (RFOUT $&t0_rfout V against $op_rfout V)"
  quit 1
end
linearize v(TMON) v(RFOUT) v(VDD) v(xdut.xcore.sn) v(xdut.xcore.sp) v(xdut.xcore.rn)
+ v(xdut.xcore.rp) v(xdut.xcore.vcn) v(xdut.xcore.vcp) v(xdut.xcore.rep) v(xdut.xcore.vbn)
+ v(xdut.xcore.vbp) v(xdut.xcore.vbp2) v(xdut.xcore.xbias.pb) v(IREF) v(xdut.tm)
set filetype=binary
write mon.raw
echo "MON_DONE"
.endc
