Lipsa stab: S-parameters of the applied two-port (choke and DC blocks in), 10 MHz to 6 GHz
* Row stability: Edwards-Sinsky mu, lowest from 10 MHz to 6 GHz, min 1; the post script
* lipsa.stab computes mu from stab.raw.
.include cells/lipsa_core.spice
.include benches/fixture.spice
.include benches/sel_ties.spice
.include benches/rfcore.spice
V1 port 0 dc 0 ac 1 portnum 1 z0 50
V2 load 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
op
* the one physical operating point has RFOUT self-biased near 1.1 V and ~17 mA from VDD; a
* solver's spurious state (a pinched-off poly resistor at an absurd voltage) must not pass
if v(rfout) < 0.3 | v(rfout) > v(vdd) - 0.3 | abs(i(vdd)) > 0.05
  echo "error: operating point: RFOUT at $&v(rfout) V, VDD current $&i(vdd) A: the core did not bias"
  quit 1
end
* ngspice stops a decade sweep at its last point below the stop: sweep a little past 6 GHz
sp dec 100 10e6 6.1e9
write stab.raw S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
