# Pierce starve devices in triode at slow_cold

Both inverter gates of the Pierce were tied to xout through the self-bias resistor, so the stack needed the two gate-source voltages in series. At ss, 0 C and 1.08 V these took 1.0 V at 88 uA. The starve devices were left 43 mV (PMOS) and 40 mV (NMOS) against a saturation voltage of about 140 mV, and the inverter, not the mirror, set the current. With the rppd bias the mirror asks for more current at slow_cold than before, so widening the inverter again would not have been enough.

Each inverter gate is now AC-coupled to xin through 1.5 pF and held a fixed drop from xout by a quarter-unit current through rhigh: the NMOS gate about 0.2 V above xout and the PMOS gate 0.2 to 0.3 V below it. The inverter devices then need less drain-source voltage than gate-source voltage, which leaves 180 to 190 mV for each starve device at slow_cold. The mirror ratios are 40 units (NMOS) and 46 units (PMOS). C1 and C2 grew to 0.38 pF, where the start margin is highest with the coupling capacitors.

| at slow_cold | before | after |
|---|---|---|
| Pierce current (uA) | 88 | 175 |
| PMOS starve V_SD / saturation voltage (mV) | 43 / 145 | 187 / 161 |
| NMOS starve V_DS / saturation voltage (mV) | 40 / 131 | 180 / 142 |
| start margin | 3.11 | 3.52 |

We first tried a 40 kohm divider from vdd to xout to hold the DC level of xout, which floats between two saturated current sources. It drew 15 uA with en low (bias_off_current read 26 uA at typical) and was removed.

Runs: an operating point of bias and pierce at each corner (scratch deck, saturation voltages from the kit model's vdss), and `signoff sim benches/blocks.toml ref_osc --corner slow_cold`, before and after the change.
