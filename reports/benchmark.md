# Test-suite wall times

Stage wall times as printed by `tests/run.py` (`make test`). Speed is reported
here, never asserted by a test. All runs on this machine type (Debian 13,
KLayout 0.30.8, Magic 8.3.629, ngspice 45, OpenROAD 26Q2).

| date | commit | command | cores | workers (APRON_JOBS) | tests | stage 1 | notes |
|---|---|---|---|---|---|---|---|
| 2026-12-17 | f7019ee | `APRON_JOBS=2 taskset -c 0,1 make test` in the work tree | 2 | 2 | 139 passed | 429 s | crate already compiled |
| 2026-12-17 | 7f257b9 | `bash .ci/run` in a clean clone, empty HOME, `taskset -c 0,1` | 2 | 2 | 142 passed | 566 s | excludes the cargo download and compile before the first test result |
| 2026-12-17 | f7019ee | `bash .ci/run` in a clean clone, empty HOME, `taskset -c 0,1` | 2 | 1 | 139 passed | 664 s | `.ci/run` then computed the core count after setting OMP_NUM_THREADS=1, which GNU nproc honours, so it ran one worker; fixed in 593c3bf. Excludes about 90 s of cargo download and compile before the first test result. |
| 2026-12-17 | 898107b | `bash .ci/run` in a clean clone, empty HOME, `taskset -c 0,1` | 2 | 2 | 230 passed | 638 s | the pin, gate and re-simulation fixes (pins a router can land on); other jobs shared the two cores during part of the run |
| 2026-12-17 | 7dd9cd6 | `bash .ci/run` in a clean clone, empty HOME, `taskset -c 0,1` | 2 | 2 | 309 passed, 29 failed | 873 s | the storage cells; one stage-1 test read a removed test file (fixed in the next commit), so the 28 stage-2 tests did not run (they take about 40 s on 2 cores) |
| 2026-12-17 | c258f25 | `APRON_JOBS=2 CARGO_BUILD_JOBS=2 $PYTHON_EXE tests/run.py` in the work tree (no taskset; other jobs shared the machine) | 8 | 2 | 356 passed, 2 listed misses | 1470 s | the latches' Liberty; stage 2 (the latch constraint check, its planted copies, the latch re-simulation, the hardening deck) 195 s more, 1666 s in all. The characterisation inside stage 1 took 776 s: 20 transient and 8 operating-point runs for the logic and tie cells and 304 latch runs (20 bisections of 13 runs, 40 delay transients, 4 leakage operating points) on 2 workers |
| 2026-12-17 | 56c0d26 | `bash .ci/run` in a clean clone, empty HOME, `taskset -c 0,1` | 2 | 2 | 390 passed, 4 listed misses | 1551 s | the latches' Liberty (characterised in stage 1), the routed block with the latches, the qcrit gate (stage 2); stage 2 368 s, 1919 s in all; 1934 s with the cargo download and build |
| 2026-12-17 | 35a6e65 | `bash .ci/run` in a clean clone, empty HOME, `taskset -c 2,3` | 2 | 2 | 413 passed, 4 listed misses | 1208 s | both flip-flop cells added; stage 2 372 s, 1580 s in all; 1592 s with the cargo download and build; another clean-clone CI ran on cores 0 and 1 at the same time |
| 2026-12-17 | 86e5552 | `bash .ci/run` in a clean clone, empty HOME, `taskset -c 5,6` | 2 | 2 | 485 passed, 6 listed misses | 2013 s | the flip-flops' Liberty, its checks, critical charge and the clocked block (before the DICE flip-flop's NOR2 clock gate); stage 2 771 s, 2784 s in all, 2794 s with the cargo download and build; other jobs (a second clean-clone CI, test runs) used the machine's other cores throughout |
| 2026-12-18 | 7fadf58 | `bash .ci/run` in a clean clone, empty HOME, `taskset -c 4,5` | 2 | 2 | 522 passed, 8 listed misses | 1824 s | every internal net struck by the qcrit gate (stage 2 973 s, against 714 s before), the block placed by OpenROAD's own steps, the listed misses judged by their named failure, `make signoff` to its end; before the grid benches of the re-simulation gate were merged; 2797 s in all; other jobs (a `make signoff` run, test runs) used the machine's other cores during part of the run |
| 2026-12-18 | fcc2144 | `bash .ci/run` in a clean clone, empty HOME, `taskset -c 2-7` | 6 | 6 | 555 passed, 9 listed misses | 1360 s | every input pin's capacitance from every state in the characterisation and the re-simulation gate, the Verilog gate's time unit and timed testbench; stage 2 499 s, 1859 s in all; a 2-core clean-clone CI ran on cores 0 and 1 at the same time |
| 2026-12-18 | 0017ae8 | `bash .ci/run` in a clean clone, empty HOME, `taskset -c 0,1` | 2 | 2 | 556 passed, 9 listed misses | 2678 s | the characterisation shared by test_40, test_41 and test_49 (at fcc2144 test_41 had made a second one); stage 2 1058 s, 3736 s in all: above the 60 minutes (UNMET.md U40); a 6-core clean-clone CI of the same commit ran on cores 2 to 7 during its first 35 minutes (2091 s, 556 passed) |

