* precharge -- bitline precharge and equalise (PCB low = precharge to VDD).
*  MP1/MP2 pull BL/BLB to VDD, MPE equalises BL-BLB. Sized for 60 fF in < 1 ns.
.subckt precharge BL BLB PCB VDD
XMP1 BL  PCB VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMP2 BLB PCB VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMPE BL  PCB BLB VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
.ends precharge
