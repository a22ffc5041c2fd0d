# ring: gain of the low bands followed the wrong device

With the fine control as a slvt device degenerating the band devices (Ns at u) and a single-fin lvt device adding current at each tail (Nt), the ring bench at tt gave a gain within 14 % of its secant in band 8 but 63 % in band 0 and 24 % in band 15 (schematic). At ff, band 0 reached 65 %. In the low bands the band current is small, so the current that Nt adds dominates and the gain grows along the window as the lvt device leaves weak inversion.

Nt now reaches VSS through a 6-fin device on VBAND (Nt2), which limits its current in the low bands and leaves it free in the high ones, and a single-fin pMOS of twice the length (Npc) feeds u from VDD and lifts the gain at the bottom of the window. Nf went from 18 to 15 fins to bring the gain at 5 GHz back to about 2.4 GHz/V at tt.
