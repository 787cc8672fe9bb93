Lipsa test: a block run whose simulation fails
* A deliberate failure: the instance names a subcircuit that no netlist defines, as a block run
* would if its cell were missing from the netlist. lipsa.model.ngspice must raise, never return.
Xblk in out 0 no_such_block
Vin in 0 dc 0 ac 1
Vout out 0 dc 0
.control
set num_threads=1
op
echo "RUN_DONE"
.endc
.end
