* photodiode bench model, less its current source
.subckt photodiode anode vss
cdep anode vss 220f
cpad anode vss 100f
.ends photodiode
