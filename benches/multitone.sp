Lipsa multitone: 137 carriers at -40 dBm each into the Verilog-A model in the core's fixture
* The carriers sit on the band's 6 MHz raster, 55.25 + 6k MHz (k = 0..136), each a Norton source
* of 126.5 uA peak across the 50 ohm source resistor Rs: an EMF of 6.32 mV peak, -40 dBm
* available. lipsa/multitone.py writes the .model card and the corner's .temp in place of the
* model marker below, and the carriers with their seeded phases in place of the carrier marker
* (a CTB run leaves its channel's carrier out). The fixture, source and load are those of
* benches/model_sp.sp.
* Time: the sources start at their t = 0 values, which the DC point holds; the fixture's DC
* blocks (2.2 nF, 1 nF) then settle. After 2 us the spectrum's floor between the beats stands
* below -130 dBc (-106 dBc after 1.75 us): the 4 us window from 2 to 6 us follows, at the fixed
* 10 ps step (0.25 MHz bins, the grid of every carrier and beat); the record starts 10 ns early so
* that the window lies inside it. A 20 ps step moved the worst clusters by less than 0.03 dB.
* @MODEL@
.include benches/fixture.spice
Nlna rfin rfout 0 lna
Xfi port rfin 0 fix_in
Xfo rfout load 0 fix_out
* @CARRIERS@
Rs port 0 50
Rl load 0 50
.control
set num_threads=1
tran 10p 6u 1.99u 10p
let tlast = time[length(time) - 1]
if tlast < 6u - 10p
  echo "error: the transient stopped at $&tlast s, before 6 us"
  quit 1
end
write multitone.raw v(load)
echo "RUN_DONE"
.endc
.end
