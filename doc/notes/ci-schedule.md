# CI: the machine is CPU-bound and the loop benches start late

CI on a fresh clone of 7f2e231 with an empty HOME took 76 minutes on the 8 cores, against 45. `time` around .ci/run counted 519 minutes of user and 3 minutes of system CPU time, so the cores were busy for about 86 % of the run. Building the netlists and the tests took 61 s, the spec phase of `signoff run` 3697 s and the fault phase 771 s.

signoff starts bench runs in the order of the rows, about eight at a time: the three vco runs and the duty bench's 60 mismatch samples first, then the model, the loop and the logic, and then the block benches of the project's own rows. The loop benches therefore started only at 849 to 887 s, when the last duty samples had started. From then on the three loop benches (three ngspice processes each), the three model benches (four each) and the block benches shared the cores, and the load average reached 22 in the first half of the spec phase. The fault phase runs each planted fault's bench at two corners at a time, so it takes about two runs of the vco or model bench.

## Three rounds of cuts

| round | what was cut | CI | CPU time | loop bench a corner |
|---|---|---|---|---|
| before | | 97 minutes | | 37 minutes at ff_cold (signoff sim) |
| first | paused runs that end once settled or locked, the model's block runs from one pool, shorter detector, divider and duty runs, source stepping where gmin stepping failed | 87 minutes (56e7a4e) | | 48 to 55 minutes |
| second | multiplied still ring stages and clock pins, the release at a 0.5 ns step, the pump's dc sweeps, the divider's modulus clock, duty band 0 at a fixed step, no idle pump in the kick runs | 81 minutes (01b273c) | 548 minutes | 44 to 51 minutes |
| third | ring points and duty from source stepping first, shorter band-point and duty runs, multiplied ring load in the detector runs, the vco and drift runs without reloads, the release ahead of the table | 76 minutes (7f2e231) | 522 minutes | 44 to 47 minutes |

Each round is described with its figures before and after in the bench notes (loop-bench-wall-time, loop-bench-cpu-time, loop-ring-operating-point, model-bench-runtime, model-bench-cpu-time, ring-bench-runtime, and the pump, detector and divider notes). The third round moved no figure beyond its own scatter, and it saved less than a tenth of the CPU time, because nearly all of it is the evaluation of the PSP transistor models and the solver's time points follow the circuits' own edges.

## Why 45 minutes is out of reach with these benches

The loop bench's release run at ss_hot needs 238 reference cycles to pass the lock test (the model predicts the same 238), at about 7.5 s of CPU time a cycle, so it takes about 30 minutes on a core of its own. It can start only once the band search and the table points around its path have run (331 to 512 s into the bench in this run), and the bench can start only when the duty samples have all started. The fault phase then runs the model bench twice in a row at its corners (771 s in this run). Even if no other run took the loop's cores, this chain is about 14 minutes to the last duty sample's start, 6 to the release's start, 30 for the release and 13 for the faults, which is over the 45 minutes. The total CPU time, at the cores' use of this run, would also have to fall from 522 to about 310 minutes.

What would change that is a different simulation, not a faster one: fewer transistors in the settling runs (the detector's five kit flip-flops hold 170 of their 605), a settling criterion shorter than the lock test's 64 cycles, or fewer corners or samples. None of these is taken, since the specification asks for every analog block as transistors in the closed loop at each corner and locks the duty samples. ci_time and loop_bench_time stay in signoff/pending with these figures.

## Detector transistors

The detector holds the largest share of the settling runs' 605 transistors (counted from the tt release deck of the CI run of 01b273c, 529 of them in these blocks): pfd 254, of which 170 are its five kit flip-flops of 34 transistors each, cp 92, bias 63, preset 38, the ring's gate load 44, the lockwin load flip-flop 34 and refbuf 4.
