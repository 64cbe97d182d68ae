Design review findings
======================

Two readings of the architecture before the code was written, and a third of the build queue and budgets after the first builds, found the cases below.
This page keeps each finding with its failing case, the fix, and the test or run that covers it.
Where the part is not built yet, the finding names the row of ``signoff/pending`` that holds it, and the rule that the part must follow when it is built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - The min library's a22oi A1 to Y fall holds the MIS bottom, far below any single-input run. Judged together with the max library under one glob, signoff's arcs check fails it, and a missed delay can't be pending in kind models.
     - Separate configurations with explicit file names. The min configuration lets arcs accept the fastest side state, and lists each MIS arc as a ``tool:`` row with bench minlib standing in.
     - Not built: ``design:config:elskew-min``, ``design:config:ci-min``, ``design:stage:min-library``. ``signoff/ci.toml`` already names its library file explicitly. ``elskew pending`` refuses any row on arcs that is not a ``tool:`` row.
   * - 2
     - high
     - A search that stops on an arm of the V gives a slower bottom, the min library falls back to the fastest side state, and a playback at the stored skew agrees with it, so nothing fails.
     - Bench minlib finds its own least delay by a dense direct skew sweep of every pattern containing the arc plus every side state, and compares both signs.
     - Not built: ``design:bench:minlib``, ``design:fault:max_over_skew``.
   * - 3
     - high
     - Without the S term a22oi has 52 delay patterns instead of 10, but the extra patterns' least delay lies within 2 ps of the fastest side state, so the min library shows no value miss.
     - The pattern test compares the extractor with a brute force; bench patterns simulates every extracted pattern and every rejected toggle and counts patterns without a V.
     - ``tests/test_patterns.py`` (fails with 52 patterns under the patch) and the ``drop_s_term`` fault of ``signoff/ci.toml``. The bench is not built: ``design:bench:patterns``, ``design:fault:drop_s_term/bench``.
   * - 4
     - high
     - A hold slack of twice the speed-up leaves a 10 % bound smaller than the clock-to-Q error allowed by its own bound, and a latency fixed at tt gives negative slack at ff.
     - Latency per corner so that the ngspice slack is five to eight times the speed-up, path loads and slews on grid points, bisection to 0.5 ps.
     - Not built: ``design:stage:hold``, ``design:bench:hold``.
   * - 5
     - high
     - Glitch over a 7 × 7 × 7 grid with 9 skews is 3,087 transients per pattern, beyond any budget.
     - A named glitch grid of 3 × 3 × 3 points and 13 skews; CI uses one load.
     - Not built: ``design:stage:glitch``. The grid is named in ``elskew.toml`` under ``[glitch]``.
   * - 6
     - high
     - Each fault copies the project and rebuilds everything; the PMOS patch misses the cache for every a22oi deck.
     - Each fault's build regenerates only what its failing check reads.
     - The PMOS fault builds with ``make fault-sis``, which re-simulates only the A2 arcs of a22oi_1 on the grid of the CI build (``[sample.fault]``) and rewrites the library; the drop-S fault runs the pattern test and builds nothing. Both are caught in ``signoff run signoff/ci.toml``.
   * - 7
     - medium
     - The plan's own rates give a larger budget than its table, and the full job takes about 15 core-hours.
     - Budget table rebuilt per stage; the full job is the first performance target.
     - ``.ci/run`` prints the core-minutes of every stage (``elskew cpu``). The full job is not run yet: ``design:budget:full-job``.
   * - 8
     - medium
     - A ``.control`` loop keeps every transient, so a few thousand points per process exhaust memory.
     - Save only the measured nodes and ``destroy all`` after each point.
     - ``elskew/decks/sis.sp``; the memory test of ``tests/test_spice.py`` runs 200 points with and without ``destroy all``.
   * - 9
     - medium
     - The kit grids of tt and ss share one point, so a comparison of two corners keys most figures as present on one side only.
     - A fixed list of points in ``elskew.toml`` that every configuration simulates directly.
     - Not built: ``design:stage:regress``.
   * - 10
     - medium
     - Glitch width jumps by 60 ps where the height crosses the region boundary under reltol noise, and Eq. 3.15 assumes 10 % to 90 % slews.
     - Width only in R2 and R3, ramp time slew / 0.6, a one-point hand check.
     - Not built: ``design:stage:glitch``.
   * - 11
     - medium
     - A skew span of 1.5 slews plus the intrinsic delay reaches no arm of the V at 88.8 fF, where the V of a22oi is 500 ps wide.
     - Span from the SIS delay of the point; outer points off the arms by more than the bound are an error.
     - Not built: ``design:stage:mis``.
   * - 12
     - medium
     - A failed ``meas`` inside the loop still echoes its line with an empty field, which a line count accepts.
     - An empty or non-numeric field is unparsed and fails the run.
     - ``elskew.spice.parse``; ``tests/test_spice.py`` checks it on text and on a real ngspice run with a failing ``meas``.

Second review
-------------

