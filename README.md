# blockade-ref

A Python generator for an ESD-protected, trimmable voltage-reference tile on SKY130. One parameter set
(TOML) gives the SPICE netlist, the GDS and the LEF of every block and of the tile, and `signoff` proves
them: Magic full DRC, the kit's KLayout DRC deck, netgen LVS with device sizes, parasitic extraction and
ngspice benches on the schematic and the extracted netlists, judged against one specification table.

The user's brief is `../shared/brief/mission.md`; the engineering numbers behind every default are in
[docs/hand-analysis.md](docs/hand-analysis.md); the limits are in [spec/spec.toml](spec/spec.toml).

## Set-up (a fresh machine with the tools and the kit at $PDK_ROOT)

```sh
make tile    # venv, then builds the default tile (params/default.toml) into build/tile and signs it off
             # (short bench form; `make tile-full` for every corner with R+C extraction)
make test    # the test suite (this is what CI runs)
```

Both create `.venv` with Python 3.11 and install the pinned dependencies first. They need ngspice 45,
Magic, netgen and KLayout on PATH and `PDK_ROOT` pointing at the folder holding `sky130A` (default
`/opt/pdk` in CI).

`make tile` writes `build/tile/report.json` and `build/tile/datasheet.md` and exits non-zero if any
specification row, DRC or LVS check fails, or while a block of the tile is not built yet: such blocks are
reported as `missing`, never as passing.

## Command line

```sh
blockade build   PARAMS.toml -o DIR [--block clamp|trim_if|bandgap|calibration]
blockade signoff PARAMS.toml -o DIR [--block B] [--quick] [--corners tt ss ff ...]
blockade check   DIR/report.json      # re-judge a report against the table
```

`build` writes `DIR/<cell>.spice`, `DIR/<cell>.gds`, `DIR/<cell>.lef`. `signoff` also writes
`report.json` (`rows`: block, cell, row, quantity, corner, view, measured, limit, brief, unit, margin,
pass; `checks`: cell, tool, kind, errors, result, log) and `datasheet.md`, prints progress and a
summary table, and exits 1 on any failure (naming it), 2 on a bad parameter or a missing kit (before
anything is written), 3 when a tool run fails (naming the tool, the cell and its log). Output folders are
written to a temporary sibling and moved into place only when complete. Tool run folders and logs stay
under `build/run/`.

## Layout library

gdstk: a small, fast C++ library with a plain Python API for polygons, references and labels, enough to
draw every shape ourselves, and it writes GDS that Magic and KLayout both read. The KLayout binary on
the machine runs the kit's DRC deck and the project's own layout rule checks.

## Layout of the repository

- `blockade/` one package: `params.py` (typed, frozen, validated parameters), `pdk/` (kit facts, traced
  to the kit files), `spec.py` + `checker.py` (the table and the one place that judges it),
  `runners/` (ngspice, Magic, netgen, KLayout, and the project's latch-up rule: every PMOS/NMOS pair
  must be separated by a tap ring, run on every block in sign-off), `layout/` (shared device
  drawing: multi-finger MOS, a small MOS in its own ring, diodes, resistors, rings, LEF),
  one folder per block (`clamp/`, `trim_if/`, `bandgap/`, `calibration/`, `tile/`) with its parameters,
  netlist writer, layout writer and benches.
- `spec/spec.toml` the specification table; `spec/frozen.toml` the limits frozen at milestone 1.
- `params/default.toml` the default parameter set; `tests/cases/` test inputs the project writes.

## Status of the blocks

