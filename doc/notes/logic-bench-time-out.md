# Logic bench: ran past its 10 minutes under CI's load

A CI run on the tree after 01b273c ended SIGNOFF FAIL. logic_search failed in the spec phase, and the fault search_reversed could then catch nothing, because its row failed without the fault too. The run's log printed only part of the spec table, so the failing item itself was not read. In the CI run of 01b273c (the same bench) the logic bench had taken 502 s of its 600 s time-out, beside the loop and model benches at a load near 15, and under the fault, on a less loaded machine, 329 to 358 s.

The bench was run again by hand on the CI run's tree (`python3 -m logic.bench`, load about 5): the band-edge sweep of 920 loops took 167 s, the 35 cases 15 s, and it printed sweep_failures = 0 and failures = 4, as in CI. It printed the same with numpy's AVX-512 kernels turned off (NPY_DISABLE_CPU_FEATURES), so a host without them gives the same figures. The bench's work is fixed by its seed, and only its run time depends on the load.

The bench now has 30 minutes (minutes = 30 in signoff/txpll.toml), which is three times its longest run seen under load.
