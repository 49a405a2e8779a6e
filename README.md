<!-- ==============================================================================
     README.md  HAKRO receive lane
     ============================================================================== -->
# HAKRO receive lane

HAKRO is the receive end of a 1.25 Gb/s NRZ lane between two dies of a network-in-package, on SKY130 at
1.8 V ±5% from −40 to 125 °C. The lane arrives on a 100 Ω differential line matched at both ends
(2Rout = Zdiff = Rin), after the transmission-line circuit of "High-Speed Transmission Circuit for Micro Network
on Si ULSI" (section 2). A res_high_po resistor terminates the pads. A complementary-pair amplifier, coupled
from the pads by MIM capacitors and biased inside the IP, drives resistive-feedback inverters that lift the signal
for four half-rate StrongARM samplers. Latch deserialisers gather the data and edge samples into a 16-bit word at
156.25 MHz. A four-stage differential ring at 625 MHz, tuned by band capacitors on all eight nodes and a fine
current DAC with a proportional segment, gives the sampling phases. The logic, rx_logic in SystemVerilog, counts
the ring against the reference clock, searches the band and fine codes, hands over to a bang-bang phase detector
and second-order digital loop, takes the first lock from the frequency count and a PRBS checker, and then holds
it on any data from the count and the loop, moving the band itself when fine nears an end. A real-number model of
the lane, with the logic's own RTL in Verilator, trains the codes at each corner and estimates the lock time and
error rate.

The block diagram shows the data path from the pads to the word.

```
          rx_term   rx_amp             rx_buf        sampler x4          deser            loop RTL
 pad_p ─┬─[100Ω]─┬─||─[n+p pairs]─┬─[inverters]─┬─ d0  @ 0°   ──┐
 pad_n ─┴────────┴─||─            │             ├─ e0  @ 90°  ──┼─[4 x 1:4]─ q[15:0] ─[rx_bbpd, rx_loop_filter]
                                  │             ├─ d1  @ 180° ──┤   @156.25 MHz        pup pdn kp fine
                                  │             └─ e1  @ 270° ──┘                        │
 iref ─[rx_bias]─ tails, gate biases                                                     │
 ring: 4 stages, en, band[4:0] on 8 nodes, fine[6:0] + pup/pdn DAC ◄─────────────────────┘
       ─ clk_buf x8 ─ 4 phases ─ samplers, deser;  0° ─ clk_div ─ ck312, ck156, ck78
```

## 1. Results

The table gives the specification's rows, then the project's own rows, as measured in the CI run named below the
table. Each figure says whether it comes from the schematic (hand-written SPICE with junction areas, simulated in
ngspice), from the extracted layout or from the real-number model running the logic's RTL. The ring is drawn
(layout/ring.tcl), and every bench that holds it simulates its extraction (wiring capacitance only, parallel
fingers joined), so the lanes, the ring rows and the model's ring table stand on the extracted ring; the other
blocks are schematics. The drawn ring has its own sign-off configuration (signoff/hakro_ring.toml: DRC, LVS and
the band cover on the extracted ring alone).

