* Sampling phase detector
.subckt detector vdd vss ph_s samp gate nbias nsel0 nsel1 nsel2 gain0 gain1 gain2 gain3 vctrl inwin

* delay samp for the switch phases
xd1_n samp_b samp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ first stage, light load on samp
xd1_p samp_b samp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ first stage, light load on samp
xd2_n early samp_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ ends the pass phase before the top switches close
xd2_p early samp_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ ends the pass phase before the top switches close
xd3_n delay3 early vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sized for its fanout
xd3_p delay3 early vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the nfet for equal edges
xd4_n delay4 delay3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sized for its fanout
xd4_p delay4 delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the nfet for equal edges
xd5_n delay5 delay4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sized for its fanout
xd5_p delay5 delay4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice the nfet for equal edges
xd6_n top delay5 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ drives both n top switches and the short
xd6_p top delay5 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ drives both n top switches and the short
xd7_n top_b top vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ drives both p top switches
xd7_p top_b top vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ drives both p top switches
xd8_n late top_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ end of the bottom-plate window
xd8_p late top_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ end of the bottom-plate window

* open the bottom plates first and close them after the top switches
xbn_a bottom_x samp_b bottom_y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ nand of samp_b and late, drives two inverters
xbn_b bottom_y late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ nand of samp_b and late, drives two inverters
xbp_a bottom_x samp_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ nand of samp_b and late, drives two inverters
xbp_b bottom_x late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ nand of samp_b and late, drives two inverters
xbi1_n bottom_b bottom_x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sized for its fanout
xbi1_p bottom_b bottom_x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the nfet for equal edges
xbi2_n bottom bottom_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sharp fall sets the sampling instant
xbi2_p bottom bottom_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice the nfet for equal edges
xbi3_n bottom_sense bottom vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pass waits for the bottom plates
xbi3_p bottom_sense bottom vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the nfet for equal edges

* pass only once the bottom plates are back on vss
xpn_a pass early vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ nor of early and bottom_sense, series pfets twice as wide
xpn_b pass bottom_sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ nor of early and bottom_sense, series pfets twice as wide
xpp_a pass_y early vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ nor of early and bottom_sense, series pfets twice as wide
xpp_b pass bottom_sense pass_y vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ nor of early and bottom_sense, series pfets twice as wide
xpi_n pass_b pass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, light load
xpi_p pass_b pass vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the nfet for equal edges

* sample the ring node
xtm_n ph_s top vmain vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ low Vt for mid-rail conduction while tracking
xtm_p ph_s top_b vmain vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ tracks near the top rail
xcm vmain bottom_main sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92  $ 100 fF hold, bottom plate switched
xbm bottom_main bottom vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ source on vss, so its turn-off does not follow ph_s

* sample the replica trip point through an identical sampler
xrep_n vrep vrep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy of the ring buffer inverter
xrep_p vrep vrep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of the ring buffer inverter
xcr vrep vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6  $ 0.5 pF keeps the replica stiff while the dummy tracks
xtd_n vrep top vdum vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ same as the main switch
xtd_p vrep top_b vdum vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ same as the main switch
xcd vdum bottom_dummy sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92  $ 100 fF hold, bottom plate switched
xbd bottom_dummy bottom vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same as the main bottom switch

* hand each hold to its pair gate after the window
* The pair gates are shorted while the top switches track, so no held difference outlives its cycle.
xpass_mn vmain pass input_main vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ low Vt for the lower half of the held range
xpass_mp vmain pass_b input_main vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ passes held levels up to vdd
xpass_dn vdum pass input_dummy vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as the main pass switch
xpass_dp vdum pass_b input_dummy vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as the main pass switch
xshort_n input_main top input_dummy vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ equal charge into both gates
xshort_p input_main top_b input_dummy vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ equal charge into both gates

* mirror the bias unit once
xtn tb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one bias unit
xtp tb tb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode of the pmos tails
xlocal_s nlocal tb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA
xlocal nlocal nlocal vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ local unit, keeps sampling kicks off the shared nbias

* compare the holds in a degenerated pmos pair
xtail1 s1 tb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 uA, leaves the tail saturated at +0.2 V of held difference at ss_hot
xtail2 s2 tb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 uA, matches xtail1
xin1 na input_main s1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ pmos for headroom at the replica level
xin2 nd input_dummy s2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ pmos for headroom at the replica level

