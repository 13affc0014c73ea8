* Loop filter
.subckt lpf vctrl nz vss

* series zero
xr1 vctrl nz vss sky130_fd_pr__res_high_po_0p35 l=18.3  $ 20 kOhm (about 1.09 kOhm per um at 0.35 um), zero at crossover/6
xc1 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=31 m=16  $ 30 pF in 16 plates of 1.88 pF, stacked m4 kept free

* ripple pole
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=20.2 l=20.2  $ C1/36, pole at 6x crossover
.ends lpf
