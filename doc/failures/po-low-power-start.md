# PO dies at the low power codes

The main pair was 24 um a side and the binary pairs 12, 24 and 48 um. At pwr 0 the main pair alone could not make up the tank's loss, so the PO rang down after its start kick at every corner we tried. Calibration runs at the user's pwr, so po_div stayed silent, every window counted 0 and the controller would end the search at code 0.

The loss that the pair must cancel is largest at code 127, where every bank switch is on, and its gm is smallest at slow_cold. We swept the main pair's width with the total at pwr 7 held near 108 um, in the calibration state (PO prescaler on, injection off, reference quiet), slow_cold, on the schematic core.

| main pair (um) | binary pairs (um) | pwr 0, code 127 | pwr 0, code 0 |
|---|---|---|---|
| 24 | 12, 24, 48 | dies within 10 ns | dies within 10 ns |
| 52 | 8, 16, 32 | dies | dies |
| 66 | 6, 12, 24 | 0.118 V differential and still falling at 60 ns | 0.31 V |
| 80 | 4, 8, 16 | 0.45 V, divides by 32 | 0.53 V |
| 84 | 3, 6, 12 | 0.50 V (0.25 V on rfp), divides by 32 | 0.57 V |

The main pair is now 84 um and the binary pairs 3, 6 and 12 um, 105 um a side at pwr 7. The foot switches keep twice their pair's width. At pwr 0, code 127, the crossings give 0.25 V on rfp with the coil 5% low or high, 0.30 V at ss with bcs passives, 0.33 V at ff with the low supply, and ss at 85 C with the low supply gives 0.29 V. At pwr 7 the typical swing fell from 0.906 to 0.895 V differential at code 64.

The cost is the range of the power control. At typical the swing at pwr 0 is about 1.3 dB below pwr 7, and at fast_hot the PO is near its supply limit at every code.

Runs: scratch runs of the core fixture with the PO's sizes swept, one per corner and code (not kept). The whole transmitter's figures at every power code are in the power record (`make power-record`).
