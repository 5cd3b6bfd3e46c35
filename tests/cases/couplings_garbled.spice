* hand-written extracted IF amplifier with a value that is no capacitance
.subckt ifamp INP INM OUTP OUTM EN ENB IBIAS VDD VSS
C0 XA__1 OUTP__1 0.2f
C1 XB__1 OUTM__1 0.2q
.ends ifamp
