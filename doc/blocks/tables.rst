Device tables
-------------

The tables in doc/tables are written by ``python3 -m ulualf.tables`` at tt, ss and ff, each at its own supply and temperature (schematic, BSIM-CMG through OSDI). For nmos_lvt and pmos_lvt at l = 21 nm and 42 nm they give, per fin against VGS at \|VDS\| = VDD/2, the drain current, gm, gds, gm/ID, gm/gds, cgg at 1 GHz and fT = gm/(2 pi cgg), with gm and gds taken by central differences (2 mV on the gate, 10 mV on the drain) on 16-fin probes. The inverter tables give the 50 % delay (mean of rise and fall) and the 20-80 % output slew of an l = 21 nm inverter with equal fins, driven by an inverter of its own size, against fins and load, and nfin_scaling.csv shows that the drain current is linear in nfin to within 3 ppm.
