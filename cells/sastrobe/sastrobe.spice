* sastrobe -- strobe timing of the latch SA (cells/latchsa): a delay chain from the word line.
*  SAE = WL delayed by six inversions: input inverter I0 (small: it loads WL), three delay inverters
*  D1..D3 (W 0.30 um, L 0.40 um: the delay), pre-driver B1 and driver B2 (SAE of the word's 8 latches,
*  ~33 fF). SAE rises ~0.88 ns (ss) / 0.73 ns (ss_cold) after WL 50 % on the extracted column and falls
*  the same delay after WL falls (the latch holds Q while SAE is high).
*  Sized so that at the worst corners (ss and ss_cold) the weakest cell (4.6 sigma of read current,
*  benches/bitcell_iread.cir) gives the extracted latch more than its 3-sigma offset (latchsa_offset MC)
*  even when the strobe comes 15 % early (strobe variation + tracking): reports/latch_vs_nsrsa.txt.
*  No layout yet: the extracted column runs use this schematic.
.subckt sastrobe WL SAE VDD VSS
XI0N N0 WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XI0P N0 WL VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XD1N N1 N0 VSS VSS sg13_lv_nmos w=0.30u l=0.40u ng=1
XD1P N1 N0 VDD VDD sg13_lv_pmos w=0.30u l=0.40u ng=1
XD2N N2 N1 VSS VSS sg13_lv_nmos w=0.30u l=0.40u ng=1
XD2P N2 N1 VDD VDD sg13_lv_pmos w=0.30u l=0.40u ng=1
XD3N N3 N2 VSS VSS sg13_lv_nmos w=0.30u l=0.40u ng=1
XD3P N3 N2 VDD VDD sg13_lv_pmos w=0.30u l=0.40u ng=1
XB1N N4 N3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XB1P N4 N3 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XB2N SAE N4 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=2
XB2P SAE N4 VDD VDD sg13_lv_pmos w=4.00u l=0.13u ng=2
.ends sastrobe
