# Motional inductance parameter left undefined

The startup bench first computed the motional inductance as `{1/((2*pi*fser)**2*cm)}`. ngspice stopped with "Undefined parameter" for it, and the parameter names also shadowed the element names `lm` and `cm`.

The bench now writes the expression without `pi` and without `**`, as `{1/(4*3.14159265*3.14159265*fser*fser*cmotion)}`, with the parameters named `fser`, `cmotion` and `lmotion`.

Run: `signoff sim signoff/bigilt.toml startup --corner typical`, which failed before the change and ran after it.
