* Constant-gm bias
.subckt bias vdd vss en nbias pbias vmid vcal

* invert the enable
xmeninvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic only
xmeninvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic only

* set the unit current with a beta multiplier
xmn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ the unit diode itself, so nbias needs no copy
xmn2 pbias nbias nsrc vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ K = 16 units, less spread over temperature and resistance than K = 4
xmp1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ the pbias diode itself
xmp2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches xmp1
xrset nsrc vss vss sky130_fd_pr__res_high_po_0p35 l=13.56  $ sets Iu = 10 uA with K = 16

* hold both rails of the core off while disabled
xmnoff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch only
xmpoff pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch only

* kick the core out of its zero-current state
xmspd1 kickb en pdmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked long pair, about 2 uA of pull-down
xmspd2 pdmid en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ split in two because l=20 has no ss model at this width
xmssense kickb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ two copies of xmp1, sense the core's own current
xmsoff kickb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch only
xmsinj nbias kickb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ tens of uA into nbias, fast start

* divide the supply for vmid and vcal
xmvsw vtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a few kOhm against the 800 kOhm string
xrvtop vtop vcal vss sky130_fd_pr__res_high_po_0p35 l=278.9  $ about 311 kOhm
xrvcal vcal vmid vss sky130_fd_pr__res_high_po_0p35 l=79.7  $ about 89 kOhm, vcal 0.2 V above vmid
xrvbot vmid vss vss sky130_fd_pr__res_high_po_0p35 l=358.6  $ 400 kOhm

* decouple the outputs
xcnb nbias vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ about 0.4 pF against the mirror gates' kickback
xcpb pbias vdd sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ about 0.4 pF to vdd
xcvm vmid vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ about 0.4 pF, 0.1 us with the string
xcvc vcal vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ same as vmid, so both taps settle alike

* add the wire-load estimate
cwenb enb vss 20f  $ wire-load estimate, four fanouts
cwnb nbias vss 5f  $ wire-load estimate
cwpb pbias vss 5f  $ wire-load estimate
cwkick kickb vss 5f  $ wire-load estimate
.ends bias
