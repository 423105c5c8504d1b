# Performance

`python scripts/benchmark.py PARAMS --out FILE` runs each sign-off stage of every cell and of the
assembled tile in a child process of its own and reports its wall time and peak resident memory
(its own or its largest tool child's). Block stages: generate (SPICE, GDS, LEF), drc (Magic drc(full)
then KLayout sky130A_mr.drc), lvs (Magic extraction + netgen), extract (full R+C extraction), simulate
(the block's benches in their short form, tt/ss/ff, schematic netlist). Tile stages: generate, drc (Magic
and KLayout on the whole tile), lvs (flat extraction + netgen), extract (flat, parasitic C), density
(the kit's density checks on the tile with its fill: Magic and the KLayout maximum-density deck; the
runs below used the kit's fill, replaced since by the tile's own, built with the tile), lef (OpenROAD and
Magic read it; pins against GDS and netlist).

Machine: 8 cores (`os.cpu_count()`), each run pinned to 2 of them with `taskset -c 3,4`. The machine was
shared with three other sign-off sessions during both runs (load average 18 to 38 on 8 cores), so times
are upper bounds: the same Magic DRC of clamp_3v3 took 261 s in the first run and about 30 s on an idle
machine; the default tile's Magic DRC took 84 s alone (first measurement, same day). Memory does not
depend on the load.

Largest parameter set: tests/cases/tiles/large_clamp.toml (120-finger 3.3 V clamp; tile 23,695 um2).
Blocks built so far: the two clamps; the trim interface, bandgap and calibration comparator are not in
these figures.


### params/default.toml on 2 cores (of 8), 2026-12-16

| cell | stage | time (s) | peak memory (MiB) |
|---|---|---|---|
| clamp_3v3 | generate | 7.9 | 68 |
| clamp_3v3 | drc | 260.7 | 477 |
| clamp_3v3 | lvs | 109.8 | 101 |
| clamp_3v3 | extract | 878.2 | 188 |
| clamp_3v3 | simulate | 1048.2 | 80 |
| clamp_1v8 | generate | 2.3 | 69 |
| clamp_1v8 | drc | 110.7 | 495 |
| clamp_1v8 | lvs | 20.0 | 101 |
| clamp_1v8 | extract | 513.2 | 189 |
| clamp_1v8 | simulate | 560.7 | 80 |
| blockade_tile | generate | 5.2 | 87 |
| blockade_tile | drc | 192.0 | 471 |
| blockade_tile | lvs | 58.1 | 149 |
| blockade_tile | extract | 27.7 | 149 |
| blockade_tile | density | 84.3 | 386 |
| blockade_tile | lef | 1.6 | 86 |
| all | total | 3880.6 | 495 |

### tests/cases/tiles/large_clamp.toml on 2 cores (of 8), 2026-12-16

| cell | stage | time (s) | peak memory (MiB) |
|---|---|---|---|
| clamp_3v3_large | generate | 1.6 | 79 |
| clamp_3v3_large | drc | 60.3 | 498 |
| clamp_3v3_large | lvs | 23.8 | 112 |
| clamp_3v3_large | extract | 764.6 | 234 |
| clamp_3v3_large | simulate | 564.7 | 81 |
| clamp_1v8 | generate | 2.1 | 68 |
| clamp_1v8 | drc | 42.2 | 478 |
| clamp_1v8 | lvs | 12.9 | 101 |
| clamp_1v8 | extract | 152.0 | 188 |
| clamp_1v8 | simulate | 299.1 | 79 |
| tile_large_clamp | generate | 3.0 | 92 |
| tile_large_clamp | drc | 81.4 | 481 |
| tile_large_clamp | lvs | 25.1 | 163 |
| tile_large_clamp | extract | 25.7 | 163 |
| tile_large_clamp | density | 74.3 | 389 |
| tile_large_clamp | lef | 1.4 | 85 |
| all | total | 2134.3 | 498 |

## The CI form on 2 cores

`taskset -c 0,1 pytest tests/test_tile.py tests/test_tile_faults.py tests/test_paramsets.py` (the tile's
share of `make test`), same shared machine (load average about 25): 28 min wall, 11.7 min of CPU
(`time`: user 11m42s). Per stage (test module, setup+call+teardown, printed by tests/conftest.py):
tile 1262 s (of which the tile sign-off with stand-in blocks 932 s; 151 s when the machine was quieter),
parameter sets 371 s, planted faults 46 s. Since then the tile geometry test went from 94 s to 10 s.
Every run of `make test` prints this table for all stages at its end.

### The CI form on the small tile (2026-12-16, calibration branch's comparator)

The same three modules on the tile with the calibration branch's comparator (0.0685-0.0705 mm2, the
tile's own fill in it; one parameter set, `fingers`, DRC+LVS in CI, the other two under `full`),
`taskset -c 0,1`, on the shared machine: 633 s wall / 651 s CPU at load average 19; 1645 s wall /
593 s CPU at load average 35-38 (other sessions' ngspice jobs on the same two cores). The CPU time
(user + sys of the run and its tool children) bounds the wall time on two idle cores: 300 to 650 s,
inside the tile's 15 min budget. Per module at load 19: tile 362 s (sign-off 225 s), parameter sets
231 s (DRC+LVS of `fingers` 181 s), planted faults 39 s.
After main's calibration and trim interface merges (the small tile is main's default now), the same
three modules plus tests/test_params.py, `taskset -c 0,1`, load average about 7.5: 335 s wall / 480 s
CPU; tile 200 s (sign-off 119 s), parameter sets 105 s (DRC+LVS of `fingers` 69 s), planted faults 28 s.
