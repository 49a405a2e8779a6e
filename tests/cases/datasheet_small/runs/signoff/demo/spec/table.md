| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 errors at every corner | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| eye height at the sampler inputs | at least 150 | 212.5 | mV | ss | 212.5 | 212.5 | met on the schematic |
| offset magnitude, each mismatch sample | at most 35 | 12.5 | mV | tt sample 2 | 3.25 | 12.5 | met on the schematic |
| flow_route_violations | at most 0 |  |  |  |  |  | not measured |
| PRBS7 at 1.5 Gb/s | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic (stretch) |
| amplifier gain at 625 MHz | at least 2 | 2.25 |  | ff temp=125 | 2.25 | 4.5 | met on the schematic |
| amplifier common mode less the trip point | at least -140, at most 140 | -120 | mV | ss | -120 | 100 | met on the schematic |
| sampling-phase wander in tracking | at most 0.08 | 0.3 | UIpp | ff | 0.2 | 0.3 | missed on the schematic |
