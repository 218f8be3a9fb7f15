v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cross-coupled pair, lvt for headroom over the tail at 1.62 V} -200 -220 0 0 0.3 0.3 {}
T {30/0.15: loop gain above 2.5 at 0.55 mA per side, small drain junctions on the tank} -200 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 0 0 0 {name=M1
L=0.15
W=30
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 1 {name=M2
L=0.15
W=30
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
C {devices/lab_pin.sym} -80 -30 0 1 {name=l1 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} -120 0 0 0 {name=l2 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} -80 30 0 1 {name=l3 sig_type=std_logic lab=TAIL3}
C {devices/lab_pin.sym} -80 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 -30 0 0 {name=l5 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 120 0 0 1 {name=l6 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 80 30 0 0 {name=l7 sig_type=std_logic lab=TAIL3}
C {devices/lab_pin.sym} 80 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -300 -120 0 0 {name=p1 lab=TP}
C {devices/iopin.sym} -300 -100 0 0 {name=p2 lab=TN}
C {devices/iopin.sym} -300 -80 0 0 {name=p3 lab=TAIL3}
C {devices/iopin.sym} -300 -60 0 0 {name=p4 lab=VSS}
