# elskew

elskew characterises multiple-input switching (MIS) in sky130_fd_sc_hd cells with ngspice.
It finds the input pairs that can speed a cell up or make it glitch, measures the cells over slew and load, and writes Liberty files that OpenSTA and Yosys read.
You use it when you ship a memory or I/O macro and close hold timing against the macro's Liberty: the min library is meant to carry the MIS speed-up that a single-input table hides.

This release builds the first slice of the flow:

| Stage | What it does | Output |
| --- | --- | --- |
| patterns | reads each cell's output function from the kit Liberty and extracts every MIS delay and glitch pattern with a SAT enumeration over a Tseitin CNF | `build/<sample>/patterns/CELL.json`, `reports/patterns.md` |
| sis | simulates every arc in every side state that sensitises it, on the kit's slew and load index plus the points that refinement adds, and measures input capacitance | `build/<sample>/sis/CORNER/CELL.json` |
| liberty | writes the max library: the largest delay and the largest slew over the side states of each arc | `build/<sample>/lib/CORNER/elskew_max.lib` |

MIS delay, glitch, the min library, the sequential cell, mapping, the hold path and the regression bench are not built yet.
`signoff/pending` lists each of them, and every other part of the design that is still missing.

## Setting up and running

You need the tools below on PATH, and `PDK_ROOT` pointing at the folder that holds `sky130A`.

| Tool | Used for |
| --- | --- |
| ngspice 45 | every simulation |
| `signoff` | the project's sign-off of the written libraries; only a last line of `SIGNOFF PASS` is signed off |
| OpenSTA (`sta`) and Yosys | read by `signoff` to check the libraries |
| Python 3.11 | the package, with sympy and liberty-parser from PyPI, and pytest for the tests |

Two commands do all the set-up and the work.
Each installs the package and its Python dependencies on first use.

```
make lib      # main job: patterns and the max library of the full sample
make check    # tests, the CI sample (a22oi_1 and xor2_1 at tt) and its sign-off
```

`make check` runs `pytest`, builds the CI sample with `elskew run --sample ci`, and runs `signoff run signoff/ci.toml` on what it has just built.
CI runs `.ci/run`, which installs what it uses, prints the pending list, calls `make check`, and prints the CPU time that each stage spent.

A stage can be run alone:

```
python3 -m elskew patterns --sample ci
python3 -m elskew sis --sample ci
python3 -m elskew liberty --sample ci
python3 -m elskew cpu --sample ci        # core-minutes per stage
python3 -m elskew pending                # the pending list
```

Set `ELSKEW_JOBS` to limit the worker pool; by default it uses every core.

## Configuration

`elskew.toml` holds the cells, corners, grids and samples.
A sample names the cells and corners that a build covers and its build folder.

| Sample | Cells | Corners | Build folder |
| --- | --- | --- | --- |
| full | the nine combinational cells | tt, ss, ff, sf, fs | `build/` |
| ci | a22oi_1, xor2_1 | tt | `build/ci/` |
| fault | the A2 arcs of a22oi_1 on the grid of the ci build | tt | `build/ci/` |

The kit is read from `$PDK_ROOT/sky130A`.
Function strings, thresholds and index grids come from the kit Liberty of the corner, read with liberty-parser 0.0.29, and cached under `build/kit/`.
Timing tables and capacitances are never copied from it.
The device models are `libs.tech/combined/sky130.lib.spice`, and each deck inlines the cell's subcircuit from `libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice` unchanged.

## How a cell is characterised

The patterns stage parses the output function into a Boolean expression and builds the delay and glitch formulas of the thesis (section 2.4.2, Eq. 2.1 to 2.6, and section 3.4, Eq. 3.2 to 3.7).
A Tseitin transform turns each into CNF, and sympy's `satisfiable(..., all_models=True)` enumerates it.
The tests compare the result with a brute-force enumeration of every two-input toggle.
A pattern is named by its two switching pins and its initial and final input vectors in Liberty pin order, for example `A2B2_1010_1111`.

