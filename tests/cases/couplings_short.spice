* hand-written extracted IF amplifier cut off within a capacitor line
.subckt ifamp INP INM OUTP OUTM EN ENB IBIAS VDD VSS
C0 XA__1 OUTP__1 0.2f
C1 XB__1 OUTM__1
