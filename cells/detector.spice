* Sampling phase detector
.subckt detector vdd vss ph_s samp gate nbias nsel0 nsel1 nsel2 vctrl inwin

* derive the sampler clocks with matched delays
xsa_n sa samp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ first stage of the n-gate path
xsa_p sa samp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ first stage of the n-gate path
xsb_n sb vdd samp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ always-on pass, copies the first inverter delay
xsb_p sb vss samp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ always-on pass, copies the first inverter delay
xsp_n sp sa vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ drives both n switches, fast turn-off
xsp_p sp sa vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ drives both n switches
xsn_n sn sb vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ drives both p switches
xsn_p sn sb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ drives both p switches, fast turn-off
csa sa vss 5f  $ wire-load estimate
csb sb vss 5f  $ wire-load estimate
csp sp vss 10f  $ wire-load estimate, two fanouts
csn sn vss 10f  $ wire-load estimate, two fanouts

* sample the ring node
xtm_n ph_s sp vmain vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ low Vt for mid-rail conduction, R*C under 20 ps
xtm_p ph_s sn vmain vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ channel charge near the n switch's
xcm vmain vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92  $ 100 fF hold
cvmain vmain vss 5f  $ wire-load estimate

* sample the replica trip point through an identical switch
xrep_n vrep vrep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy of the ring buffer inverter
xrep_p vrep vrep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of the ring buffer inverter
xtd_n vrep sp vdum vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ same as the main switch
xtd_p vrep sn vdum vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ same as the main switch
xcd vdum vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92  $ 100 fF hold
xcr vrep vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6  $ 0.5 pF keeps the replica stiff while the dummy tracks
cvrep vrep vss 5f  $ wire-load estimate
cvdum vdum vss 5f  $ wire-load estimate

* mirror one bias unit into the pmos tails
xtn tb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one bias unit
xtp tb tb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wide for low tail saturation voltage
ctb tb vss 15f  $ wire-load estimate, three fanouts

* compare the samples in a degenerated pmos pair
xtail1 s1 tb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 10 uA, matches xtp
xtail2 s2 tb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 10 uA, matches xtp
xin1 na vmain s1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ pmos for headroom at the 0.75 V replica level, weak inversion
xin2 nd vdum s2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ pmos for headroom at the 0.75 V replica level, weak inversion
xrdeg s1 s2 vss sky130_fd_pr__res_high_po_0p35 l=140  $ 150 kOhm, gm about 0.9 uA/V balances the loop gain over corners, same material as the bias resistor
cs1 s1 vss 5f  $ wire-load estimate
cs2 s2 vss 5f  $ wire-load estimate

* load the pair and fold the dummy side
xda na na vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=160 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 160 units, output is 1/10
xdb nd nd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=160 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 160 units, matches xda
xfb pq nd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 16 units, 1/10 of the dummy side
xdq pq pq vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 16 units, source reference
cna na vss 15f  $ wire-load estimate, three fanouts
cnd nd vss 5f  $ wire-load estimate
cpq pq vss 15f  $ wire-load estimate, three fanouts

* source N/16 of the dummy side current into vctrl
xoa0 vctrl pq oa vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 16 units for N = 16
xoa1 vctrl pq oa1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ nsel0 unit
xoa2 vctrl pq oa2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ nsel1 units
xoa3 vctrl pq oa3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ nsel2 units
xsa1 oa1 nselb0 oa vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static select
xsa2 oa2 nselb1 oa vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static select
xsa3 oa3 nselb2 oa vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static select
xona oa gateb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ source switch, drop under 2 mV
xofa oa gate pq vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parks the source on the gate line, no charge to vctrl
coa oa vss 5f  $ wire-load estimate

* sink N/16 of the main side current from vctrl
xob0 vctrl na ob vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 16 units for N = 16
xob1 vctrl na ob1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ nsel0 unit
xob2 vctrl na ob2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ nsel1 units
xob3 vctrl na ob3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ nsel2 units
xsb1 ob1 nsel0 ob vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static select
xsb2 ob2 nsel1 ob vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static select
xsb3 ob3 nsel2 ob vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static select
xonb ob gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ source switch, drop under 2 mV
xofb ob gateb na vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parks the source on the gate line, no charge to vctrl
cob ob vss 5f  $ wire-load estimate

* invert the gate and the selects
xgi_n gateb gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ light load
xgi_p gateb gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ light load
xni0_n nselb0 nsel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
xni0_p nselb0 nsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
xni1_n nselb1 nsel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
xni1_p nselb1 nsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
xni2_n nselb2 nsel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
xni2_p nselb2 nsel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
cgateb gateb vss 10f  $ wire-load estimate, two fanouts

* flag the window, either side current over 1.5x the other
* Branch currents are 4x the output unit so that the flag settles within a reference period.
xwh_p wh pq vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 32 units, dummy side, same unit as the mirrors
xwh_n wh na vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=48 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 48 units, main side, same unit as the mirrors
xwl_p wl pq vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=48 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 48 units, dummy side, same unit as the mirrors
xwl_n wl na vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 32 units, main side, same unit as the mirrors
xwi_n wlb wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
xwi_p wlb wl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
xwo_pa wox wh vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series pair
xwo_pb inwin wlb wox vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series pair
xwo_na inwin wh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
xwo_nb inwin wlb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
cwh wh vss 5f  $ wire-load estimate
cwl wl vss 5f  $ wire-load estimate
.ends detector