| Row | Limit | Result | Source | Bench |
|---|---|---|---|---|
| 1. PRBS7 errors, both aggressors | 0 | 0 errors at tt, ss and ff, each lane from the codes trained on the model and corrected by its own start deck | schematic front, extracted ring | lane |
| 1. bits compared after lock | ≥ 254 | 256 at each corner, after 107 bits of lead-in | schematic front, extracted ring | lane |
| 2. eye height at the sampler inputs | ≥ 150 mV at ss | 2508 mV at ss, the buffer's clipped swing (pad eye 229 mV) | schematic front, extracted ring | lane |
| 2. eye width at the sampler inputs | ≥ 0.5 UI at ss | 0.890 UI at ss | schematic front, extracted ring | lane |
| 3. band cover of 590 to 660 MHz | 100% | 100% at tt, ss and ff, −40 and 125 °C, on measured band ends | extracted ring | ring |
| 3. fine step | ≤ 0.6 MHz | 0.4361 MHz worst (ss, −40 °C), measured | extracted ring | ring |
| 4. sampler offset, worst of 30 samples | ≤ 35 mV | 16.96 mV | schematic | sampler |
| 5. receiver energy | ≤ 24 pJ/bit at tt | 12.41 pJ/bit | schematic front, extracted ring | lane |
| 6. lock time, worst of 32 starting bands at ±300 ppm | ≤ 60 µs | 43.53 µs worst (ss), 0 of 64 runs unlocked at each corner | model, with blocks measured at the corner and the extracted ring's table | model |
| 6. error-rate estimate | < 1e-12 | 2.2e-137 worst (ff), from about 10 000 decisions at the worst phase and offset | model, as above | model |
| 7. model against transistors, sampler eye height | ≤ 20% | 2.60% worst (tt), 2.28% at ss, 1.06% at ff | model against the lane | lane |
| logic bench failures | 0 | 0 of 340 closed-loop cases | logic RTL around the model | logic |
| logic time-out on an unreachable reference | 1 | 1 | logic RTL around the model | logic |
| logic outputs unknown after reset | 0 | 0, with the clocks running and with ck312, ck156 and ck78 stopped | logic RTL in Icarus | logic |
| logic flow slack and route violations | ≥ 0 ns, 0 | setup 0.0726 ns and hold 0.1563 ns at the slow corner, setup 1.2708 ns and hold 0.0802 ns at the fast corner, 0 router violations | routed logic, stock OpenROAD flow on sky130hd | flow |
| stretch: PRBS7 at 1.5 Gb/s | 0 | 0 errors in 256 bits | schematic front, extracted ring | lane_1g5 |
| stretch: PRBS7 with −20 dB crosstalk | 0 | 0 errors in 256 bits | schematic front, extracted ring | lane_xtalk20 |
| project: lane start within the model's table | ≤ 1 fine step | 0.34 steps worst (ff) | extracted ring against the model's table | lane |
| project: lane decks' time points | ≤ 50 000 | 41 139 (ss) to 49 621 (ff); 39 769 at 1.5 Gb/s, 47 446 at −20 dB | schematic front, extracted ring | lane |
| project: model's lane replica against the lane's clock wander | ≤ 1 | 1.20 at tt, not met (signoff/pending); 0.63 at ss, 0.24 at ff | model against the lane | lane |
| project: words not loaded in the compare window, the logic's clock roots on ck312, ck156 and ck78 | 0 | 0 at tt, ss and ff | schematic front, extracted ring | lane |
| project: word setup and hold at the ck156 rise of the port | ≥ 2.5 ns | 2.81 ns setup (ss), 3.35 ns hold (ff) worst | schematic front, extracted ring | lane |
| project: q change after the ck156 fall of the port | 0.03 to 0.40 ns, the flow's input delays | 0.072 (ff) to 0.255 ns (ss) | schematic front, extracted ring | lane |
| project: pad eye height | ≥ 50 mV | 183 mV worst (ff) | schematic front, extracted ring | lane |
| project: model against transistors, amplifier eye height | ≤ 20% | 10.2% worst (ff), 8.1% at ss, 2.6% at tt | model against the lane | lane |
| project: amplifier gate offset at the first compared bit | ≤ 5 mV | 0.051 mV worst | schematic front, extracted ring | lane |
| project: termination in the lane | 83 to 121 Ω | 84.3 Ω (ff) to 119.6 Ω (ss) | schematic | lane |
| project: sampling-phase wander in tracking, no noise | ≤ 0.08 UIpp | 0.140 to 0.150 UIpp, not met (signoff/pending) | model | model |
| project: wander under 0.3 UIpp of 1 MHz jitter | ≤ 0.20 UIpp | 0.217 to 0.268 UIpp, not met (signoff/pending) | model | model |
| project: unreachable references on the corner's ring table | 1 | 1 at tt, ss and ff | model | model |
| project: lock held on random data, idle words and PRBS31 after a PRBS7 lock, and with the ring slowing 5% over 1 ms | no outage, no time-out | no outage, no time-out, loop running, 3 band moves, 0 decision errors | logic RTL around the model | logic |
| project: line activity on a still far end | 0 while still, 1 after | 0, then 1 | logic RTL around the model | logic |
| project: band step near the target against the fine range | ≤ 1/3 | 0.290 worst (ss, 125 °C) | extracted ring | ring |
| project: ring table time points, model | ≤ 10 000 | 11 711 to 13 269, not met (signoff/pending) | extracted ring | model |
| project: band sweep time points | ≤ 25 000 | 24 800 to 32 518, met only at ss and 125 °C (signoff/pending) | extracted ring | ring |
| project: ring frequency change for vdd_logic at ±5% | ≤ 100 ppm | 24 ppm worst (ff, 125 °C) | extracted ring | ring_logic |
| project: Icarus logic benches failed | 0 | 0 of 10 | logic RTL in Icarus | logic |

