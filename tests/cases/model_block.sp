Lipsa test: a synthetic block response from the Verilog-A model with known parameters
* The model with its CS path off (g1_cs = g2_cs = g3_cs = 0), RF open (1 Tohm), no port
* admittance: the short-circuit current at the held output is the CG path alone,
* g1 v + g2 v^2 + g3 v^3 through one pole. Written as the block runs write theirs (wrdata with
* the scale first): blk_ac.txt (Y11, Y21, 50-880 MHz) and blk_dc.txt (the current against v,
* +-50 mV). tests/test_model.py fits them with lipsa.model and must recover the parameters.
.model lna lipsa_lna rf=1e12 gin=0 cin=0 gout=0 cout=0 g1_cg={g1} g2_cg={g2} g3_cg={g3} fp_cg={fp} g1_cs=0 g2_cs=0 g3_cs=0
.param g1=0.0282 g2=-0.006 g3=-0.026 fp=0.97e9
Nlna in out 0 lna
* tight tolerances: the default reltol (1e-3) leaves the DC points 0.1% off, which the v^3 fit shows
.options reltol=1e-7 abstol=1e-15
Vin in 0 dc 0 ac 1
Vout out 0 dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 84 50e6 880e6
let y11 = -i(vin)
let y21 = -i(vout)
wrdata blk_ac.txt real(y11) imag(y11) real(y21) imag(y21)
dc Vin -0.05 0.05 0.0025
wrdata blk_dc.txt -i(vout)
echo "RUN_DONE"
.endc
.end
