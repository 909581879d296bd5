# Simulation rate

We measured the rate of a whole-stage transient before fixing the bench lengths, with the rate bench: the
schematic stage (every block as transistors) converting one level for 220 ns, two clock cycles, on one
ngspice thread (num_threads=1, method=gear, reltol=1e-4).

| Run | Stage | Time step limit | Time points | Analysis time | Rate |
|---|---|---|---|---|---|
| rate bench at tt, operating point first | first cut | 50 ps (`.tran 50p`) | 4858 | 244 s | 18.5 min/us |
| same | first cut | 1 ns (`.tran 1n`) | 918 | 72 s | 5.5 min/us |
| `signoff sim signoff/tutsa.toml rate --corner tt`, from zero (uic) | switches sized for ss and -40 C | 1 ns | 1137 | 108 s | 8.2 min/us |

The first run was held at 50 ps by the print step, which ngspice also takes as its largest internal step,
so it took a time point every 45 ps even while nothing switched. With a print step of 1 ns the step grows
between clock edges and shrinks at each of them. The third run was made while eight other ngspice runs
shared the machine's eight cores, so part of its rise is contention. The rest comes from the start from
zero with ramping supplies and from the wider switches.

We kept the device count and the clock edges. Every bench runs on its own core, the whole-stage transients
of one run add up to about 20 us (residue 1.2 us at seven points, wake 2.3 us and cosim 3.0 us at three
corners, power-down 1.2 us at three corners, power 0.5 us), and the longest single run is the cosim bench at
about 25 to 40 minutes. Each bench's `minutes` in the sign-off configuration allows about twice its
expected time at ss_cold.
