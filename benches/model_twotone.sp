Lipsa model: two-tone transient of the Verilog-A model in the core's fixture, 200 and 250 MHz
* The same tones, source, load, fixture, step and window as benches/twotone.sp (each tone's EMF
* {tone}: 50.24 mV peak, -22 dBm available), so lipsa.twotone reads both runs alike. lipsa/model.py
* writes the .model card in place of the marker; the model starts at its DC point (0 V).
* @MODEL@
.include benches/fixture.spice
Nlna rfin rfout 0 lna
Xfi port rfin 0 fix_in
Xfo rfout load 0 fix_out
.param tone=50.24m
Vt1 t1 0 dc 0 sin(0 {tone} 200e6)
Vt2 t2 t1 dc 0 sin(0 {tone} 250e6)
Rs t2 port 50
Rl load 0 50
.control
set num_threads=1
tran 10p 500n 380n 10p
let tlast = time[length(time) - 1]
if tlast < 500n - 10p
  echo "error: the transient stopped at $&tlast s, before 500 ns"
  quit 1
end
write model_twotone.raw v(load)
echo "RUN_DONE"
.endc
.end
