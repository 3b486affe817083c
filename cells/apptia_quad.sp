* apptia four-lane array, lanes 0 to 3 side by side at a 250 um pitch
.subckt apptia_quad in0 pdk0 outp0 outn0 dcl_en0 vdd0 vss0
+ in1 pdk1 outp1 outn1 dcl_en1 vdd1 vss1
+ in2 pdk2 outp2 outn2 dcl_en2 vdd2 vss2
+ in3 pdk3 outp3 outn3 dcl_en3 vdd3 vss3

* Each lane keeps its own bias and brings its supply and ground taps out, because the
* rails that join them belong to the user's floorplan.
xlane0 in0 outp0 outn0 dcl_en0 vdd0 vss0 apptia
xlane1 in1 outp1 outn1 dcl_en1 vdd1 vss1 apptia
xlane2 in2 outp2 outn2 dcl_en2 vdd2 vss2 apptia
xlane3 in3 outp3 outn3 dcl_en3 vdd3 vss3 apptia

* each photodiode's cathode bias, beside its lane
xpdb0 pdk0 vdd0 vss0 pd_bias
xpdb1 pdk1 vdd1 vss1 pd_bias
xpdb2 pdk2 vdd2 vss2 pd_bias
xpdb3 pdk3 vdd3 vss3 pd_bias
.ends apptia_quad
