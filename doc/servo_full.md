# Servo over every code

The servo over every code finds the lower edge of each code on the transistor-level converter, with the controller in the loop, by the damped servo of "A Powerful Extension of Servo-Loop Method for Simulation-based A/D Converter Testing" (Section II), at N = 6 and epsilon 2/3. It then runs the same servo at N = 10 over the same codes on the real-number model, whose parameters come from block runs of the same extracted cells at the same corner, and sets the two side by side. The harness is brasar/servo_full.py, run by `make servo-full` as the command bench servo_full of benches/servo.toml. That configuration includes signoff/brasar.toml and sits outside signoff/, so CI never runs it, while the header, the netlists and the simulator's init are the ones signoff gives every converter bench.

## Harness

Each iteration of the servo splits the codes under test into contiguous ranges of nearly equal size (eight by default) and converts each range in one ngspice run, in a folder of its own (transistors/iterationK/rangeJ) with one thread, all ranges at once. A run is a free-running transient like the function bench. It converts its codes in ascending order, one conversion a frame, with the input stepped at clock 5 of every frame, after that frame's sampling instant, so the next frame tracks the new level. The input comes through the fixture's 1 kΩ sources at a common mode of 0.75 V, and the controller image is linked into each run's folder.

The first two frames of a run convert its first input and are not read. The conversions right after reset start from the reset state instead of from a neighbouring conversion, and the agreement bench takes the third conversion after reset as its steady state, so the first code read is that one.

Every frame that is read has its own measure of the code as valid falls, and the log is read strictly by brasar/ngspice_log.py. A run that exits non-zero, an ngspice error, a missing or garbled measure, a code that is not a whole number from 0 to 1023, or a last valid that does not fall where the last frame ends stops the target with a non-zero exit that names the range, the iteration, its codes and its log.

