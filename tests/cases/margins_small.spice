* small extracted netlist of ifamp in the form signoff writes, one finger a role and side
.subckt ifamp INP INM OUTP OUTM EN ENB IBIAS VDD VSS
Rw0 EN eno 1
Rw1 ENB enbo 1
Rw2 VDD VDD__label7xt1 5
Rw3 VDD VDD__label7xt2 5
Rw4 OUTP__label2xt1 OUTP 3
Rw5 OUTM__label5xt1 OUTM 3
Rw6 OUTP OUTP__label2xt2 2
Rw7 OUTM OUTM__label5xt2 2
X0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u
X1 tail IBIAS VSS VSS sg13_lv_nmos w=48u l=0.5u
X2 VSS VSS tail VSS sg13_lv_nmos w=4u l=0.5u
X3 xa INP tail VSS sg13_lv_nmos w=192u l=0.2u
X4 tail INM xb__a_2t1 VSS sg13_lv_nmos w=192u l=0.2u
Rw8 xb__a_2t1 xb 0.5
X5 OUTM__label5xt2 VDD xa VSS sg13_lv_nmos w=12u l=0.2u
X6 OUTM__label5xt2 eno xa VSS sg13_lv_nmos w=12u l=0.2u
X7 OUTP__label2xt2 enbo xa VSS sg13_lv_nmos w=12u l=0.2u
X8 xa VSS OUTP__label2xt2 VSS sg13_lv_nmos w=12u l=0.2u
X9 xb VDD OUTP__label2xt2 VSS sg13_lv_nmos w=12u l=0.2u
X10 OUTP__label2xt2 eno xb VSS sg13_lv_nmos w=12u l=0.2u
X11 OUTM__label5xt2 enbo xb VSS sg13_lv_nmos w=12u l=0.2u
X12 OUTM__label5xt2 VSS xb VSS sg13_lv_nmos w=12u l=0.2u
X14 OUTP__label2xt1 VDD__label7xt1 VSS rppd l=1.6u w=2u b=0
X15 OUTM__label5xt1 VDD__label7xt2 VSS rppd l=1.6u w=2u b=0
X16 VSS__label0xt1 VSS__label0xt2 VSS rppd l=1.6u w=2u b=0
.ends
