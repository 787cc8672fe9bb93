Lipsa twotone_low: the two-tone transient 6 dB lower, 200 and 250 MHz at -28 dBm each
* No locked row: `make typ` and `make corners` set it beside twotone and twotone_high to record the
* slopes (an intercept's IMD2 falls 12 dB and IMD3 18 dB for the 6 dB step; IIP2 here is a
* cancellation residue and need not) and show that the figures are not numerical.
* Each tone's EMF is 25.18 mV peak: -28 dBm available into 50 ohm (V = sqrt(8 R P)).
* Every product of the tones falls on a multiple of 50 MHz; the last 100 ns (a 10 MHz grid) are
* analysed after 400 ns of settling: the tones start from the operating point, and the DC shifts
* that rectification leaves on the coupling networks (RF x C1 = 100 ns at x, the output block) must
* decay until their ramp over the window sits below -75 dBc in the 10 MHz bin.
.param tone=25.18m
.include benches/twotone_body.spice
.end