| output | contents |
|---|---|
| command.log | progress of every iteration with its CPU time (the children's, from resource) and wall time, the worst DNL and endpoint INL with their codes, the missing codes, CPU and wall time of the transistor runs, CPU time a code read and a frame simulated, the model's parameters and figures, the comparison, and the total CPU and wall time |
| edges.csv | every code's edge in LSB from the ideal midscale, whether it is missing, its DNL (every code whose upper edge is in the range) and its endpoint INL over the range |
| comparison.csv | for every code, both edges, model less transistors, both missing flags, both DNL and both endpoint INL |
| transistors/, model/ | each range's deck and log; the model's block runs, parameters and Icarus runs |

A missing code has a DNL of -1 and no INL, and the code below it keeps its full width, as on the model. The edge difference is taken only at codes that appeared in both.

## Simulator settings

signoff writes the [spice] init of signoff/brasar.toml (`set xtrtol=7`, with one thread) into a .spiceinit of the output folder and points SPICE_USERINIT_DIR at it, for plain decks and command benches alike. ngspice reads a .spiceinit in its working folder in preference to that one, so the range folders hold none. Each deck prints xtrtol and num_threads from a .control block, and the harness stops unless every run had the xtrtol of signoff's init and one thread. The runs then share the convert and function benches' header, fixture (reltol 1e-4) and time step (2 ns print step, 10 ns largest), and their logs show ngspice's "Override trtol to 7 for xspice 'A' devices", as the function bench's log does.

## Running it

```
make servo-full SERVO_FIRST=480 SERVO_LAST=544
```

| variable | default | meaning |
|---|---|---|
| SERVO_FIRST, SERVO_LAST | 1, 1023 | codes under test |
| SERVO_N | 6 | iterations of the transistor servo |
| SERVO_CORNER | tt | corner, on nominal devices |
| SERVO_RANGES | 8 | ngspice runs an iteration, all run at once |
| SERVO_RELTOL | empty | an .option reltol line after the fixture's, for the study of the simulator's noise near an edge |
| SERVO_SAVE | empty | nodes saved beyond the code read-out, with spaces between them, for the same study |
| SERVO_OUT | build/servo-full | output folder, emptied first |

SERVO_RANGES sets how many cores the target takes. The bench's ceiling is twelve hours.

## Short run

The figures in this section are from the converter with the comparator, both arrays, the samplers and the drivers extracted from their layouts and the vcm block and the buffers from their schematics, at tt on nominal devices, on a machine shared with other work.

To time the machine, the function bench ran once at tt on commit bee08c2 (`signoff sim signoff/brasar.toml function --corner tt`, load average about 3.7). It took 132.8 s of wall time and 132.4 s of CPU, 122.9 s of it ngspice's analysis, against the 87 s that CI's recorded run took with six runs at once (the README, section Sign-off). That is 14.4 s of CPU a simulated microsecond.

The target then ran on commit b90636f over codes 508 to 515 in two ranges at N = 2 (`make servo-full SERVO_FIRST=508 SERVO_LAST=515 SERVO_RANGES=2 SERVO_N=2 SERVO_OUT=build/servo-trial`), with the load average rising from 5.4 to about 10 during the run.

| iteration | runs | CPU (s) | wall (s) |
|---|---|---|---|
| 1 | 2 | 267.4 | 140.0 |
| 2 | 2 | 209.5 | 112.9 |

The transistor runs took 476.9 s of CPU for 24 frames, 16 of them read, which is 19.9 s a frame and 29.8 s a code read, because a range of four codes spends a third of its frames on warm-up. The model's block runs took 12.9 s of CPU and its servo 0.3 s. The whole target took 490.1 s of CPU and 266.1 s of wall time by its own count.

At N = 2 the servo resolves 2/3 LSB only, so the edges of this run test the harness and are not a measurement. Code 512 was reported missing because neither of its two conversions read 512. The integrators start on the ideal edges, and the converter read 511 at 0 V and 513 at exactly +1 LSB. The model at N = 10 put the edge of code 512 at -0.108 LSB, and model less transistors ranged from -0.330 to +0.371 LSB over the codes, within the 2/3 LSB step of the transistor servo.

## Simulator noise near an edge

A conversion within a few tenths of an LSB of an edge can depend on the simulator's step control, and the servo converts exactly there. We measured it before the trial on the converter with every leaf extracted, at tt on nominal devices, commit 6be1ab4: the edges of codes 972 and 973, in one range, by the servo at N = 6 and N = 8, at the fixture's reltol of 1e-4 and at 3e-5, and with the code read-out alone saved or with top_p, top_n and cmp_clk saved as well. The eight runs went at once, one a core (build/noise/run.sh, which calls `signoff sim benches/servo.toml servo_full --corner tt -D first=972 -D last=973 -D ranges=1` with the iterations, reltol and save list of each run).

| N | reltol | saved | edge 972 (LSB) | edge 973 (LSB) | CPU a frame (s) | CPU of the transistor runs (s) |
|---|---|---|---|---|---|---|
| 6 | 1e-4 | code read-out | 459.584 | 460.584 | 35.1 | 842 |
| 6 | 1e-4 | and three nodes | 459.584 | 460.584 | 33.5 | 803 |
| 6 | 3e-5 | code read-out | 459.584 | 460.584 | 45.0 | 1081 |
| 6 | 3e-5 | and three nodes | 459.584 | 460.584 | 46.0 | 1104 |
| 8 | 1e-4 | code read-out | 459.614 | 460.614 | 33.1 | 1058 |
| 8 | 1e-4 | and three nodes | 459.614 | 460.614 | 34.2 | 1094 |
| 8 | 3e-5 | code read-out | 459.614 | 460.614 | 43.1 | 1378 |
| 8 | 3e-5 | and three nodes | 459.614 | 460.614 | 42.7 | 1367 |

Every one of the 112 conversions gave the same code in all four runs of its N, iteration by iteration, although the last iterations at N = 8 put the input within 0.06 LSB of the edge. The spread is therefore below what the servo resolves here, and reltol 3e-5 only cost 30 % more CPU. The full run keeps the fixture's reltol of 1e-4 and saves the code read-out alone. This holds for these two codes at tt, with the input common mode at 0.75 V. The case that raised the question, a first code at ss_cold with the input common mode at 0.80 V that changed when three more nodes were saved, was not rerun here.

Both edges lie 0.39 to 0.42 LSB below their ideal places at 460 and 461 LSB from midscale. The comparator's kickback against the drivers accounts for about 0.28 LSB of that at these trials (the Real-number model note).

## Trial over codes 480 to 544

The trial covers the midscale carry and its neighbours on the converter with every leaf extracted, at tt on nominal devices: `make servo-full SERVO_FIRST=480 SERVO_LAST=544` on commit 6be1ab4, eight ranges of eight or nine codes, N = 6, reltol 1e-4, with nothing else running on the machine's eight cores. It took 2395 s of wall time and 17119 s of CPU in all.

| iteration | CPU (s) | wall (s) |
|---|---|---|
| 1 | 2871.6 | 388.9 |
| 2 | 2919.0 | 409.4 |
| 3 | 2929.9 | 384.7 |
| 4 | 2791.2 | 375.9 |
| 5 | 2958.9 | 406.7 |
| 6 | 2657.2 | 359.7 |

The transistor runs took 17128 s of CPU for 390 conversions read and 486 frames simulated, 35.2 s a frame and 43.9 s a conversion read, since a range of eight codes spends a fifth of its frames on warm-up. The model's block runs took 35.8 s of CPU (16.1 s of it the kickback search) and its servo 1.5 s.

| figure | transistors, N = 6 | model, N = 10 |
|---|---|---|
| worst DNL (LSB, code) | -0.263 at 524 | -0.176 at 488 |
| DNL of code 511 | +0.239 | +0.024 |
| DNL of code 512 | -0.263 | -0.036 |
| worst endpoint INL over the range (LSB, code) | +0.239 at 512 | +0.109 at 495 |
| missing codes | none | none |
| edges less ideal, mean and spread over the 65 codes (LSB) | -0.109, 0.051 | -0.025, 0.073 |

Model less transistors ranges from -0.133 LSB at code 512 to +0.255 LSB at code 488, with a mean of +0.084 LSB and a spread of 0.086 LSB. The transistor edges all lie on a few points of the servo's grid at N = 6, whose last step is 0.13 LSB, so each differs from its true place by up to about that much, and a DNL taken from two of them by up to about 0.26 LSB. That is why the transistor DNL of codes 511 and 512 reads ±0.25 LSB while the model's reads under 0.04 LSB. The mean difference of +0.084 LSB is the comparator's threshold in the converter, slightly above the offset that the model takes from the comparator alone (the Real-number model note). No difference here exceeds what the two servos resolve together, so no term beyond the kickback is called for by this range.

## Cost of the full range

Codes 1 to 1023 in eight ranges at N = 6 simulate 6 x (1023 + 16) = 6234 frames. At the trial's 35.2 s of CPU a frame that is 61 CPU-hours. The trial kept 7.4 of the eight cores busy on average, so the whole range would take about 8.3 hours of wall time on this machine, and it must be run in parts: about 250 codes a part fit in two hours. The architecture's estimate of 2 to 3 hours assumed 12.5 s of CPU a simulated microsecond, and this machine took 35 s with eight runs at once. The full range has not been run.
