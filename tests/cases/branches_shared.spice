* the gate branch joined to the load branch away from the pin node
.subckt ifamp OUTP VDD VSS
R1 VDD VDD__1 2.0
R2 VDD__1 VDD__2 1.5
R3 VDD VDD__3 40.0
R4 VDD__3 VDD__4 12.0
R5 VDD__2 VDD__3 0.5
X1 OUTP VDD__2 VSS rppd w=2u l=1.6u b=0
X2 OUTP VDD__4 x VSS sg13_lv_nmos w=3u l=0.2u
X3 y x VDD__4 VDD__4 sg13_lv_pmos w=2u l=0.13u
.ends
