* channel_filter CMRR and PSRR at 1 MHz and trim code 16
* The source's common mode and the supply are driven one at a time through the testbench's own
* sources, so their impedances stay in the path. Every run is a single point at 1 MHz.
.include filter_tb.spice

.control
op

* differential gain
ac lin 1 1meg 1meg
let diff_gain = v(outp) - v(outn)
set diff_plot = $curplot

* common mode of the source
alter @vsig[acmag] = 0
alter @vsrccm[acmag] = 1
ac lin 1 1meg 1meg
let cm_gain = v(outp) - v(outn)
set cm_plot = $curplot

* supply
alter @vsrccm[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 1meg 1meg
let supply_gain = v(outp) - v(outn)

let cmrr_db = db({$diff_plot}.diff_gain) - db({$cm_plot}.cm_gain)
let psrr_db = db({$diff_plot}.diff_gain) - db(supply_gain)
print cmrr_db psrr_db
.endc
.end