Every figure above comes from one run of `.ci/run` on a clean clone of revision 613d623 with an empty HOME, eight
simulations at once on eight cores: 34 min 20 s in all and 12 757 CPU s, of which `signoff run` took 1800 s of wall
time for the receiver and 156 s for the drawn ring, which ended in SIGNOFF PASS. No bench reads a result that
another wrote: each measures the ring codes it uses at its own corner. The receiver's run ended in SIGNOFF OPEN: its
spec check passed 76 of 81 items and failed only on the rows that stand in signoff/pending, and its faults check
caught all three planted slips. Later commits changed only the documents, the datasheet and the pending list's
reasons. In every lane the logic's clock-tree roots and their route load ck312, ck156 and ck78
(cells/clk_roots.sp), as the datasheet specifies for those ports (design notes 1.58). Each lane starts in acquisition from the band and fine
codes that rx_logic found by training on the model at the same corner, checks the ring's frequency there against
the model's table (lane_start_frequency), moves fine to the code nearest the target, and compares bits from
ck156 cycle 13, failing if the loop has not balanced by then (design notes 1.57).

The lane compares 256 bits a corner, so it shows no error rate below a few parts in a thousand. The model's rate is
an estimate: it trains on PRBS7, then records about 10 000 data decisions of random data at each of eight aggressor phases and at +300 and
-300 ppm (160 000 in all) under 0.3 UIpp of 1 MHz sinusoidal jitter, takes the worst phase and offset (ber_bits
gives the decisions behind it), and carries the Gaussian tails of the noise and jitter that
the Lane Model document (section 4) lists with their sources: the ring's period jitter (an estimate from the DAC's current
noise and the stages' own bound), the sampler's decision noise, the front end's noise, the sampler offsets at the
specification's 35 mV, a 6.4 ps rms random jitter and the baseline wander of the coupling zero. Each parameter's
source is written beside it in the parameter folder that the model bench writes at each corner.

The training trace below shows the frequency count, band, fine code and sampling phase from reset to lock at
+300 ppm from band 0, and the bathtub the model's error-rate estimate against a shift of the sampling instant.
Both come from `make model-plots`, on the model with the design values of tests/cases/model_typical, not on a
corner's measured folder.

![training trace](doc/img/training_tt.png)

![bathtub](doc/img/bathtub_tt.png)

The drawn ring, turned a quarter left, comes from `make layout-image` (Ring Oscillator Layout document).

![ring layout](doc/img/ring_layout.png)

The typical eye (doc/img/eye_tt.png) comes from `signoff sim signoff/hakro_rx.toml lane --corner tt` of the first
lane, and the channel's loss and crosstalk (doc/img/channel_loss.png) from `make channel-plot`. The slow-corner
sweeps of aggressor phase and victim tail, and each bench's CPU and wall time, are in the design notes
(sections 2 and 3).

