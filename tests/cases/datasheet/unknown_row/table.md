| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| saturated output power (3 dB gain compression) into 50 ohm at 900 MHz, PA supply 1.6 V | at least 12 | 14.19 | dBm | ss_hot | 14.19 | 15.76 | met on the schematic |
| drain efficiency 6 dB below saturation with mismatch between main and auxiliary bias, fixed seeds | at least 20 | 27.2 | % | tt sample 2 | 27.2 | 28 | met on the schematic |
| current from both supplies, enabled with no RF, PA supply 1.8 V | at most 25 | 23.26 | mA | tt | 23.26 | 23.26 | met on the schematic |
| resistance the main stage sees at back-off over the one at psat, large signal, from its drain voltage and current | at least 1.5 | 1.138 |  | tt | 1.138 | 1.16 | missed on the schematic |