The sis stage runs one ngspice process for each arc, side state and input edge.
The `.control` block of `elskew/decks/sis.sp` steps slew and load with `alterparam`, runs one transient per point, and echoes one line per point.
The inputs are straight ramps whose 20 % to 80 % time equals the table slew, so the full ramp lasts slew / 0.6.
Delay is measured at 50 % and slew from 20 % to 80 %, as the kit's header gives them.
An empty, non-numeric, missing or extra result line fails the run.
No value is ever filled in for a failed point.

Each cell starts from the kit's 7 × 7 index of the corner.
The stage simulates every grid point, every midpoint of a grid line and every cell centre.
Where the bilinear value misses a simulated midpoint by more than half the arc bound (5 % or 2 ps), the midpoint's slew or load is added to the index, and the new points are simulated, for at most four rounds and 16 points an axis.
Refinement follows the tables of the max library.
Where an index would pass 16 points, the midpoints with the worst misses take the room that is left.

The max library takes, at each point, the largest delay over the side states and, on its own, the largest slew.
The slew is not taken from the state that sets the delay, because where two states swap places that slew jumps (in the SIS runs of the full job, maj3_1 B to X rise at tt jumps by 7 ps near 7.8 fF at 1.29 ns), and no table can interpolate a jump.

Input capacitance is charge over swing: the charge drawn from the pin's source over a 0.1 ns edge with a 5 fF load, the largest over the side states that sensitise the pin.
`capacitance` is the mean of the rise and fall values.
Power and leakage are not characterised in this release, and the libraries say so in a comment.

Results are cached in `build/cache/` under the SHA-256 of the deck text, the digests of the model files it includes, and the ngspice version line, so a changed netlist, model file or option always simulates again.
Each run has its own folder under `build/<sample>/runs/`, named by its cache key, runs single-threaded, and keeps its log there.

## How a build runs

A build puts the decks of every cell and corner of its sample on one queue, and a pool of single-threaded ngspice workers, one per core, takes them from it.
Each cell's refinement moves on by itself.
When the decks of its round are back, a short step computes the misses and queues the next round, so no cell waits for another and no round waits for another cell's slowest deck.
The capacitance decks go first, because they are short and a cell's SIS file waits for them.
The decks of later refinement rounds come next, because they carry a cell towards its end, and among equals the longest deck goes first.

Every queued item names the items whose results it needs.
If a run fails, every item that needs it fails at once with that reason, while the other cells go on, and the build ends when every item is done or failed.
It then writes each corner's libraries without the failed cells, names each of them in a comment at the top of the library, and lists the failed cells and corners with the item that failed first.
`elskew run` and `elskew sis` exit with status 1 when a cell failed, so you can't take such a build for a whole one.
A whole build removes each cell's earlier SIS file when it queues the cell, so an earlier build's file never stands in for a cell that fails now, and where every cell of a corner fails, it removes that corner's earlier library too.

Each finished deck prints one line with the runs ended out of those queued so far and the cells and corners done out of the total, as in this line of the full job:

```
sis: [804/1057 runs, cells and corners 24/45 done] ss/a22oi_1/round 3/B2_fall_A10_A20_B11 17.7 s
```

## Sign-off and faults

`signoff/limits.toml` is the specification's part: kind models, kit sky130hd and the limits.
`signoff/ci.toml` judges `build/ci/lib/tt/elskew_max.lib` with every check of kind models.
Its `[[rebuilt]]` entry holds the committed sample `lib/tt/elskew_max.lib` equal to a fresh build; after a change that moves the library, run `make lib-sample` and commit the file.

The faults are patches in `tests/faults/`, each planted by `signoff` in a copy of the project:

| Fault | Patch | Caught as |
| --- | --- | --- |
| one PMOS length doubled in the a22oi deck | `a22oi_long_pmos.patch` | `signoff` arcs value miss on the A2 rise arc; its build re-simulates only the A2 arcs (`make fault-sis`) |
| the S term is dropped | `drop_s_term.patch` | the pattern test fails (52 delay patterns on a22oi_1 instead of 10) |

`signoff/pending` is the one list of unmet figures and of parts not built yet.
`python3 -m elskew pending` prints it and fails when a row would excuse an accuracy check (arcs, reference or a specification row), which no row may do but a `tool:` row on an arcs item.

## Results

### CI sample

