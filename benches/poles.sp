Lipsa poles: the two mirrors' poles in the whole core
* The PMOS mirror carries Mn1's current, the NMOS mirror Mp1's; each output unit's current is
* gm4 x v(gate) up to the units' own ft, so the pole of each mirror is the -3 dB point of its
* diode-gate voltage against the input voltage, normalised to 10 MHz. No locked row: the design
* budget is both poles >= 1 GHz and within 10% of each other.
.include cells/lipsa_core.spice
.include benches/fixture.spice
.include benches/sel_ties.spice
.include benches/rfcore.spice
Vs src 0 dc 0 ac 1
Rs src port 50
Rl load 0 50
.control
set num_threads=1
op
if v(rfout) < 0.3 | v(rfout) > v(vdd) - 0.3 | abs(i(vdd)) > 0.05
  echo "error: operating point: RFOUT at $&v(rfout) V, VDD current $&i(vdd) A: the core did not bias"
  quit 1
end
ac dec 200 10e6 20e9
let hp = mag(v(xcore.gp)/v(rfin))
let hn = mag(v(xcore.gn)/v(rfin))
let hp_n = hp/hp[0]
let hn_n = hn/hn[0]
meas ac pole_p find frequency when hp_n=0.7071 fall=1
meas ac pole_n find frequency when hn_n=0.7071 fall=1
let pole_p_mhz = pole_p/1e6
let pole_n_mhz = pole_n/1e6
let pole_ratio = pole_p/pole_n
echo "pole_p_mhz = $&pole_p_mhz"
echo "pole_n_mhz = $&pole_n_mhz"
echo "pole_ratio = $&pole_ratio"
.endc
.end
