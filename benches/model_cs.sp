Lipsa model: the CS path's block run (the inverter with RF removed, bias), schematic
* lipsa/model.py (the `model` command bench) adds the corner's models and the blocks' schematics,
* and the inverter as cs_inv_norf: cells/cs_inv.spice with RF's output end moved to its own port
* rfq, so RF still sets x's DC (V(x) = V(rfq) = vout_op, as in the core) but its current does not
* reach the output's measurement, and Rb's bias end on its own port rbq. RFOUT is held at AC
* ground by Vout at its DC level.
* Mp2's gate follows x only through C2 (Rb x C2 ~ 0.5 MHz), so a DC sweep of x alone would show
* Mn2 alone. Erb moves Mp2's gate with x at the ratio v(gp2)/v(x) that C2 gives at 200 MHz
* (measured in the ac run and set before the sweep): the sweep is the inverter as RF sees it.
* Figures (wrdata files in the run folder, read by lipsa/model.py):
*   cs_ac.txt     Y11 = -i(Vin), Y21 = -i(Vout) per volt of Vin and v(x)/v(RFIN), 50 to 880 MHz
*   cs_loop.txt   -i(Vout) per volt on Vq (RF's far end, which in the core is RFOUT): the
*                 self-bias loop, the output's drive of the inverter through RF
*   cs_dc.txt     -i(Vout) against V(x), swept by Vq over +-50 mV about vout_op (C1 blocks DC
*                 from RFIN), Mp2's gate moved with it by Erb: the polynomial in v(x), referred to
*                 RFIN by v(x)/v(RFIN)
*   echo lines    short-circuit noise current density at RFOUT, 50 and 200 MHz (the band's flicker from the first)
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdd iref 50u
Rref vdd iref 1meg
Cref vdd iref 1p
Xbias vdd 0 iref vbn vbp vbp2 vcp vcn tmh tmhb rep rn rp bias
* test mode off, as the mux's shifter holds it outside test mode: tmh at VSS, tmhb at VDD (DC
* lines; the replica and the branches' references off)
Vtmh tmh 0 0
Vtmhb tmhb 0 {vdd}
Xcs   vdd 0 rfin rfout vbp2 rfq rbq cs_inv_norf
Vin rfin 0 dc {vin_op} ac 1
Vout rfout 0 dc {vout_op} ac 0
Vq rfq 0 dc {vout_op} ac 0
* Rb's bias end: vbp2 plus kgp (V(rfq) - vout_op); kgp is 0 until the sweep
Vqref qref 0 dc {vout_op}
Erb rbq vbp2 rfq qref 0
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
* C2's ratio at 200 MHz (index 15 of the 10 MHz grid from 50 MHz)
let kg = v(xcs.gp2)/v(xcs.x)
let kgp = mag(kg[15])
echo "cs_kgp = $&kgp"
set kgp_s = $&kgp
noise v(hout) Vin lin 2 50e6 200e6
setplot noise1
let so = onoise_spectrum^2
let so1 = so[0]
let so200 = so[1]
echo "cs_sout_50mhz = $&so1"
echo "cs_sout_200mhz = $&so200"
alter @vin[acmag] = 0
alter @vq[acmag] = 1
ac lin 84 50e6 880e6
let ylp = -i(vout)
wrdata cs_loop.txt real(ylp) imag(ylp)
alter @erb[gain] = $kgp_s
dc Vq $&vlo $&vhi 0.0025
wrdata cs_dc.txt -i(vout)
echo "RUN_DONE"
.endc
.end
