# Prescaler misses 0.1 V at slow_cold

The PO at its lowest power code holds only about 0.25 V peak on rfp at slow_cold, and the prescaler must divide it in place. The two-stage input amplifier divided 0.2 V peak behind the 15 fF tap at slow_cold, but not 0.1 V.

## Cause

The input-referred offset was too large for the gain ahead of it. With no input o1 rests 160 to 270 mV above the trip point of the inv_4, which keeps ck1 low, and an input must pull o1 below the trip point before ck1 moves. From the tap's source to o1 the small-signal gain at slow_cold was 3.8 at 1.5 GHz and 2.7 at 2.4 GHz, so 0.1 V peak gave about 0.27 V at o1, no more than the offset. A self-biased stage cannot simply be made to gain more, because its DC gain is gm/I times vdd less V_GS, about 3 at every corner, and a wider device loads the stage before it in proportion.

## Fix

We added gain stages between the first stage and the offset stage. Each is a copy of the first stage (2.5 um NMOS, 2.5 um cascode on en, about 6 kohm rppd load), fed from the previous output through 30 fF of MIM and biased drain to gate through 100 kohm rhigh. The AC coupling keeps mismatch from adding up along the chain, because every stage finds its own rest level. The offset stage now copies the current of the last gain stage, so the offset is still set by one device pair and one resistor ratio.

- One added stage (three in all) doubled the gain and divided 0.1 V at 1.5 and 1.9 GHz, but not at 2.4 GHz, slow_cold. There o2 reached only 0.18 V below the trip point and ck1 rose to 0.64 V of 1.08 V.
- Two added stages (four in all) with R4 at two thirds of its driver's load gave ck1 its full swing, but the first TSPC stage still missed at 2.4 GHz, slow_cold, below about 0.12 V.
- With R4 at 8 um (0.73 of the 11 um loads) the offset shrinks and 0.1 V divides at every corner and frequency.

| corner | o3 above trip, no input (mV) | idd on at 1.9 GHz, 0.3 V (uA) |
|---|---|---|
| typical | 200 | 514 |
| slow_cold | 253 | 381 |
| fast_hot | 133 | 674 |

The smallest margin, 133 mV at fast_hot, is still more than five times the one-sigma mismatch of about 25 mV, and eight mismatch samples at typical stay quiet. The on-state current rose by about 60%, which only flows during calibration. The input capacitance rose from about 6.5 to 8.1 fF at typical, mostly from the gate clamp on in (see the note on the off prescaler's gate rating), so the tank sees about 0.7 fF more through the tap.

At slow_cold the chain now divides 0.05 V peak at 1.5 and 1.9 GHz (lower was not run), and at 2.4 GHz it divides 0.08 V but not 0.07 V.

## Runs

Scratch copies of the prescaler testbench with the added stages drawn in a scratch subcircuit gave the trials above. The fix was then checked on the schematic with `signoff sim signoff/bigilt.toml prescaler --corner NAME --samples 0`, with `--at amp=0.1` and `--at amp=0.6` for the sweeps, and with a scratch row of eight mismatch samples at typical on quiet_edges.
