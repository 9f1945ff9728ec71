* rblpre -- read-bitline precharge of the 8T column (PCB low = RBL to VDD).
*  MP1 pulls RBL to VDD with the column's PCB (the 6T precharge's signal): 0.90/0.13 as the 6T
*  precharge's MP1, so RBL is back at VDD well inside the reset after a read of 0 drained it.
*  No equaliser: the read port is single-ended.
.subckt rblpre RBL PCB VDD
XMP1 RBL PCB VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
.ends rblpre
