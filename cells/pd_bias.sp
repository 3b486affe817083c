* pd_bias: one lane's photodiode cathode, fed from its supply and decoupled to its ground
.subckt pd_bias pdk vdd vss

* 100 ohm: 1 mA of average photocurrent drops 0.1 V, so at 1.08 V the cathode keeps 0.7 V
* or more of reverse bias over the anode (in sits at 0.23 to 0.30 V there)
xrpd vdd pdk vss rppd w=10u l=3.6u b=0

* 25 pF to the lane's own ground
* The photocurrent's signal returns through here to the lane it left, on chip. Returned to
* the board instead, each aggressor's 400 uA pp crossed the shared ground bond wire and its
* bounce reached every other lane's input through its 220 fF. Three MIMs of the largest
* size allowed, 80 MHz with the 100 ohm.
xcpd0 pdk vss cap_cmim w=75u l=75u
xcpd1 pdk vss cap_cmim w=75u l=75u
xcpd2 pdk vss cap_cmim w=75u l=75u
.ends pd_bias
