Lipsa model: the CG path's block run (CG pair, both mirrors, bias, test mux off), schematic
* lipsa/model.py (the `model` command bench) adds the corner's models and the blocks' schematics,
* sets vin_op and vout_op to the drawn core's operating point (its own op run: C-only extraction
* keeps the DC point of the schematic), runs this deck and fits the path.
* The path's short-circuit transconductance: RFIN driven by Vin at its DC level, RFOUT held at
* AC ground by Vout at its DC level (RF belongs to the inverter block, so it is absent here).
* Figures (wrdata files in the run folder, read by lipsa/model.py):
*   cg_ac.txt     Y11 = -i(Vin), Y21 = -i(Vout) per volt of Vin, 50 to 880 MHz (10 MHz grid)
*   cg_dc.txt     -i(Vout) against Vin over +-50 mV about vin_op: the polynomial g1 v + g2 v^2 + g3 v^3
*   echo lines    short-circuit noise current densities at RFOUT and at RFIN, 50 and 200 MHz (the band's flicker from the first)
.include benches/sel_ties.spice
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdd iref 50u
Rref vdd iref 1meg
Cref vdd iref 1p
Xbias vdd 0 iref vbn vbp vbp2 vcp vcn tmh tmhb rep rn rp bias
Xcg   vdd 0 rfin gp gn vbn vbp cg_pair
Xmir  vdd 0 rfout gp gn vcp vcn sp sn mirrors
Xmux  vdd 0 vddd sn rn sp rp rfout rep tmon tm tmb sel0 selb0 sel1 selb1 sel2 selb2
+ sel3 selb3 sel4 selb4 sel5 selb5 tmh tmhb tmux
Xties vddd 0 tm tmb sel0 selb0 sel1 selb1 sel2 selb2
+ sel3 selb3 sel4 selb4 sel5 selb5 sel_ties
Ctmon tmon 0 2p
Rtmon tmon 0 10meg
* Mp2's bias output vbp2 drives only a resistor in the core (Rb to gp2): no load here
Vin rfin 0 dc {vin_op} ac 1
Vout rfout 0 dc {vout_op} ac 0
* the short-circuit currents as voltages (1 ohm), for .noise
Hin hin 0 Vin 1
Hout hout 0 Vout 1
.csparam vlo={vin_op - 0.05} vhi={vin_op + 0.05}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
if length(v(gp)) ne 1
  echo "error: no operating point"
  quit 1
end
echo "cg_idc_out_a = $&i(vout)"
ac lin 84 50e6 880e6
let y11 = -i(vin)
let y21 = -i(vout)
wrdata cg_ac.txt real(y11) imag(y11) real(y21) imag(y21)
noise v(hout) Vin lin 2 50e6 200e6
setplot noise1
let so = onoise_spectrum^2
let so1 = so[0]
let so200 = so[1]
echo "cg_sout_50mhz = $&so1"
echo "cg_sout_200mhz = $&so200"
noise v(hin) Vin lin 2 50e6 200e6
setplot noise3
let si = onoise_spectrum^2
let si1 = si[0]
let si200 = si[1]
echo "cg_sin_50mhz = $&si1"
echo "cg_sin_200mhz = $&si200"
dc Vin $&vlo $&vhi 0.0025
wrdata cg_dc.txt -i(vout)
echo "RUN_DONE"
.endc
.end
