* Charge pump and filter preset
.subckt cp vdd vss up dn en vhold vmid vcal calsel nbias vctrl nz

* decode the switch drives
* Drive both pumps from the same and2 cell, because a nand2 on up against an and2 on dn
* shortened the up pulse by about 70 ps. Each pump's vctrl switch turns on one inverter
* after its dump switch turns off, so both pumps park the same charge on their source node.
xenb en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1  $ static control, smallest drive
xupp up en vss vss vdd vdd up_on sky130_fd_sc_hd__and2_1  $ same cell as the dn path for matched delay
xupn up_on vss vss vdd vdd up_on_b sky130_fd_sc_hd__inv_1  $ one switch gate, smallest drive
xdnp dn en vss vss vdd vdd dn_on sky130_fd_sc_hd__and2_1  $ same cell as the up path for matched delay
xdnn dn_on vss vss vdd vdd dn_on_b sky130_fd_sc_hd__inv_1  $ dump switch gate and the next inverter, smallest drive
xdnd dn_on_b vss vss vdd vdd dn_on_d sky130_fd_sc_hd__inv_2  $ faster edge, shortens the extra dn charge
xhldb vhold vss vss vdd vdd vhold_b sky130_fd_sc_hd__inv_1  $ static control, smallest drive
xcalb calsel vss vss vdd vdd calsel_b sky130_fd_sc_hd__inv_1  $ static control, smallest drive

* gate the pump mirror with en
xpgn nbias en ngate_pump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pass gate, carries no dc current
xpgp nbias en_b ngate_pump vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pass gate, carries no dc current
xpgd ngate_pump en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ holds the mirror off

* up source, 3 units folded into a pfet mirror
xnref pdiode ngate_pump vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3  $ 3 bias units, 30 uA
xpdio pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3  $ 0.2 V overdrive leaves headroom at vctrl 1.4 V
xpsrc src_up pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3  $ matches the diode
xpoff pdiode en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parks the pfet gates high when off

* dn sink, 3 units
xnsnk src_dn ngate_pump vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3  $ 3 bias units, 30 uA

* steer each current to vctrl or to the follower output
xsua vctrl up_on_b src_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4x min area, under 0.1 V drop at 30 uA
xsub vdump up_on src_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same as its partner
xsdc vctrl dn_on_d src_dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4x min area, under 0.1 V drop at 30 uA
xsdd vdump dn_on_b src_dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as its partner

* select vmid or vcal for the follower
xmsn vmid calsel_b vsel vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives a gate only
xmsp vmid calsel vsel vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives a gate only
xcsn vcal calsel vsel vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives a gate only
xcsp vcal calsel_b vsel vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives a gate only

* follower input pair into a pfet mirror
* The follower stays on. Powering it down let the Miller capacitor kick vdump above vdd,
* and the preset switch then leaked 21 nA into vctrl.
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2  $ 2 bias units, 20 uA
xinp ota vsel tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 um L for offset, headroom for the tail at ss_hot
xinn mir vdump tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 um L for offset, headroom for the tail at ss_hot
xldm mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ mirror load, 10 uA
xldo ota mir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ mirror load, 10 uA

* output stage
xdrv vdump ota vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=12  $ 30x the load pfet, the current density of the hold sink, no offset while presetting
xsnk vdump nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5  $ 50 uA sink, absorbs the dumped pump current
xcc ota vdump sky130_fd_pr__cap_mim_m3_1 w=31 l=31  $ Miller compensation, about 2 pF

* extra sink while presetting
* Switch the boost at its drain, because a switch at the source would kick nbias through
* the gate capacitance of 25 units.
xbsw vdump vhold boost vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 25 mV drop at 250 uA
xbsk boost nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=25  $ 250 uA more, the driver gm for 30 pF

* preset switches
xhn vdump vhold vctrl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ a few kOhm into C2, which also settles through R
xhp vdump vhold_b vctrl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ a few kOhm into C2, which also settles through R
xzn vdump vhold nz vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 200 Ohm with its partner, 6 ns into C1
xzp vdump vhold_b nz vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ about 200 Ohm with its partner, 6 ns into C1

* wire-load estimate
cw1 up_on_b vss 5f
cw2 up_on vss 5f
cw3 dn_on vss 5f
cw12 dn_on_d vss 5f
cw4 dn_on_b vss 5f
cw5 src_up vss 5f
cw6 src_dn vss 5f
cw7 vdump vss 20f
cw8 ota vss 5f
cw9 vsel vss 10f
cw10 vhold_b vss 10f
cw11 boost vss 5f
.ends cp
