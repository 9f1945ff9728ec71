* wdrv -- write driver. WE high: BL pulled to D (low when D=0), BLB pulled low when D=1
*  (the high side is left to the precharged bitline). WE low: both stacks off (high Z).
*  MI1/MI2: inverter D -> DB. BL stack MB1 (gate WE) over MB2 (gate DB);
*  BLB stack MC1 (gate WE) over MC2 (gate D).
.subckt wdrv BL BLB D WE VDD VSS
XMI1 DB D VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMI2 DB D VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMB1 BL  WE NB VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XMB2 NB  DB VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XMC1 BLB WE NC VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XMC2 NC  D  VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
.ends wdrv
