* ${title}
${models}

${subckt}

* Supply, side pins, and the input ramp and load of the first run
vdd vpwr 0 ${vdd}
${sides}
vin in 0 dc 0 pwl(${ramp})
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

* Runs, one for each load and input edge, each a transient of its own from the DC
* operating point of its initial input level, with its own ramp timing, step and window.
* Every run prints the time it reached, so a run cut short is never taken for one whose
* output did not settle, and prints its figures only where the output settled at its
* window's end.
${runs}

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
