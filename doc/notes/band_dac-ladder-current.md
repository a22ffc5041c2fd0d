# band_dac: ladder current of tens of uA cannot meet the FAST settling

The ladder was to draw tens of uA. A tap at the middle of a resistive divider has a source resistance of VDD / (4 I), which is 3.5 kOhm at 50 uA. With CF at 10 pF (11 pF at ss, 1.2 times the resistance) that alone gives a time constant of 46 ns with FAST high, against the 15 ns that a preset allows, before any switch is counted. The minimum that can meet 15 ns at ss with ideal switches is about 160 uA.

The ladder totals 3 kOhm (233 uA at tt, 0.16 mW) and the switches are sized for about 70 Ohm each at ss. The ladder current is the price of the FAST time constant, and the power is stated in the datasheet.
