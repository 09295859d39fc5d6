# Controller through the stock OpenROAD flow

The controller bigilt_ctrl is taken from rtl/*.sv through OpenROAD-flow-scripts' stock flow for
ihp-sg13g2: Yosys synthesis, floorplan, placement, clock tree, global and detailed routing, fill and
the final report with OpenRCX extraction. The design's own files are in `flow/`. The platform is
used where it is installed ($FLOW_HOME), and nothing of it is copied into the repository.

`benches/flow.py` runs the flow with NUM_CORES=2 in $SIGNOFF_DIR, or in build/flow when it is run
by hand, and prints three figures for the rows logic_routed, logic_setup_slack and
logic_hold_slack. It exits with an error and prints no figure when the flow fails or a report it
reads is missing or cannot be parsed.

| figure | source |
|---|---|
| violations | the detailed router's remaining DRC errors plus the nets that still break the antenna rule after the router's antenna repair (5_2_route.json), with the DRC count checked against 5_route_drc.rpt |
| setup_slack_ns | worst setup slack over the slow and fast corners after routing, from `flow/slack.tcl` in the final report, checked against the flow's own worst slack |
| hold_slack_ns | worst hold slack over the same corners |

## Floorplan

| item | value |
|---|---|
| die | 229.8 x 229.8 um (52,792 um2) |
| core | 194.4 x 192.8 um (37,476 um2), 51 rows, at (17.76, 18.90) um |
| target utilisation | 40% of the core from the synthesised area, placement density 0.60 |
| final utilisation | 43.2% (16,179 um2 of cells before fill) |
| pins | top and bottom edges only |

The margin of 17.5 um around the core holds the platform's power ring on TopMetal1 and TopMetal2.
The left and right edges carry the via stacks from the Metal1 rails up to the ring, and a Metal3
pin beside them kept a spacing error through most of the detailed router's iterations, so the pins
are placed on the other two edges.

We also replace the platform's routing tracks. Its tracks on Metal1 to Metal5 do not follow the
cells' pin grid of 0.48 um across and 0.42 um up. On a smaller trial module, pin access found 393
unique instance patterns with the platform's tracks against 57 with the cells' grid, and global
routing ran more than five times longer. Global routing leaves 30% of every layer to the detailed
router instead of the platform's 5%. The clock tree uses clusters of 8 sinks and buffers every
100 um, because Liberty's fanout limit of 8 holds on the clock nets as well.

## Clocks and constraints

| clock | port | period | reason |
|---|---|---|---|
| ref_div | ref_div | 4.0 ns | 59.4 MHz in operation. A prescaler without input can run at about 250 MHz, and the constraint keeps that margin although the reset now waits for ref_ok |
| po_div | po_div | 14 ns | the PO over 32, at most about 70 MHz, counted on both edges |

The two clocks are asynchronous. We do not group them, because a clock group would leave the
crossings without any bound. Instead each direction has a data-path bound that ignores clock
latency, and its hold check is removed:

- From ref_div to po_div within 4.0 ns, for the window enable into each counter's two-flop
  synchroniser and for the reset release into the counters.
- From po_div to ref_div within 16 ns, for the counts, which are read only after both counters
  have stopped for four ref_div cycles, and for the counters' running flags into their
  synchronisers.

The inputs en, bias_ok, ref_ok, key and pwr[2:0] are driven by an sg13g2_buf_2 and arrive 0 to
1.0 ns after ref_div (a quarter of its period). Every output carries 40 fF and is given an output delay of 0 to 1.0 ns
against ref_div. The heaviest real loads are po_on, which drives the 16x foot-switch buffer and
three 2-input gates, and code[6], which drives the bank's 8x buffer and inverter, about 30 fF with
the wire.

## Corners and derate

The flow times and repairs both corners in every session (CORNERS = slow fast):

| corner | Liberty |
|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C |
| fast | sg13g2_stdcell_fast_1p32V_m40C |

The SDC derates cell and net delays by 5%, late by 1.05 and early by 0.95, so setup and hold are
both judged with it. Hold is repaired with a margin of 0.05 ns. After routing, the parasitics come
from OpenRCX with the platform's rules. Read again without the derate, the same routed design
gives 0.389 ns of setup slack at the slow corner instead of 0.194 ns.

## Results

The last run was `signoff sim signoff/bigilt.toml flow -j 1 --out build/ctrl_flow` from the
project's root on commit a481d2b, the controller with the pwr latch, the error state and the
reset held until ref_ok.

| figure | value | limit | worst at |
|---|---|---|---|
| violations | 0 | at most 0 | |
| setup_slack_ns | 0.4513 ns | at least 0 | slow |
| hold_slack_ns | 0.1167 ns | at least 0 | fast |

| corner | setup slack | hold slack |
|---|---|---|
| slow | 0.4513 ns | 0.2756 ns |
| fast | 1.7346 ns | 0.1167 ns |

The worst setup path runs from rejected_count[1] to rejected_nearer, through the distances of both
counts from the target and their comparison. The band check and the drain bound do not reach it.
Synthesis gave 982 cells (15,173 um2), 138 of them flip-flops. The run took about 2.5 CPU minutes
(147 s over the flow's steps) on an otherwise shared machine. The run before it, on commit 423b020
without these three changes, met setup by 0.3446 ns and hold by 0.1177 ns and took about 10 CPU
minutes, most of it in the detailed router.

The setup margin at the slow corner moves with the floorplan. With the first cut, trial runs at a
target utilisation of 30% (density 0.50) and 55% (density 0.70) met setup by only 0.038 ns and
0.021 ns, and both routed without violations.
