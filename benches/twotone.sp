Lipsa twotone: two-tone transient of the whole core, 200 and 250 MHz at -22 dBm each
* Rows: function_tt and function (200 MHz gain, min 10 dB), iip2 (min 20 dBm), iip2_mismatch (min
* 22 dBm over 20 samples), iip2_stretch. The post script lipsa.twotone reads twotone.raw.
* Each tone's EMF is 50.24 mV peak: -22 dBm available into 50 ohm (V = sqrt(8 R P)). The IIP2
* printed holds at this level only (pin_dbm): it is a cancellation residue, not an intercept, and
* twotone_low and twotone_high (-28 and -16 dBm) give its slopes.
* Every product of the tones falls on a multiple of 50 MHz; the last 100 ns (a 10 MHz grid) are
* analysed after 400 ns of settling: the tones start from the operating point, and the DC shifts
* that rectification leaves on the coupling networks (RF x C1 = 100 ns at x, the output block) must
* decay until their ramp over the window sits below -75 dBc in the 10 MHz bin.
.param tone=50.24m
.include benches/twotone_body.spice
.end
