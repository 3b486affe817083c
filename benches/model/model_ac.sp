model ac: the behavioural lane with the photodiode, 0.5 mA
.control
pre_osdi @OSDI@
.endc
.include @ROOT@/benches/photodiode.sp

ipd 0 in dc 0.5m ac 1
xpd in 0 photodiode
nlane in outp outn apptia_lane
@MODEL@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1k 40g
let zt = v(outp) - v(outn)
wrdata model_ac.txt zt
.endc
.end
