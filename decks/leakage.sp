* ${title}
${models}

${subckt}

* Supply and static inputs
vdd vpwr 0 ${vdd}
${sources}
xdut ${connections} ${cell}

.control
set num_threads=1
set numdgt=10
op

* Power from every source
let leakage = ${power}
print leakage
.endc
.end
