Lipsa pwrup: power-up of the whole macro in RF mode, controller as transistors
* Rows: startup (settle_us, max 10 us, every corner) and power (p_mw, max 60 mW at tt).
* VDD ramps 0 to {vdd} in 1 us; the reference current (50 uA into IREF, 1 Mohm and 1 pF beside it)
* and VDDD ramp with it. RST_N is held low through the ramp and released 0.5 us after it; CLK
* (27 MHz, 1 ns edges through 50 ohm) starts at the ramp's end; TEST_EN and TEST_SEL0-2 stay low
* (RF mode: every mux gate open, test mode off). RF ports as in the fixture, 50 ohm source and load, no signal.
* TMON: a board pin with the tester's relay open (2 pF, 10 Mohm), as in the RF benches.
* The deck writes pwrup.raw in its run folder ($SIGNOFF_DIR); the post script lipsa/pwrup.py
* ([[bench]] post = "python3 -m lipsa.pwrup" in signoff/lipsa.toml)
* prints the figures from it:
*   settle_us  time from the ramp's end until the VDD current (averaged over one CLK period) is
*              within 1% and RFOUT within 10 mV of their settled values, for good;
*   settled values: means over the last 5 us of the 21 us run; the run shows no drift when the
*              means over the 5 us before them agree within a tenth of each tolerance (0.1%, 1 mV);
*   p_mw       power from VDD (the reference current's source included) and VDDD, mean over the
*              last 5 us (idle).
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
* CLK 27 MHz (period 37.037 ns) from the ramp's end
Vclk clk_s 0 PULSE(0 {vddd} {tramp+10n} 1n 1n 17.5185n 37.037n)
Rclk clk_s CLK 50
Vrst rst_s 0 PWL(0 0 {tramp+0.5u} 0 {tramp+0.501u} {vddd})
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
save v(VDD) i(Vdd) v(VDDD) i(Vddd) v(RFOUT) v(TMON)
tran 5n $&tend
let npts = length(time)
let tlast = time[npts - 1]
echo "run_end_us = $&tlast"
if tlast < tend*0.999999
  echo "error: the run ended early at $&tlast s"
  quit 1
end
write pwrup.raw v(VDD) i(Vdd) v(VDDD) i(Vddd) v(RFOUT) v(TMON)
.endc
.end
