Lipsa noise: noise figure of the whole core in its fixture from .noise, 50 to 880 MHz
* Row nf: highest NF from 50 to 880 MHz, max 5 dB, referred to T0 = 290 K whatever the corner's
* temperature. The 50 ohm source resistor is noiseless, so inoise is the input-referred noise of
* everything but the source, and F = 1 + inoise^2 / (4 k T0 Rs). (An instance temp=16.85 would
* not do: ngspice-45 puts such a resistor at 317 K in .noise; tests/cases/nf_pad.sp holds the
* formula to a known answer.) The 50 ohm load is noiseless; the fixture's choke and DC-block
* resistors are noisy, so their loss counts in NF.
* The test-mux channels are held off (the kit's thick-oxide switches are not run fully on here).
.include cells/lipsa_core.spice
.include benches/fixture.spice
.include benches/sel_ties.spice
.include benches/rfcore.spice
Vs src 0 dc 0 ac 1
Rs src port 50 noisy=0
Rl load 0 50 noisy=0
.control
set num_threads=1
op
* the one physical operating point has RFOUT self-biased near 1.1 V and ~17 mA from VDD; a
* solver's spurious state (a pinched-off poly resistor at an absurd voltage) must not pass
if v(rfout) < 0.3 | v(rfout) > v(vdd) - 0.3 | abs(i(vdd)) > 0.05
  echo "error: operating point: RFOUT at $&v(rfout) V, VDD current $&i(vdd) A: the core did not bias"
  quit 1
end
noise v(load) Vs lin 84 50e6 880e6
setplot noise1
* ngspice gives noise spectra in V/sqrt(Hz); the source is noiseless: F = 1 + inoise^2 / (4 k T0 Rs)
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let bad = 0
let k = 0
while k < length(nf)
  if inoise_spectrum[k] <= 0
    let bad = bad + 1
  end
  let k = k + 1
end
if bad > 0
  echo "error: $&bad points of the input-referred noise are not positive"
  quit 1
end
* the sweep lands on 50, 60, ... 880 MHz: index 0 is 50 MHz, 45 is 500 MHz, 83 is 880 MHz
let nfmax = vecmax(nf)
* the band sweep for the datasheet plots (lipsa.plots)
write noise.raw nf
let nf50 = nf[0]
let nf500 = nf[45]
let nf880 = nf[83]
echo "nf_max_db = $&nfmax"
echo "nf_50mhz_db = $&nf50"
echo "nf_500mhz_db = $&nf500"
echo "nf_880mhz_db = $&nf880"
.endc
.end
