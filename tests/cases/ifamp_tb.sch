v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {symbols/ifamp.sym} 0 0 0 0 {name=xdut}
C {vsource.sym} -600 -300 0 0 {name=vdd value='vdd' savecurrent=false}
C {isource.sym} -500 -300 0 0 {name=ib value='ibias'}
C {vsource.sym} -600 -100 0 0 {name=vcm value='vicm' savecurrent=false}
C {vsource.sym} -600 100 0 0 {name=vin value="dc 0 ac 1" savecurrent=false}
C {vcvs.sym} -400 -100 0 0 {name=ep value='gp'}
C {vcvs.sym} -400 100 0 0 {name=em value='gm'}
C {vcvs.sym} -300 300 0 0 {name=een value=1}
C {vcvs.sym} -150 300 0 0 {name=eenb value=0}
C {capa.sym} 300 0 0 0 {name=c1 value='cload' m=1}
C {capa.sym} 400 0 0 0 {name=c2 value='cload' m=1}
C {lab_pin.sym} -140 -20 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -140 20 0 0 {name=l2 sig_type=std_logic lab=inm}
C {lab_pin.sym} 140 -20 0 0 {name=l3 sig_type=std_logic lab=outp}
C {lab_pin.sym} 140 20 0 0 {name=l4 sig_type=std_logic lab=outm}
C {lab_pin.sym} -60 100 0 0 {name=l5 sig_type=std_logic lab=en}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 100 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 -100 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 100 0 0 {name=l9 sig_type=std_logic lab=0}
C {lab_pin.sym} -600 -330 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 -270 0 0 {name=l11 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 -330 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -270 0 0 {name=l13 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -600 -130 0 0 {name=l14 sig_type=std_logic lab=cm}
C {lab_pin.sym} -600 -70 0 0 {name=l15 sig_type=std_logic lab=0}
C {lab_pin.sym} -600 70 0 0 {name=l16 sig_type=std_logic lab=in}
C {lab_pin.sym} -600 130 0 0 {name=l17 sig_type=std_logic lab=0}
C {lab_pin.sym} -400 -130 0 0 {name=l18 sig_type=std_logic lab=inp}
C {lab_pin.sym} -400 -70 0 0 {name=l19 sig_type=std_logic lab=cm}
C {lab_pin.sym} -440 -120 0 0 {name=l20 sig_type=std_logic lab=in}
C {lab_pin.sym} -440 -80 0 0 {name=l21 sig_type=std_logic lab=0}
C {lab_pin.sym} -400 70 0 0 {name=l22 sig_type=std_logic lab=inm}
C {lab_pin.sym} -400 130 0 0 {name=l23 sig_type=std_logic lab=cm}
C {lab_pin.sym} -440 80 0 0 {name=l24 sig_type=std_logic lab=in}
C {lab_pin.sym} -440 120 0 0 {name=l25 sig_type=std_logic lab=0}
C {lab_pin.sym} -300 270 0 0 {name=l26 sig_type=std_logic lab=en}
C {lab_pin.sym} -300 330 0 0 {name=l27 sig_type=std_logic lab=0}
C {lab_pin.sym} -340 280 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -340 320 0 0 {name=l29 sig_type=std_logic lab=0}
C {lab_pin.sym} -150 270 0 0 {name=l30 sig_type=std_logic lab=enb}
C {lab_pin.sym} -150 330 0 0 {name=l31 sig_type=std_logic lab=0}
C {lab_pin.sym} -190 280 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -190 320 0 0 {name=l33 sig_type=std_logic lab=0}
C {lab_pin.sym} 300 -30 0 0 {name=l34 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 30 0 0 {name=l35 sig_type=std_logic lab=0}
C {lab_pin.sym} 400 -30 0 0 {name=l36 sig_type=std_logic lab=outm}
C {lab_pin.sym} 400 30 0 0 {name=l37 sig_type=std_logic lab=0}
