* ${title}
${models}

${subckt}

* Supply
vdd vpwr 0 ${vdd}

* Stages, each reading the output of the stage before it
${stages}

* One valid logic state on every stage output but the ring input node
.ic ${state}

.control
set num_threads=1
set numdgt=10
option method=gear ${tolerances}

* Move the delvto of shifted devices from their own values
${shifts}
tran ${step} ${window} 0 ${step}

* Find the crossings of VDD/2 after the start-up periods. The span is
* measured directly, because meas keeps seven digits of each absolute time.
meas tran first_crossing when v(${ring})=${middle} cross=${first}
meas tran last_crossing when v(${ring})=${middle} cross=${last}
meas tran span trig v(${ring}) val=${middle} cross=${first} targ v(${ring}) val=${middle} cross=${last}

* Take the swing between the two crossings. The backslashes keep the
* vector references through the template filler.
meas tran highest max v(${ring}) from=\$&first_crossing to=\$&last_crossing
meas tran lowest min v(${ring}) from=\$&first_crossing to=\$&last_crossing

* Print the window, the mean period and the swing
let window = ${window}
print window
let period = span / ${periods}
let swing = highest - lowest
print period swing

* Time the last stage over a falling and a rising edge where asked
${measures}
.endc
.end
