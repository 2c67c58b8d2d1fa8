* ${title}
${models}

${subckt}

* Supply, side pins and a straight ramp on the measured pin, rising in the first run
vdd vpwr 0 ${vdd}
${sides}
vin in 0 pwl(0 0 ${start} 0 ${end_1} ${vdd})
xdut ${connections} ${cell}
cload out 0 ${load}

.control
set num_threads=1
set numdgt=10
* The charge tolerance of the time-step control is the default 1e-14 C, more than the
* charge a small cell moves in an edge; at 1e-18 C the supply and pin charges converge.
* The inner node of a series stack settles at the DC operating point where leakage meets
* gmin, so gmin is set here.
option method=gear reltol=1e-5 chgtol=1e-18 gmin=1e-12

* Charge into the pin over the rising swing, a run of its own from the DC operating point
* of the pin low, printed only where the output settled at the window's end
tran ${step} ${finish_1} 0 ${step}
meas tran charge_rise integ i(vin) from=${start} to=${stop_1}
meas tran end_rise find v(out) at=${stop_1}
let settle_rise = abs(end_rise - ${final_rise})
if settle_rise < ${settle_limit}
  let capacitance_rise = -charge_rise / ${vdd}
  print capacitance_rise
end
destroy all

* Charge out of the pin over the falling swing, a run of its own from the DC operating
* point of the pin high
alter @vin[pwl] = [ 0 ${vdd} ${start} ${vdd} ${end_2} 0 ]
tran ${step} ${finish_2} 0 ${step}
meas tran charge_fall integ i(vin) from=${start} to=${stop_2}
meas tran end_fall find v(out) at=${stop_2}
let settle_fall = abs(end_fall - ${final_fall})
if settle_fall < ${settle_limit}
  let capacitance_fall = charge_fall / ${vdd}
  print capacitance_fall
end
.endc
.end
