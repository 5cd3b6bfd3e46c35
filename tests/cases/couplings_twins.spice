* hand-written extracted IF amplifier with every twin pair equal
.subckt ifamp INP INM OUTP OUTM EN ENB IBIAS VDD VSS
C0 XA__1 OUTP__2 1f
C1 XA__1 OUTM__2 1f
C2 XA__1 ENBO__2 1f
C3 XA__1 ENO__2 1f
C4 XA__1 IBIAS__2 1f
C5 XB__1 OUTP__2 1f
C6 XB__1 OUTM__2 1f
C7 XB__1 ENBO__2 1f
C8 XB__1 ENO__2 1f
C9 XB__1 IBIAS__2 1f
C10 INP__1 OUTP__2 1f
C11 INP__1 OUTM__2 1f
C12 INP__1 ENBO__2 1f
C13 INP__1 ENO__2 1f
C14 INP__1 IBIAS__2 1f
C15 INM__1 OUTP__2 1f
C16 INM__1 OUTM__2 1f
C17 INM__1 ENBO__2 1f
C18 INM__1 ENO__2 1f
C19 INM__1 IBIAS__2 1f
C20 XA__2 VSS 5f
C21 XB__2 0 5f
.ends ifamp
