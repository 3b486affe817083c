* photodiode bench model for the array: depletion capacitance to the cathode, pad to the lane's ground
* The bench's photocurrent source runs from the same cathode, so the signal returns through
* the lane's pd_bias as it would from a real photodiode.
.subckt photodiode_chip anode cathode vss
cdep anode cathode 220f
cpad anode vss 100f
.ends photodiode_chip
