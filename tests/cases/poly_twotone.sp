* Two-tone test input for lipsa.twotone: a memoryless polynomial transconductance
* i = a1 v + a2 v^2 + a3 v^3 between a matched 50 ohm source and a 50 ohm load.
* A test input only (tests/test_twotone.py), never part of the product.
* Each tone: 50.24 mV open circuit behind 50 ohm = -22 dBm available (vs^2 / 8 / 50); vs2 sets
* the 250 MHz tone apart (the unequal-tone case).
* Rin matches the source, so the input node carries vs/2 a tone; Cin and Cl add the
* poles the test corrects for (50 ohm || 50 ohm with Cin, 50 ohm with Cl).
.param a1=0.1 a2=0.0178 a3=-0.42 vs=50.24m vs2=50.24m f1=200meg f2=250meg
.param cin=1p cl=1p
V1 s1 0 dc 0 sin(0 {vs} {f1})
V2 s2 s1 dc 0 sin(0 {vs2} {f2})
Rs s2 in 50
Rin in 0 50
Cin in 0 {cin}
B1 0 out I = a1*v(in) + a2*v(in)*v(in) + a3*v(in)*v(in)*v(in)
Rl out 0 50
Cl out 0 {cl}
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(out)
* fixed 10 ps step; only the last 150 ns are kept (the window is the last 100 ns)
tran 10p 400n 250n 10p
write twotone.raw v(out)
.endc
.end
