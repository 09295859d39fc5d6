# Drawn bank coupled rfp to rfn by 120 fF

The first drawing of the bank placed each slice's two unit MIMs side by side, C1 on the left and C2 on the right, with an rfp rail above the row of caps and an rfn rail below it, both on TopMetal1. Extraction put 120 fF straight from rfp to rfn and another 150 fF from rfn into the slices' switch nodes. At typical the core ran at 1845 MHz at code 0 and 1607 MHz at code 127, so 1.9 GHz was out of reach.

Magic's extraction gives TopMetal1 a fringe of 37 aF per um of edge and a large sidewall term. Every C1 top plate faced an rfn rail 1.64 um away and every C2 plate an rfp rail, the plates of neighbouring slices faced each other across 2.3 um, and the rfn rail ran over the switch straps of every slice.

We made two changes:
- Each row's top plates are joined into one TopMetal1 bar for rfp and one for rfn, which lie over their own bottom plates and face each other across 6.6 um. The rfp to rfn coupling fell to 25 fF.
- Each slice is one 5.2 um column (C1, the switch, C2, then the two rhigh as two 45 um segments each), so the bars are half as long as with the caps side by side. Each side of the tank now carries about 185 fF of wiring capacitance instead of 250 fF, and the bank is 166 um wide instead of 330 um.

Code 0 then ran at 1952 MHz at typical.

Runs: `signoff run signoff/core.toml --only drc,lvs,pex` and `signoff extract signoff/core.toml core` for the capacitances, `signoff sim signoff/core.toml core_power --corner typical` for the frequencies.
