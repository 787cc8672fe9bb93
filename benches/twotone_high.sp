Lipsa twotone_high: the two-tone transient 6 dB higher, 200 and 250 MHz at -16 dBm each
* No locked row: `make typ` and `make corners` set it beside twotone and twotone_low. IIP2 here is
* what is left of a cancellation, not an intercept: its IMD2 does not rise 2:1, so the figure
* holds at its own tone level only, and the three levels (-28, -22, -16 dBm) give its slopes.
* Each tone's EMF is 100.24 mV peak: -16 dBm available into 50 ohm (V = sqrt(8 R P)).
* Every product of the tones falls on a multiple of 50 MHz; the last 100 ns (a 10 MHz grid) are
* analysed after 400 ns of settling: the tones start from the operating point, and the DC shifts
* that rectification leaves on the coupling networks (RF x C1 = 100 ns at x, the output block) must
* decay until their ramp over the window sits below -75 dBc in the 10 MHz bin.
.param tone=100.24m
.include benches/twotone_body.spice
.end
