Lipsa tester_twotone: the two-tone run of the tester's mismatch samples, 200 and 250 MHz at -22 dBm
* The twotone bench as it stands (benches/twotone_body.spice, the same netlist: rfcore.spice puts
* Xcore first), with the mismatch drawn for the named core devices printed before the run
* (benches/tester_draws.spice), so that lipsa.tester can hold each sample's IIP2 and its drawn
* core against the same sample of the tester deck (review S3). With mm_scale = 1 its figures are
* the twotone bench's own, sample by sample. Each tone's EMF is 50.24 mV peak: -22 dBm
* available into 50 ohm. The post script lipsa.twotone reads twotone.raw.
.param tone=50.24m
.include benches/tester_mm.spice
.control
set drawcore = xcore
.endc
.include benches/tester_draws.spice
.include benches/twotone_body.spice
.end
