# CI time against its budget

CI must land within 120 minutes on a machine of 2 or 8 cores, so the plan gives the whole run 200 CPU minutes as an aim and 250 as a cap, with each group of benches budgeted (the plan's Benches and runs). A core shared by two processes stretches both runs, and whether a time-out is passed then depends on what else the machine does, so CI never runs more processes than cores.

## Processes and cores

Every bench runs in one process. The model bench makes its fits one after another and runs all its model cases in one simulator process, and the ten-cycle and dtc benches make their fits after their own decks, where each used to start a worker beside them. The flow is the one bench with threads of its own, which it takes from FLOW_THREADS. .ci/run counts the cores with `nproc` and splits them as follows.

| Cores | signoff/plumb_edge.toml | Flow threads | signoff/dtc.toml |
|---|---|---|---|
| 8 or more | cores less a quarter, in jobs | a quarter of the cores | one job, beside the main configuration |
| fewer than 8 | as many jobs as cores | one | as many jobs as cores, after the main configuration |

On 8 cores that is 6 jobs, one of which may be the flow on 2 threads, and one job of the DTC's configuration, so at most 8 processes run. signoff starts runs in the order of the locked rows, which puts the settling runs behind the model, loop and flow runs. With the flow on a quarter of the cores, the settling run at ss_125C_1v71, the longest single run, starts about a quarter of an hour in and ends with the flow. The flow on 4 threads would take 23 minutes of wall time and 66 CPU minutes (flow bench, signoff sim, FLOW_THREADS=4), but it would hold 4 cores for the whole main configuration's queue and push the settling runs back.

Every time-out is set from the run's CPU alone with a margin of about two, and `patience` is back at 1. The flow's 120 minutes cover its single thread on a small machine.

## What got cheaper

| Part | Change | Note |
|---|---|---|
| model bench | its fits in one process, the C bring-up cases run on the same fits (the bringup bench and its fits are gone), the design review's cases that no row needs (R4, R5, the noisy sweep, the jitter on the worst-spur channel) moved to the model_review bench, run by `make model-review` | Loop model |
| DCO fits | shared drivers for identical code lines, the tuning search at mid word on the codes it passes, one ngspice session | Shorter block fits |
| timing noise fit | three decks in place of one, so each .noise run finds its operating point without gmin stepping | Shorter block fits |
| detector and phase fits | a first coarse sweep that holds the flip at every corner, runs that end after their last sample | Shorter block fits |
| ten-cycle bench | fits in the bench's own process, only the vectors written out are saved | Ten-cycle run: CPU |
| settling run | the DCO search from the nominal band, the divider fit stops after its second edge | Settling run: CPU time |
| dtc bench | a mismatch sample runs the ordered sweep to code 576 only, the deck saves the nodes it reads | DTC bench: CPU |
| flow | threads from FLOW_THREADS, OpenMP threads waiting passively (its saving was not measured apart; CTS and global routing still run at 2.5 to 2.7 threads' CPU on 4 threads) | this note |
| div2 deck | prints its CPU, so every run has a time | this note |

The DTC curve, the detector and the phase samples, the settling run's transient and the ten-cycle deck could not be cut further without moving a figure beyond its tolerance, and each note says what was tried.

Two things on the way broke the count. cocotb builds Verilator's C++ with up to four make jobs, so the model and logic benches briefly ran four compilers each; both now set the runner's build jobs to one. And in the clean-clone run .ci/run printed 0.0 CPU minutes for the builds and the whole run, because it read bash's `times` inside a command substitution, whose subshell has waited for no process; it now writes `times` to a file from its own shell, and fails if nothing comes back. The run's own total below is from `time` around .ci/run.

## The clean-clone run

The clean-clone run of .ci/run at 3dc3bda, with an empty HOME on 8 cores, ended signoff/dtc.toml at SIGNOFF PASS and the main configuration at SIGNOFF OPEN, with every failing row on the pending list and all four faults caught. It took 280.8 CPU minutes and 61.5 minutes of wall time, against 413.9 and 61.6 for the run of b5336f1, which started half as many jobs again as there are cores. CPU minutes by the plan's groups, each run's CPU as .ci/run printed it:

| Group | Run | Budget |
|---|---|---|
| ten-cycle loop bench, its fits included | 46.3 | 36 |
| settling runs | 50.4 | 30 |
| model bench, its fits and the bring-up cases included | 28.9 | 24 |
| the model row's circuit fault (the model bench again) | 24.1 | 24 |
| flow | 68.9 | 25 |
| DTC runs of both configurations and the layout fault | 39.6 | 30 |
| refspur, dco and its fault, div2, logic and its fault | 18.9 | 25 |
| builds, tests and signoff's own work | about 3.5 | 5 |
| total | 280.8 | 199 |

The main configuration's spec check ran from 0 to 43.5 minutes. The small runs (dco, div2, refspur, the dtc runs and samples) were done by 6 minutes, the model bench's three runs started then and took 9 to 10 minutes, the flow started at 5.7 minutes and took 37.8 minutes on 2 threads, and the settling runs started between 15 and 21 minutes and ended by 37.7 minutes, the one at ss_125C_1v71 after 22.1. The flow, repairing and routing the 3,710 buffers of a logic that misses setup by 13.66 ns, was the last run by 6 minutes. The faults then took 16.3 minutes, because signoff gives each of the three faults a third of the 6 jobs, so the model fault's three runs went in two rounds. signoff/dtc.toml, on its one job beside, ended at about 29 minutes.

## What is over

The run is 31 CPU minutes over the 250 cap and 1.5 minutes over the 60 on 8 cores. The flow is 44 CPU minutes over its budget, which the plan sets for the pipelined logic, and with that logic the run would take about 237 CPU minutes and its spec check about 38 minutes, the faults then ending it near 56. The settling runs, the ten-cycle runs, the model bench and the dtc runs are over too, each by what its transistor runs or its fits need to keep their figures within tolerance, and the pending list gives each with its CPU (ci_settle, ci_loop, ci_model, ci_dtc). A 2-core machine would need about 140 minutes for this run.

A second clean-clone run, of 7de79fa (the same benches, with the CPU count mended and the review mends), exited 0 with the same verdicts and every fault caught, and printed 272.9 CPU minutes and 61 minutes of wall time on 8 cores: ten-cycle runs 42.7, settling runs 52.4, model bench 24.7, its fault 25.2, flow 69.3, DTC runs 37.0, refspur, dco, div2, logic and faults 18.3, builds and tests 1.8.