The second review read the plan and the specification without simulating.
Each case below held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 34 28

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 1
     - Refinement adds rows and columns to the SIS tables, but MIS bottoms are planned only at the kit's 49 points, so the min library would write the optimistic SIS delay at every added point, and bench minlib, at one point per table, would not see it. The SIS stage of the CI build does add rows: a22oi_1 goes from 7 × 7 to 13 × 13, with three slews added between 0.65 and 1.5 ns.
     - The min library needs a MIS bottom at every final table point and fails when one is missing; its grid is refined on the min surface too; bench minlib checks the added rows and the last interval of both axes.
     - Not built. The rule stands in ``design:stage:min-library`` and ``design:bench:minlib``.
   * - 2
     - No figure checks the setup tables, or hold for rising data: a writer that swaps rise_constraint and fall_constraint, or halves setup, would pass every check.
     - A specification row that compares setup and hold, for both data edges, with an independent direct ngspice search at one point with unequal data and clock slews.
     - Not built: ``design:bench:constraints``.
   * - 3
     - A configuration can't name its own device models, so a comparison of two model versions simulates the same files on both sides and stops as identical.
     - Each configuration names its own kit root or model file; identical configurations are found from the deck text plus the digests of every included file.
     - Not built: ``design:stage:regress``. The run cache already keys each deck on the digests of every file the model library includes, recursively (``elskew.spice.deck_key``, tested in ``tests/test_spice.py``).

Review of the execution queue and the measured budgets
------------------------------------------------------

This review worked cases through the build's single queue of decks and through the budgets rebuilt from the CPU ledger of the first builds.
Finding 18 came from an independent glitch reference of a22oi_1.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 13
     - high
     - Recomputed from the ledger, CI comes to 61 to 81 minutes on two cores, against a limit of 60. The largest parts are the SIS of every cell CI needs, MIS of a22oi at all 169 points of its refined grid with a cold search, and a max-over-skew build that rebuilds every A1 bottom.
     - The CI sample holds only the cells that CI reads, the MIS search starts warm from a neighbouring bottom, and the max-over-skew build regenerates only the points that bench minlib reads.
     - The CI sample holds a22oi_1 and xor2_1 and ``.ci/run`` prints the core-minutes of each stage. The support cells join it with the mapping stage (``design:stage:map``), the warm start with ``design:stage:mis``, and the fault build with ``design:fault:max_over_skew``.
   * - 14
     - high
     - Under the drop-S fault, most of a22oi's patterns have an input that does not switch Y alone, so a MIS deck that waits for that input's SIS delay waits for ever, or the run drains with bottoms silently missing. A failed SIS deck does the same in a normal build.
     - Each queued item names its inputs when it is created. An item whose input failed fails at once, the run ends when every item is done or failed, and the cell and corner are left out of the libraries and listed. The MIS span comes from the cell's slowest SIS delay at the point.
     - ``tests/test_queue.py``, with ``test_failed_input_fails_dependants_at_once`` (the round step and its dependant fail while another deck of the round still runs, and an item queued later on the failed deck fails when queued), ``test_failed_capacitance_deck_leaves_the_cell_out``, ``test_failed_sis_deck_leaves_the_cell_out`` (no SIS file, the earlier file removed, no later stage) and ``test_run_lists_a_failed_cell`` (``elskew run`` writes the library without the cell, names it in a comment and exits 1, and removes the library of a corner where every cell failed). The span rule stands in ``design:stage:mis``.
   * - 15
     - high
     - A fault patch that flips "least" to "greatest" at the coarse skew step picks the end of the grid, which is an error by design, so the fault build crashes, and a crash is no catch.
     - The patch flips only the golden-section comparison. The coarse step still brackets the least point, and the search ends on the higher edge of its bracket, which bench minlib sees as a value miss.
     - Not built: ``design:fault:max_over_skew``, which states the rule.
   * - 16
     - high
     - A rejected series-stack toggle gives a delay of \|t_D\| plus a constant from the earlier crossing, a V whose ends lie far above its bottom, so a test of "bottom below both arms" counts ten rejected a22oi toggles as Vs in a clean build.
     - A V needs both outer points equal to the single-input arms of each input in the initial state, within the bound, and the bottom below both by more than it. An input with no single-input arm gives no V.
     - Not built: ``design:bench:patterns``, which states the rule.
   * - 17
     - medium
     - MIS decks queued after a cell's first SIS round work on the kit's 7 × 7 index, while later rounds take a22oi to 13 × 13, so most final points lack a bottom, or the models load again per pattern for each round.
     - The later stages of a cell and corner are queued once, after its refinement has ended and its SIS file is written, one deck per pattern over every final point. Run folders are named by the deck's cache key, so two configurations never share one.
     - ``tests/test_queue.py::test_later_stage_starts_after_last_round`` (on a surface that takes nand2_1 through more than one round, the later stage is queued once, with the final index, after every SIS deck of its cell, and its deck runs after them) and ``tests/test_spice.py::test_run_folder_and_cache`` (the run folder is the cache key). The MIS decks themselves stand in ``design:stage:mis``.
   * - 18
     - medium
     - Input feedthrough overshoots the output's resting rail by up to 100 mV at 50 ps slews on a22oi_1. A height taken as the absolute departure from rest puts glitch-free skews above α·VDD, in region R2, with a width and an area compared as a glitch.
     - Height and area count only the departure toward the other rail, so feedthrough overshoot is left out.
     - Not built: ``design:stage:glitch``, which states the rule.
