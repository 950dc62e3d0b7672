v {xschem version=3.4.7 file_version=1.2
* ======================================================================
* sosy_dfxmh_1.sch  hardened D flip-flop, transistor schematic
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
T {clock inverters} -100 -600 0 0 0.4 0.4 {}
T {master latch, transparent while CLK is low} 340 -200 0 0 0.4 0.4 {}
T {slave latch, transparent while CLK is high} 1810 -100 0 0 0.4 0.4 {}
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
N 20 0 360 0 {}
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
N 3200 140 3200 200 {}
N 3200 200 3200 260 {}
N 3240 170 3240 200 {}
N 3240 200 3240 230 {}
N 3240 80 3240 110 {}
N 3240 290 3240 320 {}
N 3240 140 3350 140 {}
N 3240 260 3350 260 {}
N 3130 200 3200 200 {}
N 3240 200 3420 200 {}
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -460 0 0 {name=MP1
W=0.64
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 -340 0 0 {name=MN1
W=0.42
L=0.15
nf=1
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
W=0.64
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 -340 0 0 {name=MN2
W=0.42
L=0.15
nf=1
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
C {devices/lab_wire.sym} 1400 400 3 0 {name=l33 lab=mfp}
C {devices/lab_wire.sym} 1400 640 3 0 {name=l34 lab=mfn}
C {devices/lab_wire.sym} 1040 100 0 0 {name=l35 lab=ma}
C {devices/lab_wire.sym} 1600 100 0 0 {name=l36 lab=mb}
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
C {devices/lab_wire.sym} 2870 500 3 0 {name=l54 lab=sfp}
C {devices/lab_wire.sym} 2870 740 3 0 {name=l55 lab=sfn}
C {devices/lab_wire.sym} 2510 200 0 0 {name=l56 lab=sa}
C {devices/lab_wire.sym} 3070 200 0 0 {name=l57 lab=sb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3220 140 0 0 {name=MP12
W=1.00
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3220 260 0 0 {name=MN12
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3240 80 0 0 {name=l58 lab=VPWR}
C {devices/lab_pin.sym} 3240 320 0 0 {name=l59 lab=VGND}
C {devices/lab_pin.sym} 3350 140 0 1 {name=l60 lab=VPB}
C {devices/lab_pin.sym} 3350 260 0 1 {name=l61 lab=VNB}
C {devices/opin.sym} 3420 200 0 0 {name=l62 lab=Q}
C {devices/iopin.sym} -300 -160 0 1 {name=l63 lab=VGND}
C {devices/iopin.sym} -300 -120 0 1 {name=l64 lab=VNB}
C {devices/iopin.sym} -300 -80 0 1 {name=l65 lab=VPB}
C {devices/iopin.sym} -300 -40 0 1 {name=l66 lab=VPWR}
