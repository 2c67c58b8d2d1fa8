* ${title}
${models}

${subckt}

* Supply, side pins and a straight input ramp, rising in the first run
vdd vpwr 0 ${vdd}
${sides}
vin in 0 dc 0 pwl(0 0 ${start} 0 ${end_1} ${vdd})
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

* Edge 1, input rising, a run of its own from the DC operating point of its input low.
* Each edge prints its figures only where the output settled at its window's end.
tran ${step} ${finish_1} 0 ${step}
meas tran in_1 when v(in)=${input_rise} rise=1
meas tran out_1 when v(out)=${output_1} ${edge_1}=1
meas tran lower_1 when v(out)=${lower_1} ${edge_1}=1
meas tran upper_1 when v(out)=${upper_1} ${edge_1}=1
meas tran charge_1 integ i(vdd) from=${start} to=${stop_1}
meas tran begin_1 find v(out) at=${start}
meas tran end_1 find v(out) at=${stop_1}
let settle_1 = abs(end_1 - ${final_1})
if settle_1 < ${settle_limit}
  let delay_1 = out_1 - in_1
  let slew_1 = abs(upper_1 - lower_1) / ${derate}
  let supply_1 = -${vdd} * charge_1
  let swing_1 = end_1 - begin_1
  print delay_1 slew_1 supply_1 swing_1
end
destroy all

* Edge 2, input falling, a run of its own from the DC operating point of its input high
alter @vin[pwl] = [ 0 ${vdd} ${start} ${vdd} ${end_2} 0 ]
tran ${step} ${finish_2} 0 ${step}
meas tran in_2 when v(in)=${input_fall} fall=1
meas tran out_2 when v(out)=${output_2} ${edge_2}=1
meas tran lower_2 when v(out)=${lower_2} ${edge_2}=1
meas tran upper_2 when v(out)=${upper_2} ${edge_2}=1
meas tran charge_2 integ i(vdd) from=${start} to=${stop_2}
meas tran begin_2 find v(out) at=${start}
meas tran end_2 find v(out) at=${stop_2}
let settle_2 = abs(end_2 - ${final_2})
if settle_2 < ${settle_limit}
  let delay_2 = out_2 - in_2
  let slew_2 = abs(upper_2 - lower_2) / ${derate}
  let supply_2 = -${vdd} * charge_2
  let swing_2 = end_2 - begin_2
  print delay_2 slew_2 supply_2 swing_2
end
destroy all

* Static supply power at each input level, for the leakage of each window.
* A current sampled at a window's end would hold the next edge's charging
* current, which the window length then multiplies.
alter vin dc=${vdd}
op
let static_high = -${vdd} * i(vdd)
print static_high
alter vin dc=0
op
let static_low = -${vdd} * i(vdd)
print static_low
.endc
.end
