Lipsa tester_op: the production screen's readings from operating points, one a mux channel
* The core as the tester's program holds it at each reading instant (benches/tester.sp: test mode
* on, one channel selected, TMON loaded by the tester's 100 pF with its relay open), but with the
* test-mode and select lines held by voltage sources in place of the controller: an `op` a
* channel, ~0.1 s a part against minutes for the transient. The transient program is kept for the
* nominal parts at the five corners, and lipsa.tester prints how far the two agree.
* Lines, as the controller drives them (its outputs come straight from flops: rail to rail, VDDD
* domain): tm = VDDD, tmb = 0 (test mode); for channel k, sel<k> = VDDD, selb<k> = 0, and every
* other sel = 0, selb = VDDD. TMON: 100 pF (open at DC) and the relay's open conductance, 1 pS
* (the same B source as benches/mon_body.spice with its drive at 0).
* Printed (echo, so every line is this run's): first, test mode with no channel selected, the
* level behind each channel's R_iso (node_<k>_v, node of channel k's TG; the channel's own node
* less the TG's off leakage through R_iso), TMON with no channel (tmon_off_v), and gm/Id of the
* cascodes Mn5 and Mp5 (gmid_mn5, gmid_mp5, 1/V); then for each TEST_SEL code k = 0..5 the level
* that the tester reads, read_<k>_v = V(TMON). lipsa.tester names the channels (its CHANNELS
* table) and forms the readings; it refuses a reading that lies more than 2 mV from its node (the
* channel did not close).
* The core is the deck's first instance, as in tester_twotone (benches/rfcore.spice) and tester
* (lipsa's Xcore first), so a mismatch sample draws the same core in all three decks;
* benches/tester_draws.spice prints the draws, which lipsa.tester holds against tester_twotone's.
* mm_scale (benches/tester_mm.spice) scales the kit's MOS mismatch for the enlarged set.
.include benches/tester_mm.spice
.include cells/lipsa_core.spice
.include benches/fixture.spice

* ---- the core first: its devices take the first mismatch draws ----
Xcore vdd 0 rfin rfout iref tmon tm tmb sel0 selb0 sel1 selb1 sel2 selb2
+ sel3 selb3 sel4 selb4 sel5 selb5 lipsa_core

* ---- supplies and reference, as in the tester's deck (mon_body.spice) ----
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdd iref 50u
Rref vdd iref 1meg
Cref vdd iref 1p

* ---- test mode on; every channel off until the .control loop selects it ----
Vtm tm 0 {vddd}
Vtmb tmb 0 0
Vsel0 sel0 0 0
Vselb0 selb0 0 {vddd}
Vsel1 sel1 0 0
Vselb1 selb1 0 {vddd}
Vsel2 sel2 0 0
Vselb2 selb2 0 {vddd}
Vsel3 sel3 0 0
Vselb3 selb3 0 {vddd}
Vsel4 sel4 0 0
Vselb4 selb4 0 {vddd}
Vsel5 sel5 0 0
Vselb5 selb5 0 {vddd}
.csparam vddd_op={vddd}

* ---- the tester's load on TMON at a reading: 100 pF, relay open (1 pS) ----
Ctmon tmon 0 100p
Brelay tmon 0 I = v(tmon)*1e-12

* ---- RF ports as in the fixture: 50 ohm source and load, no signal ----
Rsrc port 0 50
Xfi port rfin 0 fix_in
Xfo rfout load 0 fix_out
Rload load 0 50

.control
set drawcore = xcore
.endc
.include benches/tester_draws.spice
.control
set num_threads=1
* 11 significant digits in print (echo gives 6): readings to 1 nV, for the op-vs-transient
* agreement in uV
set numdgt=10
let vsel_on = vddd_op
* -- test mode, no channel: the core must bias, and each channel's level behind its R_iso --
op
* a failed operating point leaves no plot, or one from a transient: refuse both
if length(v(rfout)) ne 1
  echo "error: no operating point (test mode, no channel)"
  quit 1
end
let op_rfout = v(rfout)
let op_vdd = v(vdd)
if op_rfout < 0.3 | op_rfout > op_vdd - 0.3
  echo "error: operating point: RFOUT at $&op_rfout V, the core did not bias"
  quit 1
end
echo "op_rfout_v = $&op_rfout"
let tmon_off_v = v(tmon)
print tmon_off_v
foreach k 0 1 2 3 4 5
  let node_{$k}_v = v(xcore.xmux.xc{$k}.t)
  print node_{$k}_v
end
let gmid_mn5 = @n.xcore.xmir.xmn5.nsg13_hv_nmos[gm] / abs(@n.xcore.xmir.xmn5.nsg13_hv_nmos[ids])
let gmid_mp5 = @n.xcore.xmir.xmp5.nsg13_hv_pmos[gm] / abs(@n.xcore.xmir.xmp5.nsg13_hv_pmos[ids])
print gmid_mn5 gmid_mp5
* -- each channel selected in turn, the others off; V(TMON) is what the tester reads --
foreach k 0 1 2 3 4 5
  alter vsel$k dc = $&vsel_on
  alter vselb$k dc = 0
  op
  if length(v(tmon)) ne 1
    echo "error: no operating point with channel $k selected"
    quit 1
  end
  let read_{$k}_v = v(tmon)
  print read_{$k}_v
  alter vsel$k dc = 0
  alter vselb$k dc = $&vsel_on
end
echo "TESTER_OP_DONE"
.endc
.end
