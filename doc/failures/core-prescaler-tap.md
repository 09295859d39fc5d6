# Prescaler tap left a floating node

The dummy tap on rfn ended in a capacitor to ground, so its node had no DC path and the operating point of the core was singular. The PO tap on rfp had the same problem in series with the prescaler's own input capacitor.

The dummy now ends in the prescaler's input capacitance (6.7 fF) with a 20 kohm rhigh to ground, as the prescaler's input bias does. The PO tap needs no bleed, because the prescaler's input resistor sets its DC.

Run: `signoff sim signoff/bigilt.toml tx --corner typical` ("singular matrix: check node xdut.xcore.tap_dummy").