The slowest tests of the first run: the M1.b damage copy with its first
patched build (76 s, including the copy's dependency compile), the DRC of
every bench and the abutment array (60 s), characterisation (47 s), the
routed block (31 s).

The block gate prints its own stage times: on 2026-12-17 (`make block`,
8 cores, tools single-threaded) place 0.2 s, route 1.4 s, rcx 0.4 s, sta 0.2 s,
merge 3.4 s, drc 18.3 s, lvs 5.5 s; 29.4 s in all.
The clocked block, on 2026-12-17
(`taskset -c 7 $PYTHON_EXE flow/block/block.py --rundir run/block_ff3`, one
core, with the flip-flops' Liberty and models of the flip-flop Liberty work
at wt-ffchar 56e3665): inputs 0.2 s, place 0.3 s, cts 2.4 s, route 4.8 s,
rcx 0.4 s, sta 0.2 s, merge 2.8 s, drc 31.3 s, lvs 5.5 s, sim 0.1 s; 48.0 s
in all. tests/test_60_block.py took 106 s on 2 cores (`taskset -c 6,7`,
`tests/run.py -k test_60`), against 62 s for the block before the
flip-flops on the same machine that day.

The block placed by OpenROAD's own steps (tapcell at 37.44 um with the tap
as endcap, no cell placed by script; core 114.24 um wide), on 2026-12-18
(`make block`, affinity 8 cores, tools single-threaded, other jobs loading
the machine, load average 8 to 11): inputs 0.2 s, place 0.3 s, cts 2.1 s,
route 11.3 s, rcx 0.5 s, sta 0.4 s, merge 3.2 s, drc 74.5 s, lvs 10.2 s,
sim 0.2 s; 102.9 s in all. tests/test_60_block.py (63 tests) took 299 s
(`APRON_JOBS=2 $PYTHON_EXE tests/run.py -k test_60_block`, same load), of
which 132 s were the two FEOL DRC runs of
test_block_latchup_rests_on_the_taps_alone and 71 s the block flow.

The re-simulation gate with its grid benches (every point of every delay
and transition table, `flow/resim/gridbench.py`), on 2026-12-18, 8 cores
with other jobs at a load average of about 2, `APRON_JOBS=2`, on the
netlists of `make pex`: `$PYTHON_EXE flow/resim/resim.py --pex run/pex`
took 63.4 s (113 s of CPU) at 6acb3b3 (28 point benches) and 187.2 s
(356 s of CPU) at 37cad2c (the same 28 and 12 grids, 120 more ngspice
runs): 124 s more. The tests now measure once per test run and share it
(`tests/helpers.py` `resim_measured`; `test_40_liberty::test_resim`
199.7 s in the run below). Three measurements the tests made again at
6acb3b3 are gone (their `resim.measure` calls timed on the same
netlists): `tests/test_47_latch.py`'s (typical, every cell: 33.3 s),
`tests/test_50_flopcheck.py`'s (both flip-flops, both corners: 34.4 s) and
`tests/test_05_kinds.py`'s command (`resim.py --corners typical`: 34.2 s;
at 37cad2c `--corners typical --cells apron_inv_1`: 2.2 s), about 100 s
in all: the measurements of a test run grow by about 25 s on 2 workers.
The tests of `tests/test_40_liberty.py`, `tests/test_47_latch.py`,
`tests/test_50_flopcheck.py` and `test_05_kinds::test_kinds_resim`, run in
one process by `tests/run.py`'s runner (its test list limited to them) at
37cad2c: 98 passed, 4 listed misses, 1474 s (test_40_liberty 1253 s, of
which the characterisation 939 s; test_47_latch 107 s; test_50_flopcheck
110 s; test_kinds_resim 2.9 s).

`make signoff SIGNOFF_ARGS="--report reports/signoff.md"` at d76d80e, in a
clean clone (crate compiled in the run), on 2026-12-18 with `APRON_JOBS=4
taskset -c 0-3` while a clean-clone CI run used two other cores: 1299 s from
the cargo build to the summary (every gate ran; sensitive and qcrit failed,
`reports/signoff.md`).
