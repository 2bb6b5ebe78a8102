# Design review

Each finding of the plan's two reviews has a row here, with the test or run that now covers it, or the part and issue that will. A row names a test only where that test exists in this repository.

## First review

| finding | subject | covered by |
|---|---|---|
| O1 | synchroniser constraints measured at Q | not built: sequential characterisation takes every constraint on clock-to-q1 |
| O2 | CI time | each make step prints its time; the budget is checked issue by issue (the foundation issue gave the first figures) |
| O3 | no li1 path for nets that cross between halves | not built: the stitcher and feed-through columns (issue 3) |
| O4 | the flow deletes or swaps our cells in the block | not built: the block issue (DONT_USE_CELLS, dont_touch, instance check) |
| O5 | energy cross-check against extracted capacitance | not built: the characteriser (issue 4) runs the integration code on inv_1 into 100 fF |
| L1 | negative setup or hold | not built: sequential characterisation, with synthetic curves of both signs |
| L2 | runt pulses and non-monotonic curves | not built: sequential characterisation |
| L3 | the metastability sweep below ngspice's floor | not built: the metastability study |
| L5 | the cut stage net can be missed | not built: the stitcher (issue 3); halves only, fault planted in the crossing code |
| L6 | pending rows for faults not built yet | `signoff/pending` holds a `todo:fault:NAME` row for each of the four faults |
| B1 | characterisation run count | not built: the characteriser (issue 4), budget stated in runs |
| B2 | metastability benches fill the signoff line | not built: the metastability study, with kit references measured once by make |
| B3 | benches run twice for the datasheets | not built: the datasheet writer reads the signoff run's figures |
| B4 | faults that rebuild everything | partly: `make build/gds/CELL.gds` builds one cell's GDS and pulls in no extraction or LEF; the fault entries come with their parts |
| B5 | issues larger than three hours | the issues are split one step each; the foundation issue works through `signoff run --only` |

## Second review

Four cases were raised by reading the plan. Each concerns a part that is not built yet, so its rule is written here for that part, and the case stands in `signoff/pending` under `todo:case:NAME` until the part lands with a test or run that shows it.

| case | pending key | rule for the part |
|---|---|---|
| 1. MTBF takes the master loop's tau for the whole period, while the slave loop holds an undecided q1 through the low phase | `todo:case:slave_loop_tau` | The metastability bench also measures the slave loop's tau with CLK low, in the cell and in the kit reference. MTBF uses each loop's tau for its own clock phase, and the slower loop of the two is the one held to the tau_vs_ref row. |
| 2. The tight bisection inherits a bracket that may not hold the critical offset | `todo:case:tight_bracket` | On the change to tight tolerances, both bracket ends are run again and the bracket is widened until they resolve to opposite rails. The bench fails when they never do. |
| 3. The reset synchroniser's toggling stimulus never lets Q rise | `todo:case:rstsync_toggle` | RESET_B is asserted for one cycle in every four, with its edges half way between CLK edges, for the cell and the reference alike. The bench fails unless Q rises and falls once in each pattern. |
| 4. Three-stage MTBF credits a whole extra period | `todo:case:sync3_mtbf` | Each stage after the second adds the clock period less that stage's least clock-to-Q and the next stage's setup. One point is checked against a separately derived two-step probability. |

Case 3 was simulated on the kit reference at tt (1.8 V, 25 C) with two dfrtp_1 chained as a reset synchroniser, a 100 MHz clock and a 2 fF load. With RESET_B low for one cycle in two, Q showed no edge in 20 measured cycles (highest 0.002 V), while Q1 rose in each high interval. With RESET_B low for one cycle in four, Q rose and fell five times, once in each pattern. The energy per cycle was 64.4 fJ and 58.4 fJ, so the plan's figure counts reset pulses rather than output transitions. The decks were scratch runs of this issue and are not kept; the clock bench will carry the stimulus. Cases 1, 2 and 4 were not simulated, because the study they concern does not exist yet.
