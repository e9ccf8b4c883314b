set num_threads=1
set ng_nomodcheck
set numdgt=10
