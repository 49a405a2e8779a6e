| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| prbs7_errors | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| prbs7_bits_compared | at least 254 | 296 | bits | tt | 296 | 300 | met on the schematic |
| eye_height | at least 150 | 2500 | mV | ss | 2500 | 2500 | met on the schematic |
| eye_width | at least 0.5 | 0.875 | UI | ss | 0.875 | 0.875 | met on the schematic |
| pad_eye_height | at least 50 | 200 | mV | tt | 200 | 225 | met on the schematic |
| model_eye_agreement | at most 20 | 2.5 | % | tt | 2.5 | 3 | met on the schematic |
| energy_per_bit | at most 24 | 14.4 | pJ/bit | tt | 14.4 | 14.4 | met on the schematic |
| lock_time | at most 60 | 39.25 | us | tt | 39.25 | 39.5 | met on the schematic |
| error_rate_estimate | at most 1e-12 | 1e-200 |  | tt | 1e-300 | 1e-200 | met on the schematic |
| model_wander | at most 0.08 | 0.25 | UIpp | tt | 0.2 | 0.25 | missed on the schematic |
| model_wander_jitter | at most 0.2 | 0.25 | UIpp | tt | 0.25 | 0.25 | missed on the schematic |
| amp_current | at most 2.5 | 1 | mA | tt | 1 | 1 | met on the schematic |
| buf_current | at most 2 | 0.5 | mA | tt | 0.5 | 0.5 | met on the schematic |
| bias_current | at most 0.2 | 0.125 | mA | tt | 0.125 | 0.125 | met on the schematic |
| sampler_current | at most 75 | 62.5 | uA | tt | 62.5 | 62.5 | met on the schematic |
| deser_current | at most 0.6 | 0.25 | mA | tt | 0.25 | 0.25 | met on the schematic |
| div_current | at most 0.3 | 0.125 | mA | tt | 0.125 | 0.125 | met on the schematic |
| channel_loss_625 | at least 3.5, at most 4.5 | 4 | dB | tt | 4 | 4 | met |
| channel_fext_625 | at least -27, at most -25 | -26 | dB | tt | -26 | -26 | met |
