# Characterisation cost: one register, one corner

Figures of `bash bench/char_speed.sh` run on commit ceb40f4 on this 8-core machine, alone
(`bench/char_speed.txt`, 2026-12-17): wl_etl2_1 at typ on the same extracted netlist, the previous
characteriser (flow/char.tcl of f07de25: the whole corner in one ngspice session, the deck in
ngspice's control language) and the new one (flow/char/char.tcl: 14 sessions), each on one core,
side by side (the same machine state for both); then the new one on all 8 cores. CPU = user +
system of the command and all its children (GNU time).

| | previous, one core | new, one core | new, 8 cores |
|---|---|---|---|
| CPU | 686.0 s | 415.8 s (0.61 x) | 446.7 s |
| wall | 686.2 s | 416.0 s | 112.0 s (0.16 x) |

The new one's CPU per block (its sessions' own time, one core): delay and power 81.7 s (7 rows),
setup and hold 286.8 s (4 sessions), minimum pulse width 32.8 s, D pin charge 12.9 s, leakage
0.4 s, the driver waveform about 1 s. On 8 cores the sessions of one corner take 112 s, the
longest of them (hold, rising D) 98 s; in `make lib` the three corners' 42 sessions share the
cores (182 s on 8 cores, 586 s on 2, see README).

The previous characteriser's blocks, each in a session of its own (its `--blocks`, each with its
6 s driver run; pulse width and D charge without the hold results that place them), measured
earlier the same day with eight sessions on the eight cores: delay 232 s, setup and hold 604 s,
pulse width 75 s, D charge 40 s, leakage 14 s; alone it takes 686 s for all of them (above).

Target (OPEN-FIGURES.md, `bench.char_cpu_per_register_corner`): at most 150 CPU-s. Not met: 416 s.
Where it goes: a constraint trial is one transient of 6 to 16 ns at a 20 ps maximum step (at
40 ps, as the previous deck ran, CLK->Q came out 2 ps long, which moved a hold 21 ps from the
5 ps reference: the previous deck's own hold at 18.6 ps CLK and 2.5 ns D is 21 ps off it), about
600 time points, half of them the 20 points of each driver-shaped edge (each point a breakpoint
that costs the integrator about five steps) and half the flat stretches the step caps (the
initialising pulse, the recovery low, the CLK high until the window closes); 4 x 16 points take
about 450 trials. Measured and not taken: no step cap outside the edges (the error control alone
put CLK->Q up to 60 ps off at the slowest CLK), points closer than 5 ps dropped from the fastest
edges (a hold moved 6 ps), breakpoints as a local step cap (about five steps per breakpoint).
Next: restart each trial from the state after its initialising pulse (ngspice's snsave / snload
gave the same CLK->Q within 0.01 ps on this bench, but a reload parses the kit's model library,
0.25 s, as long as a trial: it needs the models this bench uses pre-extracted), which would leave
about half of each trial.
