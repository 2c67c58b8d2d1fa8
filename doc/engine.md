# Simulation engine

Every simulation of lucidring is a job. The deck builder fills a SPICE template from `decks/`, a pool of two workers runs the deck with `ngspice -b`, and a parser reads the `name = value` lines that the deck prints. The methods never start ngspice themselves. Every ngspice result is cached by the sha256 of its deck, of every file the deck includes and of the ngspice version, so a second build of the same decks runs no simulation.

## Failed jobs and the run folder

A command that fails prints the job, cell or file at fault. A failed ngspice job leaves its deck and log in its worker folder (`build/run/worker1` or `build/run/worker2`) and nothing is cached for it. The message gives ngspice's first error line, such as "Error on line 3 or its substitute:" (the logs in `tests/fixtures/ngspice/`). A job whose ngspice exits with a non-zero status fails at once and is never retried with a longer window, because a longer window cannot mend an error and the figures printed before it cannot be trusted. Every deck that the project writes exits 0 in normal use, the bin probe too, whose bins that do not answer print error lines.

One process at a time may run ngspice jobs in `build/run`. The pool creates `build/run/owner` exclusively and writes into it its process id and the start time of that process (field 22 of `/proc/PID/stat`). A second process stops while the first still runs, and its message names the file to remove if that process does not use the folders. An owner file whose process has ended, or whose id now belongs to a process with another start time, is stale and is replaced. Two processes that find the same stale owner at the same instant can still both run. A run whose output names another deck's circuit title fails its job, which catches that case. `lucidring bench` claims `build/bench/run` before it clears `build/bench`.

Each cache entry carries a sha256 of its key and its results, which is checked on every read. An entry that does not match it, whether a figure was changed, two lines traded places or the entry was copied under another key, stops the build with the entry's path, as a truncated entry does. An entry of the older format without that digest is read as a miss, so its job runs again and overwrites it.

## Batched decks

Loading the device models costs more than a short transient, so one deck holds many runs of one netlist, and each run prints its figures with its number. The arc decks are described in *Characterising a library*, section Arc decks, and the ring decks in *Rings*, section Runs from a saved state.

A batched deck gives the figures of single decks to their printed digits, except for last digits that ngspice moves with the control commands it runs before a `tran`. On hd inv_1 at tt_025C_1v80, a deck of the 13 committed loads at the middle slew (0.282 ns) gave the same delays, slews, swings and static powers as 13 decks of their own, and supply charges within 2.2e-6 of themselves (test `batch-equal-single`). A deck of its own that runs one `alter` of its unchanged load before the `tran` gives the supply charge of the batched run exactly (test `batch-alter-digits`), so the difference is not one of the circuit. The supply charge of a falling output is a small net of far larger currents, so it shows these digits first. At the first, fourth, tenth and last slew of the same table, one delay differed in the last of its seven printed digits (0.1 fs in 71 ps) and the supply charges differed by at most 5.8e-6 of themselves. `lucidring bench` times the same 13 points both ways, as 13 decks of their own through the pool and as one batched deck in one ngspice, in a cache of its own under `build/bench/`, and prints the cost of a point of each and their ratio (the pool's time counts both workers). In its run at commit 2bdde70, on a machine loaded by other ngspice runs, a point cost 0.326 worker-seconds as a deck of its own through the pool and 0.085 s in one batched deck, a ratio of 3.84.
