# Shared reference buffer in the PFD testbench

The PFD and charge pump testbench first drove the ref input of all eleven phase-error lanes from one clkbuf_4, while each lane had its own clkbuf_4 on div. The heavy load slowed the ref edge, so every lane saw a phase error about 45 ps (charge at zero error moved by 1.3 fC) away from the one set in the stimulus, and the wide flag looked asymmetric between ref leading and ref lagging. Each lane now buffers its own ref, through the same cell and load as its div.
