# Phase noise estimate

The transmitter's output is the PO locked to the reference, so its phase noise is the reference's
inside the lock range and the PO's outside it. ngspice has no periodic noise analysis, and its
devices make no noise in a transient run, so every figure here is an estimate built from small-signal
noise at the DC operating point. A DC operating point of an oscillator is not its large-signal state.

## Method

Each oscillator is treated as a tank driven by a white noise current. Two decks measure that current
and the tank, and `bigilt/phase_noise.py` turns them into phase noise.

- `benches/phase_noise_po.sp` runs the extracted core at pwr 7 with its coil, bias, 200 ohm load and
  the PO prescaler off, injection off, at the tx bench's operating code of each corner. A 0 V source
  across the tank, closed by a noiseless resistor only for the small-signal runs, carries the
  short-circuit noise current of everything on the tank, which a 1 ohm CCVS turns into the output of
  `.noise`. The tank capacitance follows from f0 and the coil's 5 nH, and the amplitude is the
  fundamental of v(rfp, rfn) over 16 periods of a 16 ns transient.
- `benches/phase_noise_reference.sp` runs the Pierce with its resonator and its transmit-state loads
  (injection foot on, prescaler off). The motional branch is opened for the noise run, so the
  short-circuit current across xin and xout holds the Pierce, its loads and C0, and the noise of
  Rm is added at the carrier as 4kT Rm (2 pi f1 C_T)^2. The amplitude is the fundamental of
  v(xin, xout) from a second transient that starts from the motional current of the first.
- Each deck sweeps `.noise` once across the carrier (1 MHz steps for the reference, 5 MHz for the PO,
  because every noise run repeats an operating point that takes about 50 s under Sparse on the
  extracted core). The density moves by under 0.3% over 10 MHz, so offsets between grid points are
  interpolated linearly in frequency, and the two sidebands are averaged in power.

The phase noise of each oscillator is Leeson's formula with the noise given as a current i_n into a
tank of capacitance C, loaded Q and peak amplitude V:

    L(df) = i_n^2 R^2 / V^2 (1 + (f0 / (2 Q df))^2),    R = Q / (2 pi f0 C)

Its 1/df^2 part equals the impulse-sensitivity form with a sinusoid's Gamma_rms of 1/sqrt(2).

| quantity | PO | reference |
|---|---|---|
| port | rfp to rfn | xin to xout |
| C | 1 / ((2 pi f0)^2 x 5 nH) | C_T (1 + C_T / Cm), with C_T = 1 / ((2 pi f1)^2 Lm - 1/Cm) |
| loaded Q | 2 pi f0 C R_p, with R_p the tank's resistance at f0 with every pair's foot off | 2 pi f1 Lm / (Rm + R_c), with R_c the series loss of the circuit with en low |
| V | fundamental of v(rfp, rfn) | fundamental of v(xin, xout) |

C_T (1 + C_T / Cm) is the capacitance of a plain tank that stores the resonator's energy at its
terminals, and is also half the slope of the terminal susceptance. C_T from f1 agrees within 0.2%
with the motional current over 2 pi f1 V in every corner.

The locked output follows the linearised Adler equation. The reference reaches it through a
first-order low-pass with its corner at f_L cos(phi), and the PO through the complementary
high-pass, so L_out = |H|^2 L_ref + (1 - |H|^2) L_PO with |H|^2 = 1 / (1 + (df / (f_L cos phi))^2).
f_L and phi come from `bigilt/adler.py` at the tx bench's offset of 6 MHz. The injection ratio is
the injected current G_inj V_ref over the PO's tank current V_PO / R_p, where G_inj is the
short-circuit current into the tank per volt across xin and xout, small-signal at the operating
point with the injection foot on. The loaded Q cancels, and f_L = G_inj V_ref / (4 pi C V_PO).

## Results

From `make phase-noise-record` (runs/phase_noise.txt), all in dBc/Hz and all estimates. The PO ran at
codes 63, 42 and 90.

| corner | PO at 100 kHz, 1 MHz, 10 MHz | reference at 100 kHz, 1 MHz, 10 MHz | locked output at 100 kHz, 1 MHz, 10 MHz | f_L cos(phi) |
|---|---|---|---|---|
| typical | -98.4, -118.4, -138.4 | -129.7, -147.0, -150.2 | -129.6, -142.9, -144.7 | 21.3 MHz |
| slow_cold | -97.4, -117.4, -137.4 | -131.8, -148.9, -151.9 | -131.6, -143.3, -144.7 | 23.2 MHz |
| fast_hot | -97.8, -117.8, -137.8 | -125.2, -142.7, -146.3 | -125.1, -139.6, -142.2 | 17.2 MHz |

The inputs of the typical corner were:

| figure | PO | reference |
|---|---|---|
| frequency | 1897.95 MHz | 1897.50 MHz |
| amplitude (peak) | 0.890 V | 0.536 V |
| C | 1.406 pF | 25.29 pF (C_T 798 fF) |
| loaded Q | 2.68 | 900 (1041 unloaded) |
| noise current at the carrier | 18.87 pA/rtHz | 5.08 pA/rtHz from the circuit, 2.19 from Rm |

![phase noise estimate](phase_noise.png)

The reference is noisiest at fast_hot, where its amplitude is 0.375 V against 0.536 V at typical.
At 1 MHz the locked output lies 3 to 6 dB above the free-running reference, because the PO is 25 to
32 dB noisier there and still leaks through the high-pass.

## Assumptions and what is left out

- The noise is that of the DC operating point. In the large-signal state the PO's pairs switch and
  the Pierce limits, so the real noise is cyclostationary and its effective density differs from
  these figures, by an amount this method cannot give.
- Only noise near the carrier is counted, as for a sinusoidal impulse sensitivity. Flicker noise
  converted up through the impulse sensitivity's DC part (the 1/df^3 region), noise folded from the
  harmonics, and AM-to-PM conversion are left out.
- The loaded Q is taken with the active devices off, so it leaves out their own conductance over the
  cycle. It sets only Leeson's floor, which matters for the reference beyond about 1 MHz.
- G_inj is small-signal, while the injection pair is driven hard by the reference and its drains
  swing with the tank. The lock phases of `make crossings-tx` at -6 and +6 MHz imply f_L of about
  15 and 18 MHz at its two supply crossings, against 18 to 24 MHz here. With f_L of 15 MHz the
  typical locked output at 10 MHz would read -142.5 dBc/Hz instead of -144.7.
- The PO's figure has the injection pair off, so its own noise while transmitting is not counted.
  The supplies are ideal, and the pull of the reference by the injection gates is not modelled.
- The PO's amplitude is read 6 to 16 ns after its start and the reference's 350 to 450 ns after
  its start. Both moved by under 0.6% between the halves of their windows.

## Running it

`make phase-noise-record` runs both decks at typical, slow_cold and fast_hot, two at a time with one
ngspice thread each (520 s of ngspice CPU in the last record), and writes runs/phase_noise.txt and
runs/phase_noise.csv. `PYTHONPATH=. python3 doc/plot_phase_noise.py` draws this page's figure from
the latter, with matplotlib from requirements.txt. The record is not part of CI.