## 2. Set-up and use

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`). Its last
line is the verdict, and only SIGNOFF PASS is signed off. Every unmet row and every part not yet built stands in
signoff/pending, and `signoff run` prints SIGNOFF OPEN while that list is not empty. ngspice 45 with XSPICE
(its digital models, d_cosim and the ivlng bridge), Yosys with read_slang (it writes the lane's loop as XSPICE
gates), Icarus Verilog 13, Verilator 5 and a C compiler for the model, Magic for the ring's layout, OpenROAD with
the stock OpenROAD flow scripts in $FLOW_HOME for the logic's place and route, and the SKY130 PDK under $PDK_ROOT
are also needed. Python packages are pinned in requirements.txt.

The two commands below do all the set-up they need. The first runs the transistor lane at the typical corner,
and the second runs the tests.

```
make lane
make test
```

`make lane` ends in success when the lane meets its rows, and names every row that it could not measure or
missed; at present it ends in failure on lane_wander_agreement, which stands in signoff/pending.
`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs on every landing. `make layout` draws the
ring in Magic and writes its merged extraction (it is part of `make build`). Outside CI, `make lane-phase` and
`make lane-tail` run the slow-corner sweeps of aggressor phase and victim tail, `make lane-delay` runs the typical
lane with the far end's data delayed and its rate at +300 and -300 ppm, `make lane-fine` starts the typical lane
one fine code below and one above its trained code, `make ring-law` compares the model's ring table from the
ring's law with codes measured on the extracted ring at three corners, `make crossings` runs each block bench
once at the crossed corners of benches/crossings.toml and the lane at ss and -40 C, `make layout-image` draws the layout picture and
`make model-plots` draws the training trace and bathtub. `make package-sweep` runs the model over package trace
lengths and the typical lane at the present and the longest passing length (Package Trace Sweep document).
`make flow` takes the logic through the stock OpenROAD flow and `make flow-image`
draws the routed logic. `make datasheet RX_RUN=... RING_RUN=... REVISION=...` writes doc/datasheet.rst from the
`signoff run` folders of the two configurations, and `make eye-plot-ss bathtub-plot-ss SS_RUN=...` draws its
slow-corner eye and bathtub from the receiver's run.

## 3. Repository

The table lists the folders.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, the ring (drawn) with its stage, band and DAC, the loads that benches include (clk_load.sp on the sampling phases, clk_roots.sp on the divided clocks) and the top level hakro_rx.sp |
| flow/ | the logic's settings and constraints for the stock OpenROAD flow, its corner report, figure reader and picture renderer |
| layout/ | the ring's Magic script from the kit's device generators, the merge of its extraction's parallel fingers and the layout picture's renderer |
| rtl/ | the receiver's logic in SystemVerilog: deserialiser, frequency count, band and fine search, sequencer, registers, PRBS checker, phase loop, top rx_logic |
| model/ | real-number SystemVerilog models of the channel, front end, samplers, ring and deserialiser, the Verilator harness and the C training code |
| benches/ | ngspice decks, block decks for the model (benches/blocks), the lane script, its sweeps, the bench channel and driver (benches/lib) and the crossed-corner configuration with its table script |
| hakro/ | Python measurement code (raw files, eye, bits, energy, ring table, block fits, model parameter folder, channel S-parameters, PRBS) |
| mk/ | make fragments for the RTL, model, layout, logic flow, lane sweeps, package sweep, crossed corners, plots and datasheet |
| signoff/ | the receiver's sign-off configuration (kind models) and its parts, the drawn ring's (kind analog), the locked limits and the pending list |
| tests/ | pytest tests, RTL testbenches, cases written here (tests/cases) |
| doc/ | datasheet and its generator, block notes, channel note, model document, package sweep, design review table and design notes |
