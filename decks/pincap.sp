* ${title}
${models}

${subckt}

* Supply, side pins and a straight ramp on the measured pin
vdd vpwr 0 ${vdd}
${sides}
vin in 0 pwl(0 0 ${start} 0 ${rise_end} ${vdd} ${second} ${vdd} ${fall_end} 0)
xdut ${connections} ${cell}
cload out 0 ${load}

.control
set num_threads=1
set numdgt=10
* The charge tolerance of the time-step control is the default 1e-14 C, more than the
* charge a small cell moves in an edge; at 1e-18 C the supply and pin charges converge
option method=gear reltol=1e-5 chgtol=1e-18
tran ${step} ${finish} 0 ${step}

* Charge into the pin over each swing
meas tran charge_rise integ i(vin) from=${start} to=${second}
meas tran charge_fall integ i(vin) from=${second} to=${stop}
meas tran end_rise find v(out) at=${second}
meas tran end_fall find v(out) at=${stop}
let settle_rise = abs(end_rise - ${final_rise})
let settle_fall = abs(end_fall - ${final_fall})
if settle_rise < ${settle_limit}
  if settle_fall < ${settle_limit}
    let capacitance_rise = -charge_rise / ${vdd}
    let capacitance_fall = charge_fall / ${vdd}
    print capacitance_rise capacitance_fall
  end
end
.endc
.end
