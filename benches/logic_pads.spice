* logic_pads: the capacitance of the six logic pads (ESD and bond pad, ~0.5 pF each), for the
* benches that drive CLK, RST_N, TEST_EN and TEST_SEL0-2 through 50 ohm (mon, pwrup). The pins see
* real loads, and the 1 ns edges no longer meet a node with only gate capacitance on it (a
* 'timestep too small' on CLK in mon at tt, notes/failures.md, 9).
Cpclk CLK 0 0.5p
Cprst RST_N 0 0.5p
Cpen TEST_EN 0 0.5p
Cpsel0 TEST_SEL0 0 0.5p
Cpsel1 TEST_SEL1 0 0.5p
Cpsel2 TEST_SEL2 0 0.5p
