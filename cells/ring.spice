* Ring oscillator
.subckt ring vdd vss vctrl band0 band1 band2 nbias vhold ph_s ph_d ph_o

* copy the bias unit into a replica of the floor
Xrs rp nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4  $ four bias units, 40 uA charges the 10 pF quickly in the preset
Xrp rp rp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4  $ diode of the 1:1 mirror
Xrq nbr rp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4  $ copy into the replica
Xrd nbr nbr rs vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8  $ eight floor units at the floor's current density
Xrr1 rs vss vss sky130_fd_pr__res_high_po_0p35 l=11.5  $ four units a strip, as in the floor
Xrr2 rs vss vss sky130_fd_pr__res_high_po_0p35 l=11.5  $ four units a strip, as in the floor
Cwr nbr vss 10f  $ wire-load estimate

* filter the floor gate
Xrf1 nbr nbm vss sky130_fd_pr__res_high_po_0p35 l=448  $ about 0.5 MOhm
Xrf2 nbm nbf vss sky130_fd_pr__res_high_po_0p35 l=448  $ about 0.5 MOhm, pole near 16 kHz with Xcf
Xcf nbf vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29 m=6  $ about 10 pF
Cwf nbf vss 10f  $ wire-load estimate

* bypass the filter while vhold is high
* A bare nfet from nbr (about 1 V) has too little gate drive to charge 10 pF within the preset,
* so a transmission gate of lvt devices does it. Both devices see reverse gate drive when off.
Xhp vholdb vhold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic only
Xhn vholdb vhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic only
Xpre nbr vhold nbf vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ l=0.5 for little subthreshold leakage at 125 C
Xprp nbr vholdb nbf vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ carries the charge where the nfet runs out of drive

* control voltage to current
Xmv ni vctrl nr vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4  $ lvt turns on inside the vctrl range, wide so that Xrv sets the slope
Xrv nr vss vss sky130_fd_pr__res_high_po_0p69 l=5  $ about 2.8 kOhm, sets Kvco, high enough at ss_hot

* floor current, degenerated
Xmoff ni nbf fs vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20  $ 20 units, ten bias units of current, long L for flicker
Xrof1 fs vss vss sky130_fd_pr__res_high_po_0p35 l=11.5  $ five strips, about 0.24 V
Xrof2 fs vss vss sky130_fd_pr__res_high_po_0p35 l=11.5  $ strip 2
Xrof3 fs vss vss sky130_fd_pr__res_high_po_0p35 l=11.5  $ strip 3
Xrof4 fs vss vss sky130_fd_pr__res_high_po_0p35 l=11.5  $ strip 4
Xrof5 fs vss vss sky130_fd_pr__res_high_po_0p35 l=11.5  $ strip 5

* starving references
Xmpd ni ni vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8  $ large area against flicker, lvt keeps ni near 0.9 V
Xmpc nn ni vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8  $ copy of the reference for the pull-down side
Xmnd nn nn dn vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=8  $ reference diode of the pull-down starving
Xrnd dn vss vss sky130_fd_pr__res_high_po_2p85 l=10.6  $ about 0.2 V, the nfet diode's flicker set the noise without it
Cwi ni vss 20f  $ wire-load estimate, three stages
Cwn nn vss 20f  $ wire-load estimate, three stages

* stage 1
Xsp1 sp1 ni vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=24  $ 3:1 mirror of Xmpd, stage current about 0.5 mA
Xip1 n2 n1 sp1 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ P/N 3 for a trip point near mid-rail
Xin1 n2 n1 sn1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ a third of the pfet width
Xsn1 sn1 nn dn1 vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=24  $ 3:1 mirror of Xmnd
Xrsn1 dn1 vss vss sky130_fd_pr__res_high_po_2p85 l=3.53  $ a third of Xrnd for the 3:1 ratio
Cw1 n2 vss 15f  $ wire-load estimate
Xcx1 n2 vss sky130_fd_pr__cap_mim_m3_1 w=3.71 l=3.71  $ fixed load, holds the top band near 1.4 GHz and the band steps near 10 %

