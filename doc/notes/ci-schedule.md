# CI: the machine is CPU-bound and the loop benches start late

CI on a fresh clone of 01b273c with an empty HOME took 81 minutes on the 8 cores, against 45. `time` around .ci/run counted 545 minutes of user and 3 minutes of system CPU time, so the cores were busy for about 84 % of the run. Building the netlists and the tests took 28 s, the spec phase of `signoff run` 3922 s and the fault phase 858 s.

signoff starts bench runs in the order of the rows, about eight at a time: the three vco runs and the duty bench's 60 mismatch samples first, then the model, the loop and the logic, and then the block benches of the project's own rows. The loop benches, which take 44 to 51 minutes each, therefore start only at about 700 s, when the last duty samples have started. From then on the three loop benches (three ngspice processes each), the three model benches (four each) and the block benches share the cores, and the load average stayed near 15 for most of the spec phase. The fault phase runs each planted fault's bench at two corners at a time, so it takes about two runs of the vco or model bench.

| phase | previous CI run (56e7a4e) | this run (01b273c) |
|---|---|---|
| build and tests | 17 s | 28 s |
| spec | 4101 s | 3922 s |
| faults | 1094 s | 858 s |
| whole of .ci/run | 87 minutes | 81 minutes |

The CPU cuts of this round (doc/notes/loop-bench-cpu-time.md, ring-bench-runtime.md, model-bench-runtime.md, and the pump, detector and divider notes) saved less wall time than CPU time. The bias bench, whose deck did not change, took 597 to 720 s against 333 to 430 s, because it started at 883 s instead of 1333 s and ran beside the three loop benches. For CI to take 45 minutes its CPU time must fall to about 360 minutes at the same use of the cores. Nearly all of that time is the evaluation of the transistor models, so what remains is fewer transistor runs or shorter ones: the loop bench's release run alone costs about 160 cycles at tt and 238 at ss_hot, at about 7.5 s of CPU time each.

The detector holds the largest share of the settling runs' 605 transistors (counted from the tt release deck of this run, 529 of them in these blocks): pfd 254, of which 170 are its five kit flip-flops of 34 transistors each, cp 92, bias 63, preset 38, the ring's gate load 44, the lockwin load flip-flop 34 and refbuf 4.
