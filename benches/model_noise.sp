Lipsa model: noise figure of the Verilog-A model in the core's fixture, 50 to 880 MHz
* The source, load, fixture and formula of benches/noise.sp (noiseless 50 ohm source, F = 1 +
* inoise^2 / (4 k T0 Rs), T0 = 290 K), so the model and the transistors are compared alike.
* lipsa/model.py writes the .model card and the corner's temperature in place of the marker.
* @MODEL@
.include benches/fixture.spice
Nlna rfin rfout 0 lna
Xfi port rfin 0 fix_in
Xfo rfout load 0 fix_out
Vs src 0 dc 0 ac 1
Rs src port 50 noisy=0
Rl load 0 50 noisy=0
.control
set num_threads=1
noise v(load) Vs lin 84 50e6 880e6
setplot noise1
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nfmax = vecmax(nf)
let nf50 = nf[0]
let nf500 = nf[45]
let nf880 = nf[83]
echo "nf_max_db = $&nfmax"
echo "nf_50mhz_db = $&nf50"
echo "nf_500mhz_db = $&nf500"
echo "nf_880mhz_db = $&nf880"
echo "RUN_DONE"
.endc
.end
