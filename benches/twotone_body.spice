* twotone_body: the two-tone run shared by the twotone, twotone_low and twotone_high decks (Lipsa)
* Each tone's EMF {tone} is set by the deck; the 50 ohm source and load, the core in its
* fixture, and the transient that writes twotone.raw (v(load)) for lipsa.twotone.
.include cells/lipsa_core.spice
.include benches/fixture.spice
.include benches/sel_ties.spice
.include benches/rfcore.spice
Vt1 t1 0 dc 0 sin(0 {tone} 200e6)
Vt2 t2 t1 dc 0 sin(0 {tone} 250e6)
Rs t2 port 50
Rl load 0 50
.control
set num_threads=1
save v(load) v(rfout) v(vdd) i(vdd)
op
* the one physical operating point has RFOUT self-biased near 1.1 V and ~17 mA from VDD; a
* solver's spurious state (a pinched-off poly resistor at an absurd voltage) must not pass
if v(rfout) < 0.3 | v(rfout) > v(vdd) - 0.3 | abs(i(vdd)) > 0.05
  echo "error: operating point: RFOUT at $&v(rfout) V, VDD current $&i(vdd) A: the core did not bias"
  quit 1
end
* 10 ps ceiling on the step (200 points a period at 500 MHz; within 0.005 dB of 5 ps); only the
* last 120 ns are kept (ngspice's first kept point lands after TSTART)
let tstop = 500n
set tstop_s = $&tstop
tran 10p $&tstop 380n 10p
* a transient that stopped short must not give figures: its own time vector, before anything else
let tlast = time[length(time) - 1]
if tlast < $tstop_s - 10p
  echo "error: the transient stopped at $&tlast s, before $tstop_s s"
  quit 1
end
write twotone.raw v(load)
.endc
