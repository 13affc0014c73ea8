# Co-simulation vector width

The first co-simulation top had a 37-bit input vector. Built with vlnggen and run in ngspice, it never left reset: every output stayed at 0 apart from the constant csel, with the reset held low and the reference running. Verilator stores a 37-bit port as a 64-bit word, and the d_cosim shim sets an input bit with `1 << (msb - index)` on an int, so the bits from 31 up (reference, divider, reset, wide and inwin) never reached the model.

The wrapper now has a 32-bit input vector. The counter's top four bits and reg_wdata[7] are tied low inside it, because the largest calibration count (about 2400 at 1.84 GHz) fits in 12 bits and no loop register uses bit 7. The logic testbench builds the library and checks both vectors' bit order against the reset values and two register reads.
