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
| flow | OpenMP threads wait passively, threads from FLOW_THREADS | this note |
| div2 deck | prints its CPU, so every run has a time | this note |

The DTC curve, the detector and the phase samples, the settling run's transient and the ten-cycle deck could not be cut further without moving a figure beyond its tolerance, and each note says what was tried.