* stage 2
Xsp2 sp2 ni vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=24  $ 3:1 mirror of Xmpd, stage current about 0.5 mA
Xip2 n3 n2 sp2 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ P/N 3 for a trip point near mid-rail
Xin2 n3 n2 sn2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ a third of the pfet width
Xsn2 sn2 nn dn2 vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=24  $ 3:1 mirror of Xmnd
Xrsn2 dn2 vss vss sky130_fd_pr__res_high_po_2p85 l=3.53  $ a third of Xrnd for the 3:1 ratio
Cw2 n3 vss 15f  $ wire-load estimate
Xcx2 n3 vss sky130_fd_pr__cap_mim_m3_1 w=3.71 l=3.71  $ fixed load, holds the top band near 1.4 GHz and the band steps near 10 %

* stage 3
Xsp3 sp3 ni vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=24  $ 3:1 mirror of Xmpd, stage current about 0.5 mA
Xip3 n1 n3 sp3 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ P/N 3 for a trip point near mid-rail
Xin3 n1 n3 sn3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ a third of the pfet width
Xsn3 sn3 nn dn3 vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=24  $ 3:1 mirror of Xmnd
Xrsn3 dn3 vss vss sky130_fd_pr__res_high_po_2p85 l=3.53  $ a third of Xrnd for the 3:1 ratio
Cw3 n1 vss 15f  $ wire-load estimate
Xcx3 n1 vss sky130_fd_pr__cap_mim_m3_1 w=3.71 l=3.71  $ fixed load, holds the top band near 1.4 GHz and the band steps near 10 %

* band capacitors, on when band < k
* A bleeder across each capacitor sets the plate of an off capacitor to the node's mean.
* Left floating, the plate settles over microseconds as the ring runs and moves the
* period by a few hundred ppm.
Xc11 n1 x11 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05  $ step 1, graded for 10% steps
Xsw11 x11 on1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ R*C under 10 ps, small off capacitance
Xbl11 n1 x11 vss sky130_fd_pr__res_xhigh_po_0p35 l=20  $ bleeder, about 115 kOhm, 13 times the cap's impedance at 1 GHz, short for little body capacitance
Xc12 n1 x12 sky130_fd_pr__cap_mim_m3_1 w=2.89 l=2.89  $ step 2, graded for 10% steps
Xsw12 x12 on2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ R*C under 10 ps, small off capacitance
Xbl12 n1 x12 vss sky130_fd_pr__res_xhigh_po_0p35 l=20  $ bleeder, about 115 kOhm, 13 times the cap's impedance at 1 GHz, short for little body capacitance
Xc13 n1 x13 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74  $ step 3, graded for 10% steps
Xsw13 x13 on3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ R*C under 10 ps, small off capacitance
Xbl13 n1 x13 vss sky130_fd_pr__res_xhigh_po_0p35 l=20  $ bleeder, about 115 kOhm, 13 times the cap's impedance at 1 GHz, short for little body capacitance
Xc14 n1 x14 sky130_fd_pr__cap_mim_m3_1 w=2.61 l=2.61  $ step 4, graded for 10% steps
Xsw14 x14 on4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ R*C under 10 ps, small off capacitance
Xbl14 n1 x14 vss sky130_fd_pr__res_xhigh_po_0p35 l=20  $ bleeder, about 115 kOhm, 13 times the cap's impedance at 1 GHz, short for little body capacitance
Xc15 n1 x15 sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47  $ step 5, graded for 10% steps
Xsw15 x15 on5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ R*C under 10 ps, small off capacitance
Xbl15 n1 x15 vss sky130_fd_pr__res_xhigh_po_0p35 l=20  $ bleeder, about 115 kOhm, 13 times the cap's impedance at 1 GHz, short for little body capacitance
Xc16 n1 x16 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35  $ step 6, graded for 10% steps
Xsw16 x16 on6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ R*C under 10 ps, small off capacitance
Xbl16 n1 x16 vss sky130_fd_pr__res_xhigh_po_0p35 l=20  $ bleeder, about 115 kOhm, 13 times the cap's impedance at 1 GHz, short for little body capacitance
Xc17 n1 x17 sky130_fd_pr__cap_mim_m3_1 w=2.23 l=2.23  $ step 7, graded for 10% steps
Xsw17 x17 on7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ R*C under 10 ps, small off capacitance
Xbl17 n1 x17 vss sky130_fd_pr__res_xhigh_po_0p35 l=20  $ bleeder, about 115 kOhm, 13 times the cap's impedance at 1 GHz, short for little body capacitance

