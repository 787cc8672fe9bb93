Lipsa pwrup: power-up of the whole macro in RF mode, controller as transistors
* Rows: startup (settle_us, max 10 us, every corner) and power (p_mw, max 60 mW at tt).
* VDD ramps 0 to {vdd} in 1 us; the reference current (50 uA into IREF, 1 Mohm and 1 pF beside it)
* and VDDD ramp with it. RST_N is held low through the ramp (the controller resets asynchronously)
* and released 0.5 us after it; TEST_EN and TEST_SEL0-2 stay low (RF mode: every mux gate open, test
* mode off). RF ports as in the fixture, 50 ohm source and load, no signal.
* CLK (27 MHz, 1 ns edges through 50 ohm) runs in one burst, from the ramp's end until 1 us after
* RST_N's release (41 cycles, 27 of them after the release), then stands still, low, to the run's
* end, as the tester's program holds it: after the release the controller needs the two edges of
* its synchronisers to see TEST_EN and TEST_SEL low and stays in its reset state, which is its idle
* state (RF mode); the outputs tm and sel0-5 are saved to show it. The burst is a PULSE with its
* own count of cycles (NP), so no clock edge exists after it for the solver to step through
* (notes/failures.md, 27); running CLK through all 21 us took ~40 min a corner (notes, 33).
* TMON: a board pin with the tester's relay open (2 pF, 10 Mohm), as in the RF benches.
* The deck writes pwrup.raw in its run folder ($SIGNOFF_DIR); the post script lipsa/pwrup.py
* ([[bench]] post = "python3 -m lipsa.pwrup" in signoff/lipsa.toml)
* prints the figures from it:
*   settle_us  time from the ramp's end until the VDD current (averaged over one CLK period,
*              37.037 ns, the same window where CLK stands still) is within 1% and RFOUT within
*              10 mV of their settled values, for good;
*   settled values: means over the last 5 us of the 21 us run; the run shows no drift when the
*              means over the 5 us before them agree within a tenth of each tolerance (0.1%, 1 mV);
*   p_mw       idle power with CLK running, as in the tuner: VDD's power (the reference current's
*              source included), mean over the last 5 us, plus VDDD's power with CLK running,
*              the mean over the burst's whole clock periods once the controller is idle (from
*              its 4th rising edge after RST_N's release to its last). No part of the macro on
*              VDD is clocked (the controller's outputs stand still in RF mode), so VDD's power
*              is the same with CLK running or held; VDDD's mean with CLK held is printed beside.
.include cells/lipsa_core.spice
.include cells/lipsa.spice
.include benches/fixture.spice

.param tramp=1u tend=21u
.csparam tend=tend

* ---- supplies and reference, ramping together ----
Vdd VDD 0 PWL(0 0 {tramp} {vdd})
Vddd VDDD 0 PWL(0 0 {tramp} {vddd})
Iref VDD IREF PWL(0 0 {tramp} 50u)
Rref VDD IREF 1meg
Cref VDD IREF 1p

* ---- logic pins through 50 ohm ----
* CLK 27 MHz (period 37.037 ns): one burst on the free-running clock's grid (first rise 10 ns after
* the ramp's end), whole cycles until tclkoff = 1 us after RST_N's release, then held low
.param trel={tramp+0.5u} tclkoff={trel+1u} tclk=37.037n
Vclk clk_s 0 PULSE(0 {vddd} {tramp+10n} 1n 1n 17.5185n {tclk} {floor((tclkoff-tramp-10n)/tclk)+1})
Rclk clk_s CLK 50
Vrst rst_s 0 PWL(0 0 {trel} 0 {trel+1n} {vddd})
Rrst rst_s RST_N 50
Ven en_s 0 0
Ren en_s TEST_EN 50
Vsel sel_s 0 0
Rsel0 sel_s TEST_SEL0 50
Rsel1 sel_s TEST_SEL1 50
Rsel2 sel_s TEST_SEL2 50
.include benches/logic_pads.spice

* ---- the macro ----
Xdut VDD 0 VDDD RFIN RFOUT IREF TMON CLK RST_N TEST_EN TEST_SEL0 TEST_SEL1 TEST_SEL2 lipsa

* ---- TMON: board pin, tester relay open ----
Ctmon TMON 0 2p
Rtmon TMON 0 10meg

* ---- RF ports as in the fixture ----
Rsrc port 0 50
Xfi port RFIN 0 fix_in
Xfo RFOUT load 0 fix_out
Rload load 0 50

.control
set num_threads=1
save v(VDD) i(Vdd) v(VDDD) i(Vddd) v(RFOUT) v(TMON) v(CLK) v(RST_N) v(xdut.tm) v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4) v(xdut.sel5)
tran 5n $&tend
let npts = length(time)
let tlast = time[npts - 1]
echo "run_end_us = $&tlast"
if tlast < tend*0.999999
  echo "error: the run ended early at $&tlast s"
  quit 1
end
write pwrup.raw v(VDD) i(Vdd) v(VDDD) i(Vddd) v(RFOUT) v(TMON) v(CLK) v(RST_N) v(xdut.tm) v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4) v(xdut.sel5)
.endc
.end
