Lipsa sp: S-parameters of the whole core in its fixture, 50 to 880 MHz
* Rows: gain (lowest |S21|^2 from 50 to 880 MHz, min 10 dB) and s11 (highest |S11|, max -7 dB).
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
* band figures on a 10 MHz grid that lands on both band edges; stab runs the wide sweep
sp lin 84 50e6 880e6
let s21db = db(S_2_1)
let s11db = db(S_1_1)
meas sp gain_min_db min s21db from=50e6 to=880e6
meas sp s11_max_db max s11db from=50e6 to=880e6
meas sp gain_200mhz_db find s21db at=200e6
meas sp gain_880mhz_db find s21db at=880e6
* the band sweep for the datasheet plots (lipsa.plots)
write sp.raw S_1_1 S_2_1 S_2_2
.endc
.end
