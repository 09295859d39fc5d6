# Drawn bank coupled rfp to rfn by 120 fF

The first drawing of the bank placed each slice's two unit MIMs side by side, C1 on the left and C2 on the right, with an rfp rail above the row of caps and an rfn rail below it, both on TopMetal1. Extraction put 120 fF straight from rfp to rfn and another 150 fF from rfn into the slices' switch nodes. At typical the core ran at 1845 MHz at code 0 and 1607 MHz at code 127, so 1.9 GHz was out of reach.

Magic's extraction gives TopMetal1 a fringe of 37 aF per um of edge and a large sidewall term. Every C1 top plate faced an rfn rail 1.64 um away and every C2 plate an rfp rail, the plates of neighbouring slices faced each other across 2.3 um, and the rfn rail ran over the switch straps of every slice.

We moved C1 10.5 um above C2 in every slice and joined each row of top plates into one TopMetal1 bar, so the rfp and rfn bars of a row face each other across 8 um and lie over their own bottom plates. The rfp to rfn coupling fell to 13 fF and code 0 rose to 1934 MHz at typical.

Runs: `signoff run signoff/core.toml --only drc,lvs,pex` and `signoff extract signoff/core.toml core` for the capacitances, `signoff sim signoff/core.toml core_power --corner typical` for the frequencies.
