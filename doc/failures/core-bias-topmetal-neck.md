# TopMetal1 neck at the bias reservoir's top plate

The first drawing of the off-state bias generator failed TM1.a (1.64 um minimum TopMetal1 width) where the TopMetal1 strap from the vbank via stack meets CB's top plate. The strap was 2.0 um wide but overlapped the plate's corner by only 1.2 um, and its part beyond the plate's edge stuck up alongside it as a 0.8 um tab.

The strap now stops at the plate's lower edge and reaches 2.2 um along it, so the joint is wider than the rule and leaves no tab.

Runs: `signoff run signoff/core.toml --only drc,lvs` (TM1.a at (-128.8, 9.15), then at the joint (-128.8, 8.8), then clean).
