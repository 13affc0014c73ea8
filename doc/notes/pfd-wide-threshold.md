# PFD wide threshold over corners

A wide flag built from a two-stage inverter delay (a 0.5 um nfet and hvt pfet stage and an edge-restoring stage) on D, sampled by the other output's rising edge in a kit dfxtp_1, tripped at 240 ps (tt), 320 ps (ss_hot) and 180 ps (ff_cold). The delay and the flip-flop setup time both grow at ss_hot, so the threshold spread 1.8:1, wider than the 200 to 300 ps window.

A kit dlygate4sd3_1 on D alone gave a flat threshold near 490 ps at all three corners, because its long-L stages speed up with temperature and cancel the setup time's growth. The cell now delays D with dlygate4sd3_1 and the sampling clock with dlygate4sd2_1. With extra probe loads on up and dn this tripped at 300 ps (tt), 220 ps (ss_hot) and 220 ps (ff_cold). In the cell with only the charge pump attached, the threshold at tt is above 300 ps, so the flag is still not set at a 300 ps error at tt. The threshold depends on the load on up and dn, so you must check it in the cell with the charge pump attached (the PFD and charge pump testbench prints wide at 200 and 300 ps for both signs). A lighter clock-path delay than dlygate4sd2_1 is the next step.
