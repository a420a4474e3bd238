| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain transimpedance at 100 MHz (hg_zt's limit), crossings | at least 64 | 63.986 | dBohm | ss_bcs_hot_lv | 63.986 | 63.986 | missed on the schematic |
| High-gain -3 dB bandwidth (hg_bw's limit), crossings | at least 1.2 | 2.2496 | GHz | ss_bcs_hot_lv | 2.2496 | 2.2496 | met on the schematic |
| M_P's saturation margin V_DS - V_DS,sat, high gain (design-review F11, L3), crossings | at least 100 | 417.67 | mV | ss_bcs_hot_lv | 417.67 | 417.67 | met on the schematic |
