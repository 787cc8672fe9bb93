* rfcore: the core as every RF bench runs it (Lipsa): supplies, IREF, selects held off by kit tie
* cells (the controller does not act in RF runs), the fixture at both ports, TMON to a board pin.
* Nodes left to the deck: port (50 ohm source side of the input fixture), load (50 ohm load side
* of the output fixture).
* IREF: 50 uA into the pin from VDD, with 1 Mohm and 1 pF beside it (a real reference's output
* impedance), so it also ramps with VDD.
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdd iref 50u
Rref vdd iref 1meg
Cref vdd iref 1p
* the core first: should mismatch draws follow netlist order, every deck that draws them expands
* the core before anything else, and a sample is the same chip in each
Xcore vdd 0 rfin rfout iref tmon tm tmb sel0 selb0 sel1 selb1 sel2 selb2
+ sel3 selb3 sel4 selb4 sel5 selb5 lipsa_core
Xties vddd 0 tm tmb sel0 selb0 sel1 selb1 sel2 selb2
+ sel3 selb3 sel4 selb4 sel5 selb5 sel_ties
* TMON off: a board trace and the tester's open relay
Ctmon tmon 0 2p
Rtmon tmon 0 10meg
Xfi port rfin 0 fix_in
Xfo rfout load 0 fix_out
