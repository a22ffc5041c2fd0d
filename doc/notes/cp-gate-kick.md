# cp: DAC gates kicked by the switching edges

UP and UPB cross near mid-supply, where neither the switch nor the steering device conducts, because the DAC drain sits near VREF. For a few picoseconds at each edge the sinks discharge their common drain, which dipped by up to 170 mV. Through the gate-drain capacitance this pulled the DAC gates down by 20 mV, and they recovered only through the select switches. The charge of a 50 ps UP pulse at code 32 was 2.86 fC against 3.22 fC for ICP times the width (a scratch deck at tt, schematic).

Each DAC gate now carries a decoupling capacitor of 0.25 fF per fin of its device. The kick is about 7 mV and the charge is 3.01 fC with the same deck.
