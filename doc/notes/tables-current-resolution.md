# tables: drain current resolution

The first device tables took gds by central differences of 1 mV on 1-fin devices. Below about 1 nA per fin the differences were quantized in steps of 0.06 pA, so gm/gds jumped by up to a factor of three between neighbouring 10 mV steps (38 to 106 for nmos_lvt at l = 42 nm, tt), and gds came out non-positive at VGS = 0 for pmos_lvt at l = 42 nm. The step is consistent with double precision on the 1 mOhm internal source and drain resistances of the model card. Tightening the tolerances (reltol 1e-9, abstol 1e-20) was no way out, since the DC sweep then did not finish in ten minutes.

The derivatives are now taken on 16-fin probes (2 mV on the gate, 10 mV on the drain) and divided by 16. The drain current is linear in nfin to within 3 ppm (nfin_scaling.csv), and gm/gds is smooth down to VGS = 0 (37 pA per fin for nmos_lvt at l = 42 nm, tt).