| block | netlist | layout, DRC, LVS | benches | in sign-off |
|---|---|---|---|---|
| clamp (clamp_3v3: 88 x 50 um fingers folded in 2 rows, 86.6 x 106.6 um; clamp_1v8: 104 x 42.5 um in one row, 199.8 x 46.5 um) | yes | yes: Magic and KLayout DRC clean, netgen LVS with sizes | power-up, leakage, HBM/TLP stress, on-time, EFT recovery; planted faults | yes |
| trim_if | yes | yes: Magic and KLayout DRC clean, netgen LVS with sizes, latch-up rule clean | function, delay, static currents, power-up (both supplies ramped: time until T follows D); two-domain stress (both clamps, diode pair, substrate, 5 channels): HBM/TLP both polarities on VDD1-VSS2 and VDD1-VDD2, ND-mode MM; planted faults (GC-NMOS deleted, driver ring removed, layout short and open) | yes |
| bandgap | yes | yes: Magic and KLayout DRC clean, netgen LVS with sizes, latch-up rule clean; 0.01649 mm² | Iq, trim range/step/monotonicity, TC at the corners and over the fixed-seed Monte Carlo (the tc row's corner mc: each run at its own trimmed code; CI seeds 1..4, full form 40), PSRR, start-up, Monte Carlo after trim (histogram in the datasheet); planted PTAT-resistor fault | yes |
| calibration (cal_comparator) | Verilog controller (calib_ctrl.v, also drives the comparator's phases AZ, SELA, SELB), auto-zeroed comparator (MIM capacitors, thin-oxide switches, OTA held in reset unless it compares) and down-shifter | yes: Magic and KLayout DRC clean, netgen LVS with sizes, latch-up rule clean; 94.4 x 52.0 um (0.0049 mm²) | Verilator lint, unit bench; comparator offset Monte Carlo; closed loop in ngspice (d_cosim + Verilator) with trim_if, bandgap and comparator as transistor netlists (CI: a subset of start codes and one Monte Carlo seed; `signoff` without `--quick`: all 32 start codes and 40 seeds) | yes |
| tile | yes (all four blocks) | yes: full Magic and KLayout DRC, flat netgen LVS, latch-up rule, the tile's fill and the kit's density checks, LEF in OpenROAD and Magic; planted spacing cut, short, open, mis-sized device and fill spacing; 308.5 x 189.3 um = 0.0584 mm² (row: 0.06 mm²) | the blocks' benches on each block's own netlists (schematic and extracted); the tile's flat parasitic extraction is made and checked, not simulated yet | yes |

Known misses (measured; the sign-off report and docs/hand-analysis.md carry the figures):
- bandgap tc, corner mc (the worst TC of the fixed-seed Monte Carlo runs, each at its own trimmed
  code): every process corner passes (22.1-24.6 ppm/°C schematic, 21.9-24.5 extracted), but the worst
  of 40 runs is 44.8 ppm/°C schematic (13 of 40 above 30) and 40.4 extracted (8 of 40); CI (seeds
  1..4): 37.8 schematic, 27.5 extracted; the CI test is a strict xfail naming these figures. Why and
  what it would take: docs/hand-analysis.md section 4, "TC over the Monte Carlo runs".
- issue 7's tile-level reruns: the bandgap, clamp, cross-domain stress and calibration benches run on
  each block's own netlists (schematic and block extraction), not on the extracted tile.

Blocks marked missing are reported as missing by `signoff`, never as passing. Their tests carry the
`wip` marker and run with `pytest -m wip`; `make test` (CI) runs everything else.

The quick form (`--quick`, CI) extracts parasitic capacitance for the extracted view; the full form
extracts resistance and capacitance (a clamp's full R network is about 120,000 resistors), reduces the
R network exactly for DC (`blockade/runners/netreduce.py`: about 20,000 resistors for clamp_3v3) and
checks that each device terminal keeps its DC resistance to the pins (a `netreduce` check in the report).
The datasheet also lists each clamp's current capability (TLP current at a 5 V rail, per corner) and the
planted feedback fault's latched rail and current, with a plot (PNG beside datasheet.md).

## The tile

`blockade/tile/`: `assemble.py` places every block registered in `blockade/blocks.py` from the one parameter
set (the smallest floorplan that routes, computed from the blocks' sizes, pins and met4; the default tile:
bandgap and trim interface in a row under the 1.8 V clamp's 104-finger strip, the comparator under the
folded 3.3 V clamp beside them; docs/hand-analysis.md 5.1), lays
the four supply rails in met5 over everything (each one the tile's supply pin over its own clamp,
stitched to the clamp's met3 plate), reaches the other blocks' supply pins with met4 branches and their
signal pins with met4 risers to a met3 channel above the blocks, and puts the signal pins (VREF, the
external reference VEXT, the controller's CMP and CODE0..4; the controller itself is Verilog) on the
top edge. `power.py` states the stress-current rule (the clamp's: 0.05 A/um^2 for the 1.33 A HBM peak,
so met5 63 mA/um, met3/met4 42 mA/um, via3 2 mA and via4 32 mA per cut) and the tile checks every rail,
branch and via stack against it. The 1.8 V clamp sits under the kit's substrate-cut marker so that
extraction keeps VSSD apart from VSSA (they join only through the substrate). A block not built yet is
simply absent; a parameter set whose clamps cannot carry the rails is rejected (exit 2) before any run.

`signoff.py` (run by `blockade signoff` on the whole tile): Magic drc(full) and KLayout sky130A_mr.drc
(feol, beol, offgrid) on the tile with its own fill (`fill.py`: floating squares on the kit's fill layers,
on the layers below the kit's minimum density only, to the minimum plus 0.05, with the sizes and
keep-outs of the kit's `wafflefill` style) and the kit's density checks (libs.tech/magic/check_density.py limits, in
its whole-layout form, since its 700 um window is larger than a tile; and, in the full form, the
maximum-density deck libs.tech/klayout/drc/met_min_ca_density.lydrc); flat extraction and netgen LVS
against the tile netlist (no black box: every block's devices are compared); parasitic extraction;
the LEF read by OpenROAD (on the kit's sky130_fd_sc_hd technology LEF, at run time) and by Magic, with
its pins checked against the GDS pin labels and the netlist ports; the tile area with each block's
share of the frozen 0.06 mm2. Parameter sets of whole tiles are in `tests/cases/tiles/`.

What a block needs to slot into the tile: its `Instance` in `blockade/blocks.py`, a prBoundary, and for
every port of its netlist a pin rectangle with its label on the pin datatype in its top cell, on met1 to
met4; its ports named as in `PORT_NETS` of `blockade/tile/assemble.py`. The tile reaches each pin with
a vertical met4 strap within the pin's x-range (a 1.5 um riser for a signal: up from a pin on the
block's upper half, down to the tile's bottom edge from one on its lower half; a branch sized for its
current from a rail for a supply), so pins should sit side by side (e.g. along the block's top or
bottom edge), about 2 um apart in x, and supply pins should be wide enough for the via3 their current
needs (50 for 0.1 A, 665 for the ground diodes' 1.33 A). A pin too narrow gets a pad when the block's
own metal leaves room; otherwise the tile stops with the reason. The floorplan is computed from the
blocks' boundaries, pins and met4: a block whose signal pins sit on one edge, with no met4 of its own
over the paths of other blocks' risers, packs best.

## Performance

`python scripts/benchmark.py params/default.toml --out docs/performance.md` times each stage (generate,
DRC, LVS, extract, simulate) per cell in a child process of its own and reports its peak memory.
