# Simulation rate

We measured the rate of a whole-stage transient before fixing the bench lengths, with benches/rate.sp: the
schematic stage (every block as transistors) converting one level for 220 ns, which is two clock cycles from
the operating point, on one ngspice thread (num_threads=1, method=gear, reltol=1e-4).

| Run | Time step limit | Time points | Analysis time | Rate |
|---|---|---|---|---|
| `signoff sim build/work/me.toml rate --corner tt`, first cut of the stage | 50 ps (`.tran 50p`) | 4858 | 244 s | 18.5 min/us |
| same, tstep raised | 1 ns (`.tran 1n`) | 918 | 72 s | 5.5 min/us |

Both runs include the operating point. The first run was held at 50 ps by the print step, which ngspice also
takes as the largest internal step, so it took a time point every 45 ps even while nothing switched. With a
print step of 1 ns the step grows between clock edges and shrinks at each of them, and the rate came to
5.5 min/us against the plan's 4 min/us. We changed no device count or clock edge for it, because every
bench now runs in parallel on its own core and the longest transient (wake, 2.3 us) takes about 13 minutes.

Each bench's `minutes` in signoff/tutsa.toml is set from this rate with a margin of about two for the slow
corner, where the step shrinks more often.
