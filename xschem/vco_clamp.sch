v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {vco_clamp: floating offset across P and N} -120 -760 0 0 0.4 0.4 {}
T {source, 20 units from VBP, 0.5 mA} 340 -700 0 0 0.3 0.3 {}
T {offset path, 0.65 to 1 kohm} 340 -460 0 0 0.3 0.3 {}
T {sink, 20 units from VBN/VBNC} 340 -220 0 0 0.3 0.3 {}
T {The 0.5 mA enters at P and leaves at N, so it crosses
R1, M3 and R2 together with any disturbance. The latched
core pushes half the Gm1 tail, about 0.28 mA at code 7,
so the offset keeps 0.22 mA x 0.65 kohm or more.} 560 -760 0 0 0.2 0.2 {}
T {Native switches: with the gate at VDD they conduct
from 0.6 to 1.3 V at ss_cold, where an LVT gate
has no overdrive left} 560 -600 0 0 0.2 0.2 {}
T {nf=2 puts the small shared drain on P} 440 -580 0 0 0.2 0.2 {}
T {W=4 keeps the head resistance small,
280 ohm each} 440 -420 0 0 0.2 0.2 {}
T {250 to 470 ohm over corners,
counted in the offset} 440 -350 0 0 0.2 0.2 {}
T {N is the low node, so an LVT switch
keeps enough overdrive here} 440 -200 0 0 0.2 0.2 {}
T {VBP at VDD and VBNC low in power-down:
no current although CLAMP stays high} 440 -40 0 0 0.2 0.2 {}
C {devices/iopin.sym} -100 -640 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 -600 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -100 -560 0 0 {name=p3 lab=P}
C {devices/iopin.sym} -100 -520 0 0 {name=p4 lab=N}
C {devices/iopin.sym} -100 -480 0 0 {name=p5 lab=CLAMP}
C {devices/iopin.sym} -100 -440 0 0 {name=p6 lab=VBN}
C {devices/iopin.sym} -100 -400 0 0 {name=p7 lab=VBNC}
C {devices/iopin.sym} -100 -360 0 0 {name=p8 lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 400 -640 0 0 {name=M1
W=8
L=0.5
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -640 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 420 -610 0 1 {name=l3 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 420 -640 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 -540 0 0 {name=M2
W=10
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l5 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 380 -540 0 0 {name=l6 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 420 -510 0 1 {name=l7 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 420 -540 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -420 0 0 {name=R1
W=4
L=2.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -450 0 1 {name=l9 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 400 -390 0 1 {name=l10 sig_type=std_logic lab=RA}
C {devices/lab_pin.sym} 380 -420 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 -330 0 0 {name=M3
W=10
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -360 0 1 {name=l12 sig_type=std_logic lab=RA}
C {devices/lab_pin.sym} 380 -330 0 0 {name=l13 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l14 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -240 2 0 {name=R2
W=4
L=2.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -270 0 1 {name=l16 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 400 -210 0 1 {name=l17 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 420 -240 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -150 0 0 {name=M4
W=10
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l19 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l20 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l21 sig_type=std_logic lab=SINK}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=M5
W=4
L=0.5
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l23 sig_type=std_logic lab=SINK}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l24 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 420 -10 0 1 {name=l25 sig_type=std_logic lab=SMID}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 70 0 0 {name=M6
W=4
L=0.5
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 40 0 1 {name=l27 sig_type=std_logic lab=SMID}
C {devices/lab_pin.sym} 380 70 0 0 {name=l28 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 420 100 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 70 0 1 {name=l30 sig_type=std_logic lab=VSS}