Xc21 n2 x21 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05  $ step 1, graded for 10% steps
Xsw21 x21 on1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ R*C under 10 ps, small off capacitance
Xbl21 n2 x21 vss sky130_fd_pr__res_xhigh_po_0p35 l=20  $ bleeder, about 115 kOhm, 13 times the cap's impedance at 1 GHz, short for little body capacitance
Xc22 n2 x22 sky130_fd_pr__cap_mim_m3_1 w=2.89 l=2.89  $ step 2, graded for 10% steps
Xsw22 x22 on2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ R*C under 10 ps, small off capacitance
Xbl22 n2 x22 vss sky130_fd_pr__res_xhigh_po_0p35 l=20  $ bleeder, about 115 kOhm, 13 times the cap's impedance at 1 GHz, short for little body capacitance
Xc23 n2 x23 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74  $ step 3, graded for 10% steps
Xsw23 x23 on3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ R*C under 10 ps, small off capacitance
Xbl23 n2 x23 vss sky130_fd_pr__res_xhigh_po_0p35 l=20  $ bleeder, about 115 kOhm, 13 times the cap's impedance at 1 GHz, short for little body capacitance
Xc24 n2 x24 sky130_fd_pr__cap_mim_m3_1 w=2.61 l=2.61  $ step 4, graded for 10% steps
Xsw24 x24 on4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ R*C under 10 ps, small off capacitance
Xbl24 n2 x24 vss sky130_fd_pr__res_xhigh_po_0p35 l=20  $ bleeder, about 115 kOhm, 13 times the cap's impedance at 1 GHz, short for little body capacitance
Xc25 n2 x25 sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47  $ step 5, graded for 10% steps
Xsw25 x25 on5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ R*C under 10 ps, small off capacitance
Xbl25 n2 x25 vss sky130_fd_pr__res_xhigh_po_0p35 l=20  $ bleeder, about 115 kOhm, 13 times the cap's impedance at 1 GHz, short for little body capacitance
Xc26 n2 x26 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35  $ step 6, graded for 10% steps
Xsw26 x26 on6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ R*C under 10 ps, small off capacitance
Xbl26 n2 x26 vss sky130_fd_pr__res_xhigh_po_0p35 l=20  $ bleeder, about 115 kOhm, 13 times the cap's impedance at 1 GHz, short for little body capacitance
Xc27 n2 x27 sky130_fd_pr__cap_mim_m3_1 w=2.23 l=2.23  $ step 7, graded for 10% steps
Xsw27 x27 on7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ R*C under 10 ps, small off capacitance
Xbl27 n2 x27 vss sky130_fd_pr__res_xhigh_po_0p35 l=20  $ bleeder, about 115 kOhm, 13 times the cap's impedance at 1 GHz, short for little body capacitance

