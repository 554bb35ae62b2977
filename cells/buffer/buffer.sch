v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by buffer.py from its device table, so edit that script.} -200 -80 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} -200 20 0 0 {name=p1 lab=inn}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=outp}
C {devices/opin.sym} -200 60 0 0 {name=p3 lab=outn}
C {devices/ipin.sym} -200 80 0 0 {name=p4 lab=vcm}
C {devices/iopin.sym} -200 100 0 0 {name=p5 lab=ib}
C {devices/iopin.sym} -200 120 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 140 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPB W=32 L=2 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l_MPB_D sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 0 0 1 {name=l_MPB_G sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_MPB_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l_MPB_B sig_type=std_logic lab=vdd}
T {ib diode, long for the match of the fixed load share it feeds} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 120 0 0 {name=MPM W=32 L=2 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 0 {name=l_MPM_D sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} -20 120 0 1 {name=l_MPM_G sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 90 0 0 {name=l_MPM_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 120 0 0 {name=l_MPM_B sig_type=std_logic lab=vdd}
T {copies ib into the NMOS diode} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MNB W=16 L=1 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l_MNB_D sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} -20 240 0 1 {name=l_MNB_G sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 20 270 0 0 {name=l_MNB_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 240 0 0 {name=l_MNB_B sig_type=std_logic lab=vss}
T {NMOS diode, 10 uA, wide for tails under 0.12 V saturation at ff and 125 C} 60 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MNTA W=32 L=1 nf=8 mult=1 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l_MNTA_D sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} -20 360 0 1 {name=l_MNTA_G sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 20 390 0 0 {name=l_MNTA_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 360 0 0 {name=l_MNTA_B sig_type=std_logic lab=vss}
T {input pair tail, 20 uA} 60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNTB W=32 L=1 nf=8 mult=1 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l_MNTB_D sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} -20 480 0 1 {name=l_MNTB_G sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 20 510 0 0 {name=l_MNTB_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 480 0 0 {name=l_MNTB_B sig_type=std_logic lab=vss}
T {feedback pair tail, equal to the input tail} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RDA1 W=0.35 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l_RDA1_P sig_type=std_logic lab=ta1}
C {devices/lab_pin.sym} 0 630 0 0 {name=l_RDA1_M sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} -20 600 0 1 {name=l_RDA1_B sig_type=std_logic lab=vss}
T {source degeneration, 10 uA drops 120 mV} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 720 0 0 {name=RDA2 W=0.35 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 690 0 0 {name=l_RDA2_P sig_type=std_logic lab=ta2}
C {devices/lab_pin.sym} 0 750 0 0 {name=l_RDA2_M sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} -20 720 0 1 {name=l_RDA2_B sig_type=std_logic lab=vss}
T {source degeneration, same as RDA1 so the gain is set by resistor match} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 840 0 0 {name=RDB1 W=0.35 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 810 0 0 {name=l_RDB1_P sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l_RDB1_M sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} -20 840 0 1 {name=l_RDB1_B sig_type=std_logic lab=vss}
T {source degeneration, same as RDA1 so the gain is set by resistor match} 60 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 960 0 0 {name=RDB2 W=0.35 L=11.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 930 0 0 {name=l_RDB2_P sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 0 990 0 0 {name=l_RDB2_M sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} -20 960 0 1 {name=l_RDB2_B sig_type=std_logic lab=vss}
T {source degeneration, same as RDA1 so the gain is set by resistor match} 60 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1080 0 0 {name=MN1 W=16 L=0.5 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l_MN1_D sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} -20 1080 0 1 {name=l_MN1_G sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 1110 0 0 {name=l_MN1_S sig_type=std_logic lab=ta1}
C {devices/lab_pin.sym} 20 1080 0 0 {name=l_MN1_B sig_type=std_logic lab=vss}
T {input pair, wide and short for Vgs under 0.6 V at ss, about 23 fF on node B} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MN2 W=16 L=0.5 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l_MN2_D sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} -20 1200 0 1 {name=l_MN2_G sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l_MN2_S sig_type=std_logic lab=ta2}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l_MN2_B sig_type=std_logic lab=vss}
T {input pair} 60 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1320 0 0 {name=MN3 W=16 L=0.5 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l_MN3_D sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} -20 1320 0 1 {name=l_MN3_G sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l_MN3_S sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l_MN3_B sig_type=std_logic lab=vss}
T {feedback pair, copy of the input pair so gain is set by matching} 60 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MN4 W=16 L=0.5 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l_MN4_D sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 380 0 0 1 {name=l_MN4_G sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l_MN4_S sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 420 0 0 0 {name=l_MN4_B sig_type=std_logic lab=vss}
T {feedback pair} 460 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 120 0 0 {name=MPL1 W=16 L=2 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 150 0 0 {name=l_MPL1_D sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 380 120 0 1 {name=l_MPL1_G sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 420 90 0 0 {name=l_MPL1_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 120 0 0 {name=l_MPL1_B sig_type=std_logic lab=vdd}
T {fixed quarter of the load, 5 uA, under the input pair share so a low output recovers; long for matching} 460 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 240 0 0 {name=MPL2 W=16 L=2 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l_MPL2_D sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 380 240 0 1 {name=l_MPL2_G sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 420 210 0 0 {name=l_MPL2_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 240 0 0 {name=l_MPL2_B sig_type=std_logic lab=vdd}
T {fixed quarter of the load} 460 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 360 0 0 {name=MPC1 W=18 L=2 nf=2 mult=1 ad=2.61 as=5.22 pd=18.58 ps=37.16 nrd=0.0161 nrs=0.0161 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 390 0 0 {name=l_MPC1_D sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 380 360 0 1 {name=l_MPC1_G sig_type=std_logic lab=cy}
C {devices/lab_pin.sym} 420 330 0 0 {name=l_MPC1_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 360 0 0 {name=l_MPC1_B sig_type=std_logic lab=vdd}
T {common-mode controlled share, 15 uA, long for matching and low flicker noise, 0.1 V above saturation at ff and 125 C} 460 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 480 0 0 {name=MPC2 W=18 L=2 nf=2 mult=1 ad=2.61 as=5.22 pd=18.58 ps=37.16 nrd=0.0161 nrs=0.0161 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 510 0 0 {name=l_MPC2_D sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 380 480 0 1 {name=l_MPC2_G sig_type=std_logic lab=cy}
C {devices/lab_pin.sym} 420 450 0 0 {name=l_MPC2_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 480 0 0 {name=l_MPC2_B sig_type=std_logic lab=vdd}
T {common-mode controlled share, 15 uA} 460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNTC W=16 L=1 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l_MNTC_D sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 380 600 0 1 {name=l_MNTC_G sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 420 630 0 0 {name=l_MNTC_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l_MNTC_B sig_type=std_logic lab=vss}
T {sense pair tail, 10 uA} 460 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 720 0 0 {name=MNTD W=16 L=1 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 690 0 0 {name=l_MNTD_D sig_type=std_logic lab=td}
C {devices/lab_pin.sym} 380 720 0 1 {name=l_MNTD_G sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 420 750 0 0 {name=l_MNTD_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 720 0 0 {name=l_MNTD_B sig_type=std_logic lab=vss}
T {sense pair tail, 10 uA} 460 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 840 0 0 {name=MN5 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 810 0 0 {name=l_MN5_D sig_type=std_logic lab=cy}
C {devices/lab_pin.sym} 380 840 0 1 {name=l_MN5_G sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 420 870 0 0 {name=l_MN5_S sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 420 840 0 0 {name=l_MN5_B sig_type=std_logic lab=vss}
T {long for a common-mode loop gain near that of the differential loop} 460 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 960 0 0 {name=MN6 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 0 {name=l_MN6_D sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 380 960 0 1 {name=l_MN6_G sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 420 990 0 0 {name=l_MN6_S sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 420 960 0 0 {name=l_MN6_B sig_type=std_logic lab=vss}
T {sense pair, reference side} 460 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1080 0 0 {name=MN7 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1050 0 0 {name=l_MN7_D sig_type=std_logic lab=cy}
C {devices/lab_pin.sym} 380 1080 0 1 {name=l_MN7_G sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 420 1110 0 0 {name=l_MN7_S sig_type=std_logic lab=td}
C {devices/lab_pin.sym} 420 1080 0 0 {name=l_MN7_B sig_type=std_logic lab=vss}
T {sense pair} 460 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1200 0 0 {name=MN8 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l_MN8_D sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 380 1200 0 1 {name=l_MN8_G sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l_MN8_S sig_type=std_logic lab=td}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l_MN8_B sig_type=std_logic lab=vss}
T {sense pair, reference side} 460 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1320 0 0 {name=MPY W=12 L=2 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1350 0 0 {name=l_MPY_D sig_type=std_logic lab=cy}
C {devices/lab_pin.sym} 380 1320 0 1 {name=l_MPY_G sig_type=std_logic lab=cy}
C {devices/lab_pin.sym} 420 1290 0 0 {name=l_MPY_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1320 0 0 {name=l_MPY_B sig_type=std_logic lab=vdd}
T {control diode, 10 uA} 460 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MPZ W=12 L=2 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l_MPZ_D sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 780 0 0 1 {name=l_MPZ_G sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l_MPZ_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l_MPZ_B sig_type=std_logic lab=vdd}
T {dummy diode balancing the sense pairs} 860 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 120 0 0 {name=MPO1 W=16 L=0.5 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 150 0 0 {name=l_MPO1_D sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 780 120 0 1 {name=l_MPO1_G sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 820 90 0 0 {name=l_MPO1_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 120 0 0 {name=l_MPO1_B sig_type=std_logic lab=vdd}
T {50 uA, gm near 0.45 mS puts the load pole above 2 GBW} 860 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 240 0 0 {name=MPO2 W=16 L=0.5 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l_MPO2_D sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 780 240 0 1 {name=l_MPO2_G sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 820 210 0 0 {name=l_MPO2_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 240 0 0 {name=l_MPO2_B sig_type=std_logic lab=vdd}
T {output device} 860 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 360 0 0 {name=MNO1 W=80 L=1 nf=20 mult=1 ad=11.6 as=12.76 pd=85.8 ps=94.38 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l_MNO1_D sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 780 360 0 1 {name=l_MNO1_G sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 820 390 0 0 {name=l_MNO1_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 360 0 0 {name=l_MNO1_B sig_type=std_logic lab=vss}
T {output sink, 50 uA} 860 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=MNO2 W=80 L=1 nf=20 mult=1 ad=11.6 as=12.76 pd=85.8 ps=94.38 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 450 0 0 {name=l_MNO2_D sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 780 480 0 1 {name=l_MNO2_G sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 820 510 0 0 {name=l_MNO2_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 480 0 0 {name=l_MNO2_B sig_type=std_logic lab=vss}
T {output sink, 50 uA} 860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=RZ1 W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 570 0 0 {name=l_RZ1_P sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 800 630 0 0 {name=l_RZ1_M sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 780 600 0 1 {name=l_RZ1_B sig_type=std_logic lab=vss}
T {about 3.5 kohm, moves the Miller zero into the left half plane} 860 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 720 0 0 {name=RZ2 W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 690 0 0 {name=l_RZ2_P sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 800 750 0 0 {name=l_RZ2_M sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 780 720 0 1 {name=l_RZ2_B sig_type=std_logic lab=vss}
T {nulling resistor} 860 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 840 0 0 {name=CC1 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 810 0 0 {name=l_CC1_c0 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 800 870 0 0 {name=l_CC1_c1 sig_type=std_logic lab=outp}
T {1 pF holds GBW near 6.5 MHz against the stronger input pairs, bottom plate on the driven output} 860 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 960 0 0 {name=CC2 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 930 0 0 {name=l_CC2_c0 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 800 990 0 0 {name=l_CC2_c1 sig_type=std_logic lab=outn}
T {Miller capacitor} 860 920 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 800 1080 0 0 {name=CW_inp value=2f gnd=0 m=1}
C {devices/lab_pin.sym} 800 1070 0 0 {name=l_CW_inp_p sig_type=std_logic lab=inp}
T {estimated wire load} 860 1040 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 800 1200 0 0 {name=CW_inn value=2f gnd=0 m=1}
C {devices/lab_pin.sym} 800 1190 0 0 {name=l_CW_inn_p sig_type=std_logic lab=inn}
T {estimated wire load} 860 1160 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 800 1320 0 0 {name=CW_outp value=5f gnd=0 m=1}
C {devices/lab_pin.sym} 800 1310 0 0 {name=l_CW_outp_p sig_type=std_logic lab=outp}
T {estimated wire load} 860 1280 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1200 0 0 0 {name=CW_outn value=5f gnd=0 m=1}
C {devices/lab_pin.sym} 1200 -10 0 0 {name=l_CW_outn_p sig_type=std_logic lab=outn}
T {estimated wire load} 1260 -40 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1200 120 0 0 {name=CW_xp value=3f gnd=0 m=1}
C {devices/lab_pin.sym} 1200 110 0 0 {name=l_CW_xp_p sig_type=std_logic lab=xp}
T {estimated wire load} 1260 80 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1200 240 0 0 {name=CW_xn value=3f gnd=0 m=1}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l_CW_xn_p sig_type=std_logic lab=xn}
T {estimated wire load} 1260 200 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1200 360 0 0 {name=CW_cy value=2f gnd=0 m=1}
C {devices/lab_pin.sym} 1200 350 0 0 {name=l_CW_cy_p sig_type=std_logic lab=cy}
T {estimated wire load} 1260 320 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1200 480 0 0 {name=CW_ib value=3f gnd=0 m=1}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l_CW_ib_p sig_type=std_logic lab=ib}
T {estimated wire load} 1260 440 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1200 600 0 0 {name=CW_bn value=5f gnd=0 m=1}
C {devices/lab_pin.sym} 1200 590 0 0 {name=l_CW_bn_p sig_type=std_logic lab=bn}
T {estimated wire load} 1260 560 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1200 720 0 0 {name=CW_vcm value=2f gnd=0 m=1}
C {devices/lab_pin.sym} 1200 710 0 0 {name=l_CW_vcm_p sig_type=std_logic lab=vcm}
T {estimated wire load} 1260 680 0 0 0.2 0.2 {}
