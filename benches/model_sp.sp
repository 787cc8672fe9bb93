Lipsa model: S-parameters of the Verilog-A model in the core's fixture, 50 to 880 MHz
* lipsa/model.py loads the compiled model (build/model/lipsa_lna.osdi), writes the fitted
* parameters on the .model card in place of the marker below and sets the corner's temperature
* (RF's noise). The fixture and ports are those of benches/sp.sp, so the model and the
* transistors are compared in the same surroundings.
* @MODEL@
.include benches/fixture.spice
Nlna rfin rfout 0 lna
Xfi port rfin 0 fix_in
Xfo rfout load 0 fix_out
V1 port 0 dc 0 ac 1 portnum 1 z0 50
V2 load 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 84 50e6 880e6
let s21db = db(S_2_1)
let s11db = db(S_1_1)
meas sp gain_200mhz_db find s21db at=200e6
meas sp s11_200mhz_db find s11db at=200e6
meas sp gain_min_db min s21db from=50e6 to=880e6
wrdata model_sp.txt s21db s11db
echo "RUN_DONE"
.endc
.end
