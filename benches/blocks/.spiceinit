set ngbehavior=hsa
set ng_nomodcheck
