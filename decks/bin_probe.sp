* ${title}
${models}

* Supply
vdd vpwr 0 ${vdd}

* Devices, each port at ground or the supply
${netlist}

.control
set num_threads=1
op

* Print the supply, so that a run that stopped short is never taken for a probe
let supply = v(vpwr)
print supply

* Ask every bin of each device's model; only the bin that ngspice chose answers
${probes}
.endc
.end
