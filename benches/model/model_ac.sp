model ac: the behavioural lane with a photodiode, 0.5 mA
.control
pre_osdi @OSDI@
.endc

ipd 0 in dc 0.5m ac 1
cdep in 0 @CDEP@
cpad in 0 100f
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
