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
N 1620 340 1620 400 {}
N 1620 400 1620 460 {}
N 1580 370 1580 400 {}
N 1580 400 1580 430 {}
N 1580 280 1580 310 {}
N 1580 490 1580 520 {}
N 1470 340 1580 340 {}
N 1470 460 1580 460 {}
N 1020 400 1020 420 {}
N 1260 400 1260 420 {}
N 1020 400 1260 400 {}
N 1020 480 1020 500 {}
N 1020 500 1260 500 {}
N 1260 480 1260 500 {}
N 1060 450 1080 450 {}
N 1200 450 1220 450 {}
N 910 450 1020 450 {}
N 1260 450 1370 450 {}
N 600 100 840 100 {}
N 840 100 1420 100 {}
N 840 100 840 500 {}
N 840 500 1020 500 {}
N 1260 400 1580 400 {}
N 1460 100 1660 100 {}
N 1660 100 1660 400 {}
N 1620 400 1660 400 {}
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
N 3090 440 3090 500 {}
N 3090 500 3090 560 {}
N 3050 470 3050 500 {}
N 3050 500 3050 530 {}
N 3050 380 3050 410 {}
N 3050 590 3050 620 {}
N 2940 440 3050 440 {}
N 2940 560 3050 560 {}
N 2490 500 2490 520 {}
N 2730 500 2730 520 {}
N 2490 500 2730 500 {}
N 2490 580 2490 600 {}
N 2490 600 2730 600 {}
N 2730 580 2730 600 {}
N 2530 550 2550 550 {}
N 2670 550 2690 550 {}
N 2380 550 2490 550 {}
N 2730 550 2840 550 {}
N 2070 200 2310 200 {}
N 2310 200 2890 200 {}
N 2310 200 2310 600 {}
N 2310 600 2490 600 {}
N 2730 500 3050 500 {}
N 2930 200 3130 200 {}
N 3130 200 3130 500 {}
N 3090 500 3130 500 {}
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
W=0.55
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
C {sky130_fd_pr/pfet_01v8.sym} 1600 340 0 1 {name=MP6
W=0.64
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1600 460 0 1 {name=MN6
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 280 0 0 {name=l25 lab=VPWR}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l26 lab=VGND}
C {devices/lab_pin.sym} 1470 340 0 0 {name=l27 lab=VPB}
C {devices/lab_pin.sym} 1470 460 0 0 {name=l28 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1040 450 2 0 {name=MN7
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 450 0 0 {name=MP7
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 450 0 1 {name=l29 lab=clkp}
C {devices/lab_pin.sym} 1200 450 0 0 {name=l30 lab=clkn}
C {devices/lab_pin.sym} 910 450 0 0 {name=l31 lab=VNB}
C {devices/lab_pin.sym} 1370 450 0 1 {name=l32 lab=VPB}
C {devices/lab_wire.sym} 1040 100 0 0 {name=l33 lab=ma}
C {devices/lab_wire.sym} 1600 100 0 0 {name=l34 lab=mb}
C {devices/lab_wire.sym} 1380 400 0 0 {name=l35 lab=mc}
C {devices/lab_wire.sym} 200 0 0 0 {name=l36 lab=dn}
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
C {devices/lab_pin.sym} 1890 150 0 1 {name=l37 lab=clkp}
C {devices/lab_pin.sym} 2010 150 0 0 {name=l38 lab=clkn}
C {devices/lab_pin.sym} 1720 150 0 0 {name=l39 lab=VNB}
C {devices/lab_pin.sym} 2180 150 0 1 {name=l40 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 2910 140 0 0 {name=MP9
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2910 260 0 0 {name=MN9
W=0.55
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2930 80 0 0 {name=l41 lab=VPWR}
C {devices/lab_pin.sym} 2930 320 0 0 {name=l42 lab=VGND}
C {devices/lab_pin.sym} 3040 140 0 1 {name=l43 lab=VPB}
C {devices/lab_pin.sym} 3040 260 0 1 {name=l44 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 3070 440 0 1 {name=MP10
W=0.64
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3070 560 0 1 {name=MN10
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3050 380 0 0 {name=l45 lab=VPWR}
C {devices/lab_pin.sym} 3050 620 0 0 {name=l46 lab=VGND}
C {devices/lab_pin.sym} 2940 440 0 0 {name=l47 lab=VPB}
C {devices/lab_pin.sym} 2940 560 0 0 {name=l48 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2510 550 2 0 {name=MN11
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2710 550 0 0 {name=MP11
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2550 550 0 1 {name=l49 lab=clkn}
C {devices/lab_pin.sym} 2670 550 0 0 {name=l50 lab=clkp}
C {devices/lab_pin.sym} 2380 550 0 0 {name=l51 lab=VNB}
C {devices/lab_pin.sym} 2840 550 0 1 {name=l52 lab=VPB}
C {devices/lab_wire.sym} 2510 200 0 0 {name=l53 lab=sa}
C {devices/lab_wire.sym} 3070 200 0 0 {name=l54 lab=sb}
C {devices/lab_wire.sym} 2850 500 0 0 {name=l55 lab=sc}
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
C {devices/lab_pin.sym} 3240 80 0 0 {name=l56 lab=VPWR}
C {devices/lab_pin.sym} 3240 320 0 0 {name=l57 lab=VGND}
C {devices/lab_pin.sym} 3350 140 0 1 {name=l58 lab=VPB}
C {devices/lab_pin.sym} 3350 260 0 1 {name=l59 lab=VNB}
C {devices/opin.sym} 3420 200 0 0 {name=l60 lab=Q}
C {devices/iopin.sym} -300 -160 0 1 {name=l61 lab=VGND}
C {devices/iopin.sym} -300 -120 0 1 {name=l62 lab=VNB}
C {devices/iopin.sym} -300 -80 0 1 {name=l63 lab=VPB}
C {devices/iopin.sym} -300 -40 0 1 {name=l64 lab=VPWR}
