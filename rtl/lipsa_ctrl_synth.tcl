# Synthesis of lipsa_ctrl to the IHP SG13G2 1.2 V standard cells (yosys -c, one core).
# Writes build/ctrl/lipsa_ctrl.v (gate netlist) and build/ctrl/lipsa_ctrl.json, from which
# rtl/ctrl_spice.py writes the transistor-level subcircuit build/ctrl/lipsa_ctrl.spice.
# Run from the project root by `make ctrl-netlist` (rtl/ctrl.mk), with TMPDIR=/tmp for yosys-abc.

yosys -import

set lib  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out  build/ctrl

read_liberty -lib $lib
read_slang rtl/lipsa_ctrl.sv --top lipsa_ctrl
synth -top lipsa_ctrl -flatten
# Flops with both Q and Q_N (dfrbp) rather than the Q-only dfrbpq: a complement output that
# resets high (tmb, selb[k]) is then taken from a Q_N pin, not through an inverter, so every
# output pin is a flop pin (rtl/ctrl_spice.py refuses a netlist where one is not).
dfflibmap -liberty $lib -dont_use sg13g2_dfrbpq_*
opt
abc -liberty $lib
opt -full
# Liberty cells are black boxes to opt_merge: share equal gates (and flops with equal D) too.
opt_merge -share_all
opt_clean
# Constants, if any, come from the kit's tie cells (the netlist must hold no bare 0 or 1).
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
# Internal buses split to bits; the ports stay buses (test_sel, sel, selb), so that the gate
# netlist connects by name as the RTL does (make ctrl-gls, ORFS). rtl/ctrl_spice.py flattens
# their bits to test_sel0 .. selb5.
splitnets
opt_clean -purge
check -assert
stat -liberty $lib
write_verilog -noattr -noexpr $out/lipsa_ctrl.v
write_json $out/lipsa_ctrl.json
