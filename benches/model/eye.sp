model eye: the behavioural lane with a photodiode and a pattern from the operating point
.control
pre_osdi @OSDI@
.endc
.include @STIMULUS@

cdep in 0 @CDEP@
cpad in 0 100f
nlane in outp outn apptia_lane
@MODEL@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @STEP@ @STOP@ 0 @STEP@
let vd = v(outp) - v(outn)
wrdata eye.txt vd
.endc
.end
