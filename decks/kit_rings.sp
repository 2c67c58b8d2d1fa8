* ${title}
${models}

* Seed of the kit's mismatch draws of this sample
.option seed=${seed}

${subckt}

* Supplies, one for each ring
${supplies}

* Rings, each stage reading the output of the stage before it
${stages}

* Logic state of every ring, at the first supply of its sweep
${initial}

.control
set num_threads=1
set numdgt=10
option method=gear ${tolerances}

* Runs, one for each ring and supply, with the other rings unpowered. Every device keeps the
* deviates that it drew when the deck was read, so all runs of the deck share one sample.
${runs}
.endc
.end
