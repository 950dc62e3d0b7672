v {xschem version=3.4.7 file_version=1.2
* ======================================================================
* sosy_sync2_1.sch  two-stage synchroniser, transistor schematic
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
T {clock drivers} -100 -600 0 0 0.4 0.4 {}
T {stage 1 master, transparent while CLK is low} 340 -200 0 0 0.4 0.4 {}
T {stage 1 slave, transparent while CLK is high} 1810 -100 0 0 0.4 0.4 {}
T {stage 2 master, transparent while CLK is low} 3540 -200 0 0 0.4 0.4 {}
T {stage 2 slave, transparent while CLK is high} 5010 -100 0 0 0.4 0.4 {}
T {output inverter} 6380 0 0 0 0.4 0.4 {}
N -20 -460 -20 -400 {}
N -20 -400 -20 -340 {}
N 20 -430 20 -400 {}
N 20 -400 20 -370 {}
N 20 -520 20 -490 {}
N 20 -310 20 -280 {}
N 20 -460 130 -460 {}
N 20 -340 130 -340 {}
N -100 -400 -20 -400 {}
N 380 -460 380 -400 {}
N 380 -400 380 -340 {}
N 420 -430 420 -400 {}
N 420 -400 420 -370 {}
N 420 -520 420 -490 {}
N 420 -310 420 -280 {}
N 420 -460 530 -460 {}
N 420 -340 530 -340 {}
N 20 -400 380 -400 {}
N 420 -400 560 -400 {}
N -20 -60 -20 0 {}
N -20 0 -20 60 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N 20 -120 20 -90 {}
N 20 90 20 120 {}
N 20 -60 130 -60 {}
N 20 60 130 60 {}
N -100 0 -20 0 {}
N 20 0 360 0 {}
N 360 0 360 20 {}
N 600 0 600 20 {}
N 360 0 600 0 {}
N 360 80 360 100 {}
N 360 100 600 100 {}
N 600 80 600 100 {}
N 400 50 420 50 {}
N 540 50 560 50 {}
N 250 50 360 50 {}
N 600 50 710 50 {}
N 1420 40 1420 100 {}
N 1420 100 1420 160 {}
N 1460 70 1460 100 {}
N 1460 100 1460 130 {}
N 1460 -20 1460 10 {}
N 1460 190 1460 220 {}
N 1460 40 1570 40 {}
N 1460 160 1570 160 {}
N 600 100 840 100 {}
N 840 100 1420 100 {}
N 1460 100 1660 100 {}
N 1830 100 1830 120 {}
N 2070 100 2070 120 {}
N 1830 100 2070 100 {}
N 1830 180 1830 200 {}
N 1830 200 2070 200 {}
N 2070 180 2070 200 {}
N 1870 150 1890 150 {}
N 2010 150 2030 150 {}
N 1720 150 1830 150 {}
N 2070 150 2180 150 {}
N 2890 140 2890 200 {}
N 2890 200 2890 260 {}
N 2930 170 2930 200 {}
N 2930 200 2930 230 {}
N 2930 80 2930 110 {}
N 2930 290 2930 320 {}
N 2930 140 3040 140 {}
N 2930 260 3040 260 {}
N 2070 200 2310 200 {}
N 2310 200 2890 200 {}
N 2930 200 3130 200 {}
N 1660 100 1830 100 {}
N 1400 280 1400 310 {}
N 1400 370 1400 430 {}
N 1400 490 1400 520 {}
N 1400 520 1400 550 {}
N 1400 610 1400 670 {}
N 1400 730 1400 760 {}
N 1290 340 1400 340 {}
N 1290 460 1400 460 {}
N 1290 580 1400 580 {}
N 1290 700 1400 700 {}
N 1440 460 1480 460 {}
N 1440 580 1480 580 {}
N 1440 340 1660 340 {}
N 1440 700 1660 700 {}
N 1660 100 1660 340 {}
N 1660 340 1660 700 {}
N 840 100 840 520 {}
N 840 520 1400 520 {}
N 2870 380 2870 410 {}
N 2870 470 2870 530 {}
N 2870 590 2870 620 {}
N 2870 620 2870 650 {}
N 2870 710 2870 770 {}
N 2870 830 2870 860 {}
N 2760 440 2870 440 {}
N 2760 560 2870 560 {}
N 2760 680 2870 680 {}
N 2760 800 2870 800 {}
N 2910 560 2950 560 {}
N 2910 680 2950 680 {}
N 2910 440 3130 440 {}
N 2910 800 3130 800 {}
N 3130 200 3130 440 {}
N 3130 440 3130 800 {}
N 2310 200 2310 620 {}
N 2310 620 2870 620 {}
N 3130 200 3250 200 {}
N 3250 200 3250 0 {}
N 3250 0 3560 0 {}
N 3560 0 3560 20 {}
N 3800 0 3800 20 {}
N 3560 0 3800 0 {}
N 3560 80 3560 100 {}
N 3560 100 3800 100 {}
N 3800 80 3800 100 {}
N 3600 50 3620 50 {}
N 3740 50 3760 50 {}
N 3450 50 3560 50 {}
N 3800 50 3910 50 {}
N 4620 40 4620 100 {}
N 4620 100 4620 160 {}
N 4660 70 4660 100 {}
N 4660 100 4660 130 {}
N 4660 -20 4660 10 {}
N 4660 190 4660 220 {}
N 4660 40 4770 40 {}
N 4660 160 4770 160 {}
N 3800 100 4040 100 {}
N 4040 100 4620 100 {}
N 4660 100 4860 100 {}
N 5030 100 5030 120 {}
N 5270 100 5270 120 {}
N 5030 100 5270 100 {}
N 5030 180 5030 200 {}
N 5030 200 5270 200 {}
N 5270 180 5270 200 {}
N 5070 150 5090 150 {}
N 5210 150 5230 150 {}
N 4920 150 5030 150 {}
N 5270 150 5380 150 {}
N 6090 140 6090 200 {}
N 6090 200 6090 260 {}
N 6130 170 6130 200 {}
N 6130 200 6130 230 {}
N 6130 80 6130 110 {}
N 6130 290 6130 320 {}
N 6130 140 6240 140 {}
N 6130 260 6240 260 {}
N 5270 200 5510 200 {}
N 5510 200 6090 200 {}
N 6130 200 6330 200 {}
N 4860 100 5030 100 {}
N 4600 280 4600 310 {}
N 4600 370 4600 430 {}
N 4600 490 4600 520 {}
N 4600 520 4600 550 {}
N 4600 610 4600 670 {}
N 4600 730 4600 760 {}
N 4490 340 4600 340 {}
N 4490 460 4600 460 {}
N 4490 580 4600 580 {}
N 4490 700 4600 700 {}
N 4640 460 4680 460 {}
N 4640 580 4680 580 {}
N 4640 340 4860 340 {}
N 4640 700 4860 700 {}
N 4860 100 4860 340 {}
N 4860 340 4860 700 {}
N 4040 100 4040 520 {}
N 4040 520 4600 520 {}
N 6070 380 6070 410 {}
N 6070 470 6070 530 {}
N 6070 590 6070 620 {}
N 6070 620 6070 650 {}
N 6070 710 6070 770 {}
N 6070 830 6070 860 {}
N 5960 440 6070 440 {}
N 5960 560 6070 560 {}
N 5960 680 6070 680 {}
N 5960 800 6070 800 {}
N 6110 560 6150 560 {}
N 6110 680 6150 680 {}
N 6110 440 6330 440 {}
N 6110 800 6330 800 {}
N 6330 200 6330 440 {}
N 6330 440 6330 800 {}
N 5510 200 5510 620 {}
N 5510 620 6070 620 {}
N 6400 140 6400 200 {}
N 6400 200 6400 260 {}
N 6440 170 6440 200 {}
N 6440 200 6440 230 {}
N 6440 80 6440 110 {}
N 6440 290 6440 320 {}
N 6440 140 6550 140 {}
N 6440 260 6550 260 {}
N 6330 200 6400 200 {}
N 6440 200 6620 200 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -460 0 0 {name=MP1
W=1.32
L=0.17
nf=2
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 -340 0 0 {name=MN1
W=0.85
L=0.17
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -520 0 0 {name=l1 lab=VPWR}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l2 lab=VGND}
C {devices/lab_pin.sym} 130 -460 0 1 {name=l3 lab=VPB}
C {devices/lab_pin.sym} 130 -340 0 1 {name=l4 lab=VNB}
C {devices/ipin.sym} -100 -400 0 0 {name=l5 lab=CLK}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -460 0 0 {name=MP2
W=1.28
L=0.16
nf=2
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 -340 0 0 {name=MN2
W=0.84
L=0.16
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -520 0 0 {name=l6 lab=VPWR}
C {devices/lab_pin.sym} 420 -280 0 0 {name=l7 lab=VGND}
C {devices/lab_pin.sym} 530 -460 0 1 {name=l8 lab=VPB}
C {devices/lab_pin.sym} 530 -340 0 1 {name=l9 lab=VNB}
C {devices/lab_wire.sym} 200 -400 0 0 {name=l10 lab=clkn}
C {devices/lab_pin.sym} 560 -400 0 1 {name=l11 lab=clkp}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -60 0 0 {name=MP3
W=0.64
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN3
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l12 lab=VPWR}
C {devices/lab_pin.sym} 20 120 0 0 {name=l13 lab=VGND}
C {devices/lab_pin.sym} 130 -60 0 1 {name=l14 lab=VPB}
C {devices/lab_pin.sym} 130 60 0 1 {name=l15 lab=VNB}
C {devices/ipin.sym} -100 0 0 0 {name=l16 lab=D}
C {sky130_fd_pr/nfet_01v8.sym} 380 50 2 0 {name=MN4
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 580 50 0 0 {name=MP4
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 50 0 1 {name=l17 lab=clkn}
C {devices/lab_pin.sym} 540 50 0 0 {name=l18 lab=clkp}
C {devices/lab_pin.sym} 250 50 0 0 {name=l19 lab=VNB}
C {devices/lab_pin.sym} 710 50 0 1 {name=l20 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1440 40 0 0 {name=MP5
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1440 160 0 0 {name=MN5
W=0.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -20 0 0 {name=l21 lab=VPWR}
C {devices/lab_pin.sym} 1460 220 0 0 {name=l22 lab=VGND}
C {devices/lab_pin.sym} 1570 40 0 1 {name=l23 lab=VPB}
C {devices/lab_pin.sym} 1570 160 0 1 {name=l24 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1420 340 0 1 {name=MP6
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1420 460 0 1 {name=MP7
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1420 580 0 1 {name=MN7
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1420 700 0 1 {name=MN6
W=0.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 280 0 0 {name=l25 lab=VPWR}
C {devices/lab_pin.sym} 1400 760 0 0 {name=l26 lab=VGND}
C {devices/lab_pin.sym} 1290 340 0 0 {name=l27 lab=VPB}
C {devices/lab_pin.sym} 1290 460 0 0 {name=l28 lab=VPB}
C {devices/lab_pin.sym} 1290 580 0 0 {name=l29 lab=VNB}
C {devices/lab_pin.sym} 1290 700 0 0 {name=l30 lab=VNB}
C {devices/lab_pin.sym} 1480 460 0 1 {name=l31 lab=clkn}
C {devices/lab_pin.sym} 1480 580 0 1 {name=l32 lab=clkp}
C {devices/lab_wire.sym} 1400 400 3 0 {name=l33 lab=mfp1}
C {devices/lab_wire.sym} 1400 640 3 0 {name=l34 lab=mfn1}
C {devices/lab_wire.sym} 1040 100 0 0 {name=l35 lab=ma1}
C {devices/lab_wire.sym} 1600 100 0 0 {name=l36 lab=mb1}
C {devices/lab_wire.sym} 200 0 0 0 {name=l37 lab=dn}
C {sky130_fd_pr/nfet_01v8.sym} 1850 150 2 0 {name=MN8
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2050 150 0 0 {name=MP8
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1890 150 0 1 {name=l38 lab=clkp}
C {devices/lab_pin.sym} 2010 150 0 0 {name=l39 lab=clkn}
C {devices/lab_pin.sym} 1720 150 0 0 {name=l40 lab=VNB}
C {devices/lab_pin.sym} 2180 150 0 1 {name=l41 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 2910 140 0 0 {name=MP9
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2910 260 0 0 {name=MN9
W=0.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2930 80 0 0 {name=l42 lab=VPWR}
C {devices/lab_pin.sym} 2930 320 0 0 {name=l43 lab=VGND}
C {devices/lab_pin.sym} 3040 140 0 1 {name=l44 lab=VPB}
C {devices/lab_pin.sym} 3040 260 0 1 {name=l45 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 2890 440 0 1 {name=MP10
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2890 560 0 1 {name=MP11
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2890 680 0 1 {name=MN11
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2890 800 0 1 {name=MN10
W=0.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2870 380 0 0 {name=l46 lab=VPWR}
C {devices/lab_pin.sym} 2870 860 0 0 {name=l47 lab=VGND}
C {devices/lab_pin.sym} 2760 440 0 0 {name=l48 lab=VPB}
C {devices/lab_pin.sym} 2760 560 0 0 {name=l49 lab=VPB}
C {devices/lab_pin.sym} 2760 680 0 0 {name=l50 lab=VNB}
C {devices/lab_pin.sym} 2760 800 0 0 {name=l51 lab=VNB}
C {devices/lab_pin.sym} 2950 560 0 1 {name=l52 lab=clkp}
C {devices/lab_pin.sym} 2950 680 0 1 {name=l53 lab=clkn}
C {devices/lab_wire.sym} 2870 500 3 0 {name=l54 lab=sfp1}
C {devices/lab_wire.sym} 2870 740 3 0 {name=l55 lab=sfn1}
C {devices/lab_wire.sym} 2510 200 0 0 {name=l56 lab=sa1}
C {devices/lab_wire.sym} 3070 200 0 0 {name=l57 lab=sb1}
C {sky130_fd_pr/nfet_01v8.sym} 3580 50 2 0 {name=MN13
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3780 50 0 0 {name=MP13
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 50 0 1 {name=l58 lab=clkn}
C {devices/lab_pin.sym} 3740 50 0 0 {name=l59 lab=clkp}
C {devices/lab_pin.sym} 3450 50 0 0 {name=l60 lab=VNB}
C {devices/lab_pin.sym} 3910 50 0 1 {name=l61 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 4640 40 0 0 {name=MP14
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4640 160 0 0 {name=MN14
W=0.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4660 -20 0 0 {name=l62 lab=VPWR}
C {devices/lab_pin.sym} 4660 220 0 0 {name=l63 lab=VGND}
C {devices/lab_pin.sym} 4770 40 0 1 {name=l64 lab=VPB}
C {devices/lab_pin.sym} 4770 160 0 1 {name=l65 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 4620 340 0 1 {name=MP15
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 4620 460 0 1 {name=MP16
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4620 580 0 1 {name=MN16
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4620 700 0 1 {name=MN15
W=0.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4600 280 0 0 {name=l66 lab=VPWR}
C {devices/lab_pin.sym} 4600 760 0 0 {name=l67 lab=VGND}
C {devices/lab_pin.sym} 4490 340 0 0 {name=l68 lab=VPB}
C {devices/lab_pin.sym} 4490 460 0 0 {name=l69 lab=VPB}
C {devices/lab_pin.sym} 4490 580 0 0 {name=l70 lab=VNB}
C {devices/lab_pin.sym} 4490 700 0 0 {name=l71 lab=VNB}
C {devices/lab_pin.sym} 4680 460 0 1 {name=l72 lab=clkn}
C {devices/lab_pin.sym} 4680 580 0 1 {name=l73 lab=clkp}
C {devices/lab_wire.sym} 4600 400 3 0 {name=l74 lab=mfp2}
C {devices/lab_wire.sym} 4600 640 3 0 {name=l75 lab=mfn2}
C {devices/lab_wire.sym} 4240 100 0 0 {name=l76 lab=ma2}
C {devices/lab_wire.sym} 4800 100 0 0 {name=l77 lab=mb2}
C {sky130_fd_pr/nfet_01v8.sym} 5050 150 2 0 {name=MN17
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5250 150 0 0 {name=MP17
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5090 150 0 1 {name=l78 lab=clkp}
C {devices/lab_pin.sym} 5210 150 0 0 {name=l79 lab=clkn}
C {devices/lab_pin.sym} 4920 150 0 0 {name=l80 lab=VNB}
C {devices/lab_pin.sym} 5380 150 0 1 {name=l81 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 6110 140 0 0 {name=MP18
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 6110 260 0 0 {name=MN18
W=0.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 6130 80 0 0 {name=l82 lab=VPWR}
C {devices/lab_pin.sym} 6130 320 0 0 {name=l83 lab=VGND}
C {devices/lab_pin.sym} 6240 140 0 1 {name=l84 lab=VPB}
C {devices/lab_pin.sym} 6240 260 0 1 {name=l85 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 6090 440 0 1 {name=MP19
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 6090 560 0 1 {name=MP20
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 6090 680 0 1 {name=MN20
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 6090 800 0 1 {name=MN19
W=0.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 6070 380 0 0 {name=l86 lab=VPWR}
C {devices/lab_pin.sym} 6070 860 0 0 {name=l87 lab=VGND}
C {devices/lab_pin.sym} 5960 440 0 0 {name=l88 lab=VPB}
C {devices/lab_pin.sym} 5960 560 0 0 {name=l89 lab=VPB}
C {devices/lab_pin.sym} 5960 680 0 0 {name=l90 lab=VNB}
C {devices/lab_pin.sym} 5960 800 0 0 {name=l91 lab=VNB}
C {devices/lab_pin.sym} 6150 560 0 1 {name=l92 lab=clkp}
C {devices/lab_pin.sym} 6150 680 0 1 {name=l93 lab=clkn}
C {devices/lab_wire.sym} 6070 500 3 0 {name=l94 lab=sfp2}
C {devices/lab_wire.sym} 6070 740 3 0 {name=l95 lab=sfn2}
C {devices/lab_wire.sym} 5710 200 0 0 {name=l96 lab=sa2}
C {devices/lab_wire.sym} 6270 200 0 0 {name=l97 lab=sb2}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 6420 140 0 0 {name=MP12
W=1.00
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 6420 260 0 0 {name=MN12
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 6440 80 0 0 {name=l98 lab=VPWR}
C {devices/lab_pin.sym} 6440 320 0 0 {name=l99 lab=VGND}
C {devices/lab_pin.sym} 6550 140 0 1 {name=l100 lab=VPB}
C {devices/lab_pin.sym} 6550 260 0 1 {name=l101 lab=VNB}
C {devices/opin.sym} 6620 200 0 0 {name=l102 lab=Q}
C {devices/iopin.sym} -300 -160 0 1 {name=l103 lab=VGND}
C {devices/iopin.sym} -300 -120 0 1 {name=l104 lab=VNB}
C {devices/iopin.sym} -300 -80 0 1 {name=l105 lab=VPB}
C {devices/iopin.sym} -300 -40 0 1 {name=l106 lab=VPWR}
