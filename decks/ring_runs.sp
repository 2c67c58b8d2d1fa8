* ${title}
${models}

${subckt}

* Supply
vdd vpwr 0 ${vdd}

* Stages, each reading the output of the stage before it
${stages}

* ${initial_note}
${initial}

.control
set num_threads=1
set numdgt=10
option method=gear ${tolerances}
let window = ${window}
print window

* Read the own values of every perturbed parameter before any run changes one
${own}

* Runs, each changing its parameters from their own values and putting them back.
* Every run prints the time it reached, so a run cut short is never taken for
* one with too few crossings. The span is measured directly, because meas
* keeps seven digits of each absolute time.
${runs}
.endc
.end
