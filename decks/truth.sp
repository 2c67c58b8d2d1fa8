* ${title}
${models}

${subckt}

* Supply and the input sources, all low until the first state sets them
vdd vpwr 0 ${vdd}
${sources}
xdut ${connections} ${cell}

.control
set num_threads=1
set numdgt=10

* Operating points, one for each input state, each printing every output voltage.
* Every state destroys its plot after printing, because a state whose operating
* point made no plot would otherwise print the voltage of the state before it.
${states}
.endc
.end
