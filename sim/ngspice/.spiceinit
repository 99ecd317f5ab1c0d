set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
set num_threads=1
