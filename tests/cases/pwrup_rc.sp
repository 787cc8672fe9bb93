pwrup_rc: a resistor-capacitor stand-in for benches/pwrup.sp with settling known in closed form
* Test input of tests/test_pwrup.py (lipsa.pwrup). Same sources, nodes and raw file as the bench.
* VDD ramps 0 to 3.3 V in tramp = 1 us into R1 (10 mA settled) and R2 + C1 (tau = 1 us): after the
* ramp the R2 branch carries 3.3 V (1 - e^-1)/R2 e^-(t - tramp)/tau = 2.086 mA e^-(t-tramp)/tau.
* RFOUT follows VDD through R4 and C4 (tau = 1 us): 2.086 V e^-(t - tramp)/tau behind it; R4 adds
* a tenth of the R2 branch current to the VDD current.
* VDDD ramps 0 to 1.2 V into 12 kohm (100 uA) and into G1, 100 uA/V of v(clk): CLK's burst as the
* bench's (27 MHz, 1 ns edges, 41 cycles from 1.01 us, RST_N released at 1.5 us) has a mean of
* exactly half of 1.2 V over whole periods, so VDDD carries 160 uA while CLK runs, 100 uA held.
* The controller's outputs (tm, sel0-5) are held low by 10 kohm each, as the idle controller's are.
.param tend=21u tclk=37.037n
Vdd vdd 0 PWL(0 0 1u 3.3)
R1 vdd 0 330
R2 vdd a 1k
C1 a 0 1n
R4 vdd rfout 10k
C4 rfout 0 100p
Vddd vddd 0 PWL(0 0 1u 1.2)
R3 vddd 0 12k
G1 vddd 0 clk 0 100u
Vclk clk 0 PULSE(0 1.2 1.01u 1n 1n 17.5185n {tclk} 41)
Vrst rst_n 0 PWL(0 0 1.5u 0 1.501u 1.2)
Rtmon tmon 0 10meg
Rtm xdut.tm 0 10k
Rs0 xdut.sel0 0 10k
Rs1 xdut.sel1 0 10k
Rs2 xdut.sel2 0 10k
Rs3 xdut.sel3 0 10k
Rs4 xdut.sel4 0 10k
Rs5 xdut.sel5 0 10k
.control
set num_threads=1
tran 5n 21u
write pwrup.raw v(vdd) i(vdd) v(vddd) i(vddd) v(rfout) v(tmon) v(clk) v(rst_n) v(xdut.tm) v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4) v(xdut.sel5)
.endc
.end
