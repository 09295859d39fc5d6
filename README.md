# bigilt

bigilt is an injection-locked 1.9 GHz on-off-keying transmitter IP for IHP SG13G2. A tail-less
cross-coupled LC power oscillator (PO) on a 0.5 V rail drives the 200 ohm differential load of a
1:4 balun directly. A small injection pair locks it to a Pierce reference oscillator built around
an off-chip Butterworth-Van Dyke resonator, so the output starts and stays on the reference's
frequency as soon as it is keyed. A 7-bit capacitor bank keeps the PO's free-running frequency
within a few MHz of the reference. It is trimmed at every power-up by counting two divide-by-32
prescalers.

```
  vdd 1.2 V                                                  vpo 0.5 V
     |                                                           |
 +---+---------------+  xin,xout  +------------------------------+--+
 | bias (const gm)   |----------->| core                             |   coil 5 nH
 | pierce reference  |            |  injection pair   inj_on         |== rfp,rfn ==> 200 ohm
 | + BVD resonator   |            |  power oscillator pwr[2:0] po_on |   (lumped, Q 15)
 +---+---------------+            |  capacitor bank   code[6:0]      |
     | xout                       +--+-------------------------------+
 +---v---------+  ref_div            | rfp tap (rfn carries a dummy)
 | prescaler 32|-------+       +-----v-------+  po_div
 +-----^-------+       |       | prescaler 32|-------+
       | ref_ps_on     v       +-----^-------+       v
                  (controller, not built yet)   po_ps_on
```

## Results

RESULTS_TABLE

## Use

Set up once (the EDA tools and the kit come with the machine; `signoff` is required, see below):

    python3 -m pip install -r requirements.txt

Run the sign-off of the IP:

    make signoff

Run the tests (netlists from the schematics, the measurement tests, then the sign-off):

    make test

`signoff` is the project's sign-off tool and must be installed on the machine. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`, the list of what is not met or not built yet.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | one schematic per block, with symbols; netlisted by `make` with the kit's xschemrc |
| `spice/` | `bigilt_analog`, the SPICE level above the blocks |
| `models/` | the lumped coil model |
| `benches/` | ngspice decks, the Python drivers of the keyed benches and the post scripts |
| `bigilt/` | frequency, phase, lock and power measurements used by the benches |
| `signoff/` | the configuration, the project's copy of the locked limits, and the pending list |
| `runs/` | recorded runs and CPU times |
| `doc/` | design review, design notes and failure notes |
| `tests/` | pytest tests of the measurements |