The figures below come from one run of `.ci/run` on a clean clone at tt, on 19 December 2026, limited to two cores.
The kit median error is the median of |elskew − kit| / kit over the entries that `signoff` compares, taken per cell from its `models/reference.tt.csv`.

| Figure | a22oi_1 | xor2_1 |
| --- | --- | --- |
| final index (slews × loads) | 13 × 13 | 13 × 10 |
| worst midpoint after refinement, share of the arc bound | 0.37 | 0.49 |
| kit median error, all delays and slews | 7.30 % | 10.86 % |

Over both cells `signoff run signoff/ci.toml` reports a kit median error of 9.30 % of 4,784 entries (bound 25 %), passes all 70 arcs items, and catches both faults (the PMOS fault as +41.7 % on the A2 to Y rise delay).
`make check` took 15.4 minutes on two cores.
The SIS stage spent 21.9 core-minutes on 18,800 transients (0.070 s each, model loading included), the input capacitance runs 1.2, `signoff` with its fault builds 3.9, and the tests 1.8.

### Full job

`make lib` followed by `signoff run signoff/elskew.toml` characterised the nine combinational cells at all five corners on 19 December 2026, on eight cores, and ended in `SIGNOFF PASS`: 1,155 of 1,155 arcs items and all 45 logic items passed.
Its runs were partly taken from the cache of earlier runs, so its time was not measured there.
The kit median error per cell, from `signoff`'s `models/reference.CORNER.csv`, is:

| Corner | a22oi_1 | o211ai_2 | mux2i_1 | maj3_1 | nor3_4 | xor2_1 | nand2_1 | inv_1 | buf_1 | all (`signoff`) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 7.3 % | 9.9 % | 8.2 % | 14.5 % | 16.5 % | 10.9 % | 6.7 % | 11.0 % | 11.9 % | 10.6 % |
| ss | 18.4 % | 19.8 % | 19.9 % | 23.6 % | 24.5 % | 13.6 % | 11.3 % | 15.6 % | 17.8 % | 18.0 % |
| ff | 11.6 % | 9.0 % | 9.5 % | 11.7 % | 10.6 % | 10.4 % | 13.3 % | 14.5 % | 7.8 % | 11.4 % |

The kit ships no Liberty at sf and fs, so those corners have no reference figure.
The bound is 25 %, and nor3_4 at ss comes within 0.5 % of it.
The kit's tables come from extracted netlists and elskew simulates plain ones, so the cells come out faster than the kit, most of all at ss and at small loads (a22oi_1 A1 to Y fall at tt, 10 ps and 0.5 fF: 31.7 ps against the kit's 46.5 ps).
Every cell at every corner ended its refinement with its worst midpoint under the arc bound (largest: inv_1 at sf, 0.78 of the bound).

### Build time of the full job

The SIS stage of the full job (patterns, SIS and capacitance of the nine cells at five corners, and the max libraries) was built twice from an empty cache on 20 December 2026, with `python3 -m elskew run --sample full` in clean clones, eight workers (`ELSKEW_JOBS=8`) on an eight-core machine.
The first run used the pool that ran one cell and one refinement round at a time (commit fbc2fca), and the second the single queue (commit d04fbed).
Both ran the same 1,573 decks with 251,974 transients and wrote identical SIS files and libraries at every corner.
The busy share is the CPU time of the ngspice runs, from the ledger, over the wall time times eight.

| Build | Wall time | ngspice CPU | Busy share |
| --- | --- | --- | --- |
| one cell and one round at a time | 111.7 min | 659.7 core-min | 73.8 % |
| one queue | 90.6 min | 707.8 core-min | 97.6 % |

With every core busy all the time, each transient took about 7 % more CPU time, so the wall time fell by 19 % where the busy share rose by 24 points.
Counted from the start and end times of its run folders, the queued build kept all eight workers busy until its last minute, when 5.7 were busy on average. Most of the remaining idle time is the first 0.9 minutes, while the patterns stage and the kit reads run before the first deck.
`signoff run signoff/elskew.toml` on the queued build ended in `SIGNOFF PASS`, with 1,155 of 1,155 arcs items, 155 liberty items, 45 logic items and 3 reference items passed, and kit median errors of 10.6 % at tt, 18.0 % at ss and 11.4 % at ff, as in the table above.
