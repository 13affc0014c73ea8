"""Ring with its bias and its next stages"""


def ring_with_loads(bands, divider_bits, count_select, divider_supply="vload"):
    """Netlist lines of the bias block, the ring and the blocks that load its three outputs.

    The deck must supply vdd, vload (the loads' supply), vctrl, vhold and the nodes
    named in bands, divider_bits and count_select; "0" ties a pin low.
    """
    band0, band1, band2 = bands
    bit0, bit1, bit2 = divider_bits
    return f"""\
* bias block, enabled
xbias vdd 0 vdd nbias pbias vmid vcal bias
xring vdd 0 vctrl {band0} {band1} {band2} nbias vhold ph_s ph_d ph_o ring

* sampler copy on ph_s, tracking
xtgn ph_s vload hold 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgp ph_s 0 hold vload sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhold hold 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
cws ph_s 0 5f

* divider on ph_d into the phase detector's flip-flop
xdivider {divider_supply} 0 ph_d {bit0} {bit1} {bit2} div divider
xpfdflop div vload vload 0 0 vload vload pfd_q sky130_fd_sc_hd__dfrtp_1
cdiv div 0 5f

* monitor counter input on ph_d, window low
xcountsel vload 0 0 0 0 0 ph_d {count_select} 0 0 0 count_clk mon_count_sel

* pulsegen input on ph_d, outbuf input on ph_o
xpg ph_d 0 0 vload vload pg_in sky130_fd_sc_hd__inv_1
xout ph_o 0 0 vload vload out_in sky130_fd_sc_hd__inv_4
"""
