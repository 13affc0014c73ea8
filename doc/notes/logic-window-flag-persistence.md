# Window flags during FLL acquisition

The first sequencer stepped the band as soon as vlow or vhigh was seen during the FLL. In the loop testbench at a Kvco of 150 MHz/V with the band 5% under the target, the FLL needed vctrl at 1.19 V, inside the window, yet the sequencer stepped to the next band. While the pump is on, its 30 uA through the filter's 20 kOhm lifts vctrl about 0.6 V above C1, so vhigh was set during acquisition although C1 was still near vmid.

The sequencer now counts a window flag in the FLL only once it has stayed set for 64 consecutive reference cycles, or when the 256-cycle limit runs out. A target out of the band's reach rails vctrl and keeps the flag set, so the band is still stepped. After the handover the pump is off and vctrl follows C1, so a flag held for 8 cycles is enough there. The 2, 5, 8 and 11% cases now keep the band at 2 and 5% and step it once at 8 and 11%, where the target needs vctrl beyond 1.3 V.
