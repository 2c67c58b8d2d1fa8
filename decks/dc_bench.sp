* ${title}
${models}

* Devices under test, each with its own source, gate and drain supplies
${devices}

.control
set num_threads=1
set numdgt=10

* Read the own values, then take the nominal operating point
${own}
op
${nominal}

* Apply the deviations and take the operating point again
${shift}
op
${shifted}
.endc
.end
