* Two-cell CDL written for the kit-cell conversion tests
.SUBCKT BUFx9_TEST A VDD VSS Y
MM1 Y AN VDD VDD pmos_rvt w=324.00n l=20n nfin=12
MM0 AN A VDD VDD pmos_rvt w=54.0n l=20n
+ nfin=2
MM2 AN A VSS VSS nmos_rvt w=54.0n l=20n nfin=2
MM3 Y AN VSS VSS nmos_rvt w=324.00n l=20n nfin=12
.ENDS
.SUBCKT ODD_TEST A Y VDD
MM0 Y A VDD VDD pmos_rvt w=54.0n l=20n nfin=2
.ENDS
