* four-lane supply and ground: package, pad decoupling and the rails between lane taps
.subckt quad_supply vdd_pin vss_pin vdd0 vdd1 vdd2 vdd3 vss0 vss1 vss2 vss3

* package and bond wires
* One vdd and one vss pad sit beside lane 0. Each wire is about 1 mm of 25 um gold with
* the package lead, 1 nH, and 0.1 ohm, its skin-effect resistance near 1 GHz. The mutual
* inductance between the two wires is left out.
lvdd_wire vdd_pin vdd_wire 1n
rvdd_wire vdd_wire vdd_pad 0.1
lvss_wire vss_pin vss_wire 1n
rvss_wire vss_wire vss_pad 0.1

* pad decoupling
* Six MIMs of the largest size allowed (75 um square, 8.4 pF each), about 51 pF in all,
* which is what fits beside the pad pair within one lane pitch.
xcd0 vdd_pad vss_pad cap_cmim w=75u l=75u
xcd1 vdd_pad vss_pad cap_cmim w=75u l=75u
xcd2 vdd_pad vss_pad cap_cmim w=75u l=75u
xcd3 vdd_pad vss_pad cap_cmim w=75u l=75u
xcd4 vdd_pad vss_pad cap_cmim w=75u l=75u
xcd5 vdd_pad vss_pad cap_cmim w=75u l=75u

* rails
* vdd and vss each run on TopMetal2, 20 um wide, from the pads past the four lane taps.
* One 250 um lane pitch is 12.5 squares at 0.011 ohm/sq, so 0.14 ohm a segment.
rvdd_pad vdd_pad vdd0 0.14
rvdd01 vdd0 vdd1 0.14
rvdd12 vdd1 vdd2 0.14
rvdd23 vdd2 vdd3 0.14
rvss_pad vss_pad vss0 0.14
rvss01 vss0 vss1 0.14
rvss12 vss1 vss2 0.14
rvss23 vss2 vss3 0.14
.ends quad_supply
