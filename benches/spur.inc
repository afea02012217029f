* Clock spurs at the output, from the last 50 kHz period of the record
.control
let vo = v(out) - v(vmid)
linearize vo
set nfreqs=41
* The fourier grid matches the 20 ns linearised step, because the default 200 points per
* period would fold the clock's upper harmonics onto the spurs.
set fourgridsize=1000
fourier 50k vo

* Every line from 350 kHz to 2 MHz: the 1 MHz clock and the 500 kHz chopper phase, their
* harmonics, and their products with the signal's first three harmonics all fall on this grid.
let magnitude = fourier11[1]
let order = 7
let worst = 0
let worst_khz = 0
while order <= 40
  if magnitude[order] > worst
    let worst = magnitude[order]
    let worst_khz = order*50
  end
  let order = order + 1
end
let spur_db = 20*log10(magnitude[1]/worst)
let spur_divided_db = 20*log10(magnitude[1]/magnitude[10])
let spur_clock_db = 20*log10(magnitude[1]/magnitude[20])
echo "spur_divided_db = $&spur_divided_db"
echo "spur_clock_db = $&spur_clock_db"
echo "spur_worst_khz = $&worst_khz"
echo "spur_db = $&spur_db"
.endc
