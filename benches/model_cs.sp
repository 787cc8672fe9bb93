Lipsa model: the CS path's block run (the inverter with RF removed, bias), schematic
* lipsa/model.py (the `model` command bench) adds the corner's models and the blocks' schematics,
* and the inverter as cs_inv_norf: cells/cs_inv.spice with RF's output end moved to its own port
* rfq, so RF still sets x's DC (V(x) = V(rfq) = vout_op, as in the core) but its current does not
* reach the output's measurement. RFOUT is held at AC ground by Vout at its DC level.
* Figures (wrdata files in the run folder, read by lipsa/model.py):
*   cs_ac.txt     Y11 = -i(Vin), Y21 = -i(Vout) per volt of Vin and v(x)/v(RFIN), 50 to 880 MHz
*   cs_dc.txt     -i(Vout) against V(x), swept by Vq over +-50 mV about vout_op (C1 blocks DC
*                 from RFIN): the polynomial in v(x), referred to RFIN by v(x)/v(RFIN)
*   echo lines    short-circuit noise current density at RFOUT, 50 and 200 MHz (the band's flicker from the first)
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdd iref 50u
Rref vdd iref 1meg
Cref vdd iref 1p
Xbias vdd 0 iref vbn vbp vbp2 vcp vcn bias
Xcs   vdd 0 rfin rfout vbp2 rfq cs_inv_norf
Vin rfin 0 dc {vin_op} ac 1
Vout rfout 0 dc {vout_op} ac 0
Vq rfq 0 dc {vout_op}
Hout hout 0 Vout 1
.csparam vlo={vout_op - 0.05} vhi={vout_op + 0.05}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
if length(v(rfin)) ne 1
  echo "error: no operating point"
  quit 1
end
echo "cs_idc_out_a = $&i(vout)"
ac lin 84 50e6 880e6
let y11 = -i(vin)
let y21 = -i(vout)
let kx = v(xcs.x)/v(rfin)
wrdata cs_ac.txt real(y11) imag(y11) real(y21) imag(y21) real(kx) imag(kx)
noise v(hout) Vin lin 2 50e6 200e6
setplot noise1
let so = onoise_spectrum^2
let so1 = so[0]
let so200 = so[1]
echo "cs_sout_50mhz = $&so1"
echo "cs_sout_200mhz = $&so200"
dc Vq $&vlo $&vhi 0.0025
wrdata cs_dc.txt -i(vout)
echo "RUN_DONE"
.endc
.end
