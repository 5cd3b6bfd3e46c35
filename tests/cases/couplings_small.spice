* hand-written extracted IF amplifier, XA, XB and the other nets cut into pieces by wire resistance
.subckt ifamp INP INM OUTP OUTM EN ENB IBIAS VDD VSS
X0 XA__1 INP__1 TAIL VSS sg13_lv_nmos w=6u l=0.2u
R0 XA__1 XA__2 4.1
R1 XB__1 XB__2 4.1
C0 XA__1 OUTP__1 0.2f
C1 XA__2 OUTP__2 150a
C2 XA__2 OUTM__1 3e-16
C3 XB__1 OUTM__2 0.25f
C4 XB__2 OUTM__1 1e-16
C5 XB__1 OUTP__1 0.4fF
C6 XA__1 ENBO__1 0.5f
C7 ENBO__2 XA__2 0.2f
C8 XB__2 ENBO__2 0.3f
C9 XA__1 ENO 0.05f
C10 XB__1 ENO 0.06f
C11 XA__2 IBIAS__1 0.4f
C12 IBIAS__2 XB__2 1.2f
C13 XA__1 VSS 3f
C14 XA__2 0 2f
C15 XB__1 VSS__3 4.5f
C16 XA__1 XA__2 0.1f
C17 INP__1 OUTP__1 0.05f
C18 INP__2 OUTM 0.01f
C19 INM OUTP__2 0.02f
C20 INM__1 ENBO__1 0.3f
C21 INP__1 ENO 0.1f
C22 INM__2 IBIAS 0.7f
C23 XA__2 XB__1 0.8f
.ends ifamp
