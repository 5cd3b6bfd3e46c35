* small extracted netlist in the form signoff writes
.subckt small XA OUTP VSS
X0 OUTP__label1xt0 VSS XA__label2xt1 VSS sg13_lv_nmos w=6u l=0.13u
C0 XA__label2xt1 VSS 1.5f
C1 XA__label2xt1 OUTP__label1xt0 2e-15
C2 XA__label2xt1 XA__label2xt7 0.25fF
R0 XA__label2xt1 XA__label2xt7 3.2
.ends
