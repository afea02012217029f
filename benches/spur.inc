* Clock spurs at the output, from the last 50 kHz period of the record
.control
let vo = v(out) - v(vmid)
linearize vo
set nfreqs=25
* The fourier grid matches the 20 ns linearised step, because the default 200 points per
* period would fold the clock's upper harmonics onto the spurs.
set fourgridsize=1000
fourier 50k vo

* harmonics 19 to 21 of 50 kHz
let magnitude = fourier11[1]
let spur_below_db = 20*log10(magnitude[1]/magnitude[19])
let spur_clock_db = 20*log10(magnitude[1]/magnitude[20])
let spur_above_db = 20*log10(magnitude[1]/magnitude[21])
compose spur_distances values $&spur_below_db $&spur_clock_db $&spur_above_db
let spur_db = vecmin(spur_distances)
echo "spur_below_db = $&spur_below_db"
echo "spur_clock_db = $&spur_clock_db"
echo "spur_above_db = $&spur_above_db"
echo "spur_db = $&spur_db"
.endc
