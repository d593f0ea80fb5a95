* RC low-pass, R 1k C 1n; writes wrdata_ac.dat and wrdata_tran.dat for tests/test_measure.py
vin in 0 dc 0 ac 1 sin(0 1 1meg)
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 5 1e5 1e7
wrdata wrdata_ac.dat v(out) v(in)
tran 50n 2u 0 50n
wrdata wrdata_tran.dat v(out) v(in)
.endc
.end