* scale the degeneration as 16/N
xrd0 s1 segment1 vss sky130_fd_pr__res_high_po_0p35 l=76.31  $ fixed part
xrd1 segment1 segment2 vss sky130_fd_pr__res_high_po_0p35 l=6.30  $ bypassed for N = 17, 19
xrd2 segment2 segment3 vss sky130_fd_pr__res_high_po_0p35 l=12.71  $ bypassed for N = 18, 19
xrd3 segment3 s2 vss sky130_fd_pr__res_high_po_0p35 l=23.61  $ bypassed for N = 20
xrb1 segment1 nsel0_b segment2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ on-resistance under 5% of its segment
xrb2 segment2 nsel1_b segment3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ on-resistance under 5% of its segment
xrb3 segment3 nsel2_b s2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ on-resistance under 5% of its segment
xns0_n nsel0_b nsel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
xns0_p nsel0_b nsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static
xns1_n nsel1_b nsel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
xns1_p nsel1_b nsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static
xns2_n nsel2_b nsel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
xns2_p nsel2_b nsel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static

* cascode biases
xcasn_s ncas tb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA
xcasn ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ keeps the unit drains near 0.2 V
xcasp_s pcas nlocal vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA
xcasp pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ keeps the unit drains near vdd - 0.2 V

* load each side on cascoded diodes, gain3 halves them
xuda drain_da na vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=78 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 78 units set gm at the middle code for a 2.5 MHz loop
xcda na ncas drain_da vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=78 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ one cascode per unit, equal drain voltages
xudas drain_das na_half vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=81 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ switched off by gain3
xcdas na ncas drain_das vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=81 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ one cascode per unit, equal drain voltages
xudd drain_dd nd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=78 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same count as the main diode
xcdd nd ncas drain_dd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=78 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ one cascode per unit, equal drain voltages
xudds drain_dds nd_half vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=81 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ switched off by gain3
xcdds nd ncas drain_dds vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=81 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ one cascode per unit, equal drain voltages
xgna_half_n na_half gain3_b na vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static select
xgna_half_p na_half gain3 na vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static select
xgna_half_off na_half gain3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the group off
xgnd_half_n nd_half gain3_b nd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static select
xgnd_half_p nd_half gain3 nd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static select
xgnd_half_off nd_half gain3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the group off

* fold the dummy side onto a pmos diode
xuf drain_f nd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ fold copy
xcf pq ncas drain_f vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ one cascode per unit, equal drain voltages
xup drain_p pq vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ pmos diode, same unit count as the fold
xcp pq pcas drain_p vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ one cascode per unit, equal drain voltages

* sink the main side from the output node
xusb drain_sb na vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=12 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ units at code 0
xcsb steer ncas drain_sb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=12 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ one cascode per unit, equal drain voltages
xus0 drain_s0 na_gain0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ gain0 units
xcs0 steer ncas drain_s0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ one cascode per unit, equal drain voltages
xgna_gain0_n na_gain0 gain0 na vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static select
xgna_gain0_p na_gain0 gain0_b na vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static select
xgna_gain0_off na_gain0 gain0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the group off
xus1 drain_s1 na_gain1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=3 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ gain1 units
xcs1 steer ncas drain_s1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=3 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ one cascode per unit, equal drain voltages
xgna_gain1_n na_gain1 gain1 na vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static select
xgna_gain1_p na_gain1 gain1_b na vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static select
xgna_gain1_off na_gain1 gain1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the group off
xus2 drain_s2 na_gain2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=6 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ gain2 units
xcs2 steer ncas drain_s2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=6 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ one cascode per unit, equal drain voltages
xgna_gain2_n na_gain2 gain2 na vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static select
xgna_gain2_p na_gain2 gain2_b na vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static select
xgna_gain2_off na_gain2 gain2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the group off

* source the dummy side into the output node
xuob drain_ob pq vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=12 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ units at code 0
xcob steer pcas drain_ob vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=12 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ one cascode per unit, equal drain voltages
xuo0 drain_o0 pq_gain0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ gain0 units
xco0 steer pcas drain_o0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ one cascode per unit, equal drain voltages
xgpq_gain0_n pq_gain0 gain0 pq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static select
xgpq_gain0_p pq_gain0 gain0_b pq vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static select
xgpq_gain0_off pq_gain0 gain0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the group off
xuo1 drain_o1 pq_gain1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=3 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ gain1 units
xco1 steer pcas drain_o1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=3 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ one cascode per unit, equal drain voltages
xgpq_gain1_n pq_gain1 gain1 pq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static select
xgpq_gain1_p pq_gain1 gain1_b pq vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static select
xgpq_gain1_off pq_gain1 gain1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the group off
xuo2 drain_o2 pq_gain2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=6 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ gain2 units
xco2 steer pcas drain_o2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=6 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ one cascode per unit, equal drain voltages
xgpq_gain2_n pq_gain2 gain2 pq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static select
xgpq_gain2_p pq_gain2 gain2_b pq vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static select
xgpq_gain2_off pq_gain2 gain2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the group off
xgi0_n gain0_b gain0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
xgi0_p gain0_b gain0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static
xgi1_n gain1_b gain1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
xgi1_p gain1_b gain1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static
xgi2_n gain2_b gain2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
xgi2_p gain2_b gain2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static
xgi3_n gain3_b gain3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
xgi3_p gain3_b gain3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static

