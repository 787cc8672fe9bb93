Lipsa test: a block run that finishes but writes no table
* It runs and echoes RUN_DONE, but its wrdata names a vector that does not exist, so blk_ac.txt is
* never written: lipsa.model must fail on the missing vector and the missing file.
R1 in 0 1k
Vin in 0 dc 0 ac 1
.control
set num_threads=1
ac lin 3 100e6 300e6
wrdata blk_ac.txt real(no_such_vector)
echo "RUN_DONE"
.endc
.end
