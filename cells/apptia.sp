* apptia lane, product top
.subckt apptia in outp outn dcl_en vdd vss
xlane in outp outn dcl_en g1 g1 g1r g1r gate gate vdd vss apptia_open
.ends apptia