* steer the net current into vctrl during the gate, else into dump
xgo1_n gate_b gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ squares up the gate
xgo1_p gate_b gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ squares up the gate
xgo2_n gon gate_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sized for its fanout
xgo2_p gon gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the nfet for equal edges
xgo3_n gonb gon vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sized for its fanout
xgo3_p gonb gon vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the nfet for equal edges
xsv_n steer gon vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, little channel charge
xsv_p steer gonb vctrl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, little channel charge
xsd_n steer gonb dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ equal to the vctrl switches
xsd_p steer gon dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ equal to the vctrl switches

* hold dump at vctrl
xft follow_tail nlocal vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one bias unit
xfa follow_mirror vctrl follow_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt for the 0.5 V end of vctrl
xfb dump dump follow_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches xfa
xfl1 follow_mirror follow_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=2 ad=1.595 as=1.595 pd=11.58 ps=11.58  $ diode near 0.9 V, equal drain voltages at lock
xfl2 dump follow_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=2 ad=1.595 as=1.595 pd=11.58 ps=11.58  $ matches xfl1

* window current from the supply
xrx vdd window_ref vss sky130_fd_pr__res_high_po_0p35 l=250.23  $ sets the window with xrwu and xrwl, same material
xwr window_ref window_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode
xwn usb window_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ offset of the upper comparator
xwc window_p window_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy for the lower comparator
xwp window_p window_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode
xwq lsb window_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ offset of the lower comparator

* upper comparator, above +0.5 V lets upper rise
* Both input drains sit on diodes and the decision is made on a separate mirror node, so the output swing does not kick the holds.
xua upper_a input_main usa vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ nmos, inputs up to 1.4 V
xub upper_b input_dummy usb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ nmos, inputs up to 1.4 V
xuta usa nlocal vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half a bias unit, low saturation voltage
xutb usb nlocal vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches xuta, the window current adds to it
xrwu usa usb vss sky130_fd_pr__res_high_po_0p35 l=466.20  $ threshold is half the window current times this
xul1 upper_a upper_a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ diode, wide to keep xua saturated
xul2 upper_b upper_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ diode, matches xul1
xul3 upper upper_a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ twice the main side, faster decision
xul4 upper_f upper_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ copies the dummy side
xul5 upper_f upper_f vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode
xul6 upper upper_f vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice the dummy side

* lower comparator, below -0.5 V pulls lower low
xla lower_a input_main lsa vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ pmos, inputs down to 0.1 V
xlb lower_b input_dummy lsb vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ pmos, inputs down to 0.1 V
xlta lsa tb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 5 uA, low saturation voltage
xltb lsb tb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches xlta, the window current adds to it
xrwl lsa lsb vss sky130_fd_pr__res_high_po_0p35 l=466.20  $ same as xrwu
xll1 lower_a lower_a vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode, wide to keep xla saturated
xll2 lower_b lower_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode, matches xll1
xll3 lower lower_a vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice the main side, faster decision
xll4 lower_f lower_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copies the dummy side
xll5 lower_f lower_f vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ diode
xll6 lower lower_f vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ twice the dummy side

* combine and register at the next samp
* The comparators get the whole cycle to resolve, and their inputs still hold the last sample when early rises.
xwa1_n upper_inverted upper vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, light load
xwa1_p upper_inverted upper vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the nfet for equal edges
xwa2_n above upper_inverted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, light load
xwa2_p above upper_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the nfet for equal edges
xwb_n below lower vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, light load
xwb_p below lower vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the nfet for equal edges
xwn_a inside above vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ nor of above and below, minimum, static load
xwn_b inside below vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ nor of above and below, minimum, static load
xwp_a inside_y above vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ nor of above and below, minimum, static load
xwp_b inside below inside_y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ nor of above and below, minimum, static load
xwflop early inside vss vss vdd vdd inwin sky130_fd_sc_hd__dfxtp_1  $ read once a cycle, before the pair gates are shorted
.ends detector
