# outbuf: second cross-coupled pair stops the transient

The first buffer had a cross-coupled pair after each of its two inverter stages. With the divider attached to DIV_OUT, every run at ff with a 4 ps maximum step stopped with a time step too small (schematic), at input frequencies from 1 to 5 GHz, with the trouble reported at P0. The buffer alone and the divider alone both ran. Removing the second pair cleared it at every corner and frequency tried.

The buffer keeps only the pair after its input inverters. CLK_OUT's duty cycle stays between 50.2 % and 51.5 % in the outbuf bench at every corner.
