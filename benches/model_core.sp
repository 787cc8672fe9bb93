Lipsa model: the drawn core's operating point and port admittances (Y parameters), extracted
* lipsa/model.py (the `model` command bench) adds the corner's models and the extracted
* lipsa_core. Supplies, reference and selects as in every RF bench (benches/rfcore.spice); no
* fixture: the model's port admittances are the core's own, and the model sits in the fixture.
* First the operating point with both ports open (Rpin, Rpout 1 Tohm), then Vin and Vout set to
* it and the ports closed (1 mohm): the Y parameters are taken about the core's own DC point.
* Prints vin_op_v, vout_op_v; writes core_y1.txt: Y11, Y21 (Vin driven) and core_y2.txt: Y12,
* Y22 (Vout driven), 50 to 880 MHz on a 10 MHz grid.
.include benches/sel_ties.spice
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdd iref 50u
Rref vdd iref 1meg
Cref vdd iref 1p
Xcore vdd 0 rfin rfout iref tmon tm tmb sel0 selb0 sel1 selb1 sel2 selb2
+ sel3 selb3 sel4 selb4 sel5 selb5 lipsa_core
Xties vddd 0 tm tmb sel0 selb0 sel1 selb1 sel2 selb2
+ sel3 selb3 sel4 selb4 sel5 selb5 sel_ties
Ctmon tmon 0 2p
Rtmon tmon 0 10meg
Vin vin 0 dc 0 ac 1
Rpin vin rfin 1e12
Vout vout 0 dc 0 ac 0
Rpout vout rfout 1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
* the one physical operating point has RFOUT self-biased near 1.1 V and ~17 mA from VDD
if length(v(rfout)) ne 1
  echo "error: no operating point"
  quit 1
end
if v(rfout) < 0.3 | v(rfout) > v(vdd) - 0.3 | abs(i(vdd)) > 0.05
  echo "error: operating point: RFOUT at $&v(rfout) V, VDD current $&i(vdd) A: the core did not bias"
  quit 1
end
let vin_op = v(rfin)
let vout_op = v(rfout)
echo "vin_op_v = $&vin_op"
echo "vout_op_v = $&vout_op"
echo "idd_ma = $&i(vdd)"
alter vin dc = $&vin_op
alter vout dc = $&vout_op
alter rpin 1e-3
alter rpout 1e-3
op
* the ports now hold the DC point they found open: no DC current may flow into them
let iin = abs(i(vin))
let iout = abs(i(vout))
if iin > 1e-6 | iout > 1e-6
  echo "error: the held ports draw DC ($&iin A, $&iout A): not the open-port operating point"
  quit 1
end
ac lin 84 50e6 880e6
let y11 = -i(vin)
let y21 = -i(vout)
wrdata core_y1.txt real(y11) imag(y11) real(y21) imag(y21)
alter @vin[acmag] = 0
alter @vout[acmag] = 1
ac lin 84 50e6 880e6
let y12 = -i(vin)
let y22 = -i(vout)
wrdata core_y2.txt real(y12) imag(y12) real(y22) imag(y22)
echo "RUN_DONE"
.endc
.end
