apptia noise: input-referred noise current, 1 kHz to 5 GHz and over the whole band
.include photodiode.sp
.include lane_load.sp
.include ../cells/apptia_open.sp
.include ../cells/apptia.sp

vdd vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}
ven dcl_en 0 {vdd}
ipd 0 in dc 0.5m ac 1
xpd in 0 photodiode
xdut in outp outn dcl_en vdd 0 apptia
xload outp outn vdd_load 0 lane_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1k 40g
let zt = v(outp) - v(outn)
wrdata ac.txt zt

* The spectrum runs to 39.8 GHz for the whole band, and the 5 GHz band is cut from it.
* A decade sweep stops at its last grid point below the end, so the per-device totals end
* at 5.01 GHz. They take a second run, because a summary count (set above the point
* count, so nothing prints at each point) leaves the spectrum plot with a single row.
noise v(outp, outn) ipd dec 20 1k 40g
setplot noise1
wrdata noise.txt onoise_spectrum
noise v(outp, outn) ipd dec 20 1k 5.2g 1000
setplot noise4
print all > noise_totals.txt
.endc
.end
