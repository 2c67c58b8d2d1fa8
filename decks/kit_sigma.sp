* ${title}
${models}

* Seed of the mismatch draws
.option seed=${seed}

* Supply
vdd supply 0 ${vdd}

* Copies of one device, each drawing its own mismatch
${devices}

.control
set num_threads=1
set numdgt=10
op

* Threshold shift of each copy
${reads}
.endc
.end
