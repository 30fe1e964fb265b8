* supply through a stand-in for the on-chip grid, 1 ohm and 0.5 nH
Vsupply supply 0 {vdd}
Rfeed supply feed 1
Lfeed feed vdd 0.5n
