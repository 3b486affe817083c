* photodiode bench model with its pad capacitance on the lane's own ground
* The depletion capacitance returns to the photodiode's cathode on the board, and the
* 100 fF of bond pad to the chip's substrate, so ground bounce reaches the input as it would.
.subckt photodiode_chip anode cathode vss
cdep anode cathode 220f
cpad anode vss 100f
.ends photodiode_chip
