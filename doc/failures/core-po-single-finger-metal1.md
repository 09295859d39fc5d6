# Metal1 area at the single-finger foot halves

The first drawing of the resized power oscillator failed M1.d (0.09 um2 minimum Metal1 area) at (-6, 109.72) and (6, 109.72). These are the top gate contacts of the two MF1 halves, which are single fingers. The kit's generator covers a single finger's gate contact with a Metal1 patch of about 0.26 by 0.21 um. The foot switches take their gate from the bottom contact, so nothing else joins the top patch. In the PO row the same contacts sit on the gate lines and pass.

The top gate contact of a single-finger foot half now gets a Metal1 strip 0.6 um long, which meets the rule.

Runs: `signoff run signoff/core.toml --only drc,lvs` (M1.d at both halves with LVS matched, then clean).
