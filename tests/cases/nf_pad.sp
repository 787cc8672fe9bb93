Known answer for the noise bench's NF formula: a matched 6 dB resistive pad at 290 K
* A test input only (tests/test_noise.py), never part of the product.
* A T pad of 50 ohm image impedance and voltage loss K = 2 (6.02 dB) between a 50 ohm source
* and a 50 ohm load: series arms 50 (K - 1)/(K + 1) = 16.667 ohm, shunt arm 2 * 50 K/(K^2 - 1)
* = 66.667 ohm. A matched passive network at T0 has F = its loss: 4, 6.0206 dB.
* As in benches/noise.sp: the source resistor and the load are noiseless, so inoise is the
* input-referred noise of the pad alone and F = 1 + inoise^2 / (4 k T0 Rs), T0 = 290 K, Rs = 50.
* The pad sits at 290 K through the circuit temperature (.temp), not an instance temp=.
.temp 16.85
Vs src 0 dc 0 ac 1
Rs src port 50 noisy=0
R1 port mid 16.6667
R2 mid 0 66.6667
R3 mid load 16.6667
Rl load 0 50 noisy=0
.control
set num_threads=1
noise v(load) Vs lin 3 50e6 880e6
setplot noise1
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nfmin = vecmin(nf)
let nfmax = vecmax(nf)
echo "nf_min_db = $&nfmin"
echo "nf_max_db = $&nfmax"
.endc
.end