Xc31 n3 x31 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05  $ step 1, graded for 10% steps
Xsw31 x31 on1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ R*C under 10 ps, small off capacitance
Xbl31 n3 x31 vss sky130_fd_pr__res_xhigh_po_0p35 l=20  $ bleeder, about 115 kOhm, 13 times the cap's impedance at 1 GHz, short for little body capacitance
Xc32 n3 x32 sky130_fd_pr__cap_mim_m3_1 w=2.89 l=2.89  $ step 2, graded for 10% steps
Xsw32 x32 on2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ R*C under 10 ps, small off capacitance
Xbl32 n3 x32 vss sky130_fd_pr__res_xhigh_po_0p35 l=20  $ bleeder, about 115 kOhm, 13 times the cap's impedance at 1 GHz, short for little body capacitance
Xc33 n3 x33 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74  $ step 3, graded for 10% steps
Xsw33 x33 on3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ R*C under 10 ps, small off capacitance
Xbl33 n3 x33 vss sky130_fd_pr__res_xhigh_po_0p35 l=20  $ bleeder, about 115 kOhm, 13 times the cap's impedance at 1 GHz, short for little body capacitance
Xc34 n3 x34 sky130_fd_pr__cap_mim_m3_1 w=2.61 l=2.61  $ step 4, graded for 10% steps
Xsw34 x34 on4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ R*C under 10 ps, small off capacitance
Xbl34 n3 x34 vss sky130_fd_pr__res_xhigh_po_0p35 l=20  $ bleeder, about 115 kOhm, 13 times the cap's impedance at 1 GHz, short for little body capacitance
Xc35 n3 x35 sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47  $ step 5, graded for 10% steps
Xsw35 x35 on5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ R*C under 10 ps, small off capacitance
Xbl35 n3 x35 vss sky130_fd_pr__res_xhigh_po_0p35 l=20  $ bleeder, about 115 kOhm, 13 times the cap's impedance at 1 GHz, short for little body capacitance
Xc36 n3 x36 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35  $ step 6, graded for 10% steps
Xsw36 x36 on6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ R*C under 10 ps, small off capacitance
Xbl36 n3 x36 vss sky130_fd_pr__res_xhigh_po_0p35 l=20  $ bleeder, about 115 kOhm, 13 times the cap's impedance at 1 GHz, short for little body capacitance
Xc37 n3 x37 sky130_fd_pr__cap_mim_m3_1 w=2.23 l=2.23  $ step 7, graded for 10% steps
Xsw37 x37 on7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ R*C under 10 ps, small off capacitance
Xbl37 n3 x37 vss sky130_fd_pr__res_xhigh_po_0p35 l=20  $ bleeder, about 115 kOhm, 13 times the cap's impedance at 1 GHz, short for little body capacitance

* band decoder
Xd1a d1x band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xd1b d1y band1 d1x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xd1c on1 band2 d1y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xd1d on1 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xd1e on1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xd1f on1 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xd2a d2x band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xd2b on2 band2 d2x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xd2c on2 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xd2d on2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xd3a d3x band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xd3b d3x band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xd3c on3 band2 d3x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xd3d on3 band0 d3y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xd3e d3y band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xd3f on3 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xd4a on4 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xd4b on4 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xd5a on5 band0 d5x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xd5b d5x band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xd5c on5 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xd5d on5 band0 d5y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xd5e on5 band1 d5y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xd5f d5y band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xd6a on6 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xd6b on6 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xd6c on6 band1 d6x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xd6d d6x band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xd7a on7 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xd7b on7 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xd7c on7 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xd7d on7 band0 d7x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xd7e d7x band1 d7y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xd7f d7y band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size

* equal first buffer stage on every ring node
Xbp1 b1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives the ph_s switches before mid-swing
Xbn1 b1 n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same input load on each node
Xbp2 b2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ lower trip point than the other nodes, centres the duty at clk_out
Xbn2 b2 n2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same total width as the other nodes, so about the same load
Xbp3 b3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives the ph_s switches before mid-swing
Xbn3 b3 n3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same input load on each node

* ph_d and ph_o drivers
Xdp ph_d b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two inv_1 inputs and wire
Xdn ph_d b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half the pfet width for equal edges
Xop ph_o b2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ one inv_4 input and wire
Xon ph_o b2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ half the pfet width for equal edges
Cwd ph_d vss 10f  $ wire-load estimate, two fanouts
Cwo ph_o vss 5f  $ wire-load estimate

* ph_s slew current from nbias
Xsb pb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4  $ 4 bias units
Xsbd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ diode of the pull-up source
Xsbc nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ copy for the pull-down source
Xsbn nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode of the pull-down source

* ph_s slew-limited driver
Xscp tp pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16  $ 16x mirror, slope set by I over the sampler load
Xssp ph_s b3 tp vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ switch drop small against the source
Xssn ph_s b3 tn vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ switch drop small against the source
Xscn tn nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16  $ 16x mirror, equal to the pull-up current
Cws ph_s vss 5f  $ wire-load estimate
.ends ring
