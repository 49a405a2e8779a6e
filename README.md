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
current DAC with a proportional segment, gives the sampling phases. A bang-bang phase detector and a
second-order digital loop in SystemVerilog close the loop.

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

The table gives the specification's rows as last measured, on the schematic (hand-written SPICE with junction
areas and estimated wire loads).

| Row | Limit | Result | Corners | Run |
|---|---|---|---|---|
| 1. PRBS7 errors, both aggressors | 0 | 0 errors at tt, ss and ff, on the ring's schematic (the ring is not drawn yet) | tt, ss, ff | lane |
| bits compared after lock | ≥ 254 | 288 (tt, ss), 296 (ff), after 258 to 266 bits of lead-in | tt, ss, ff | lane |
| 2. eye height at the sampler inputs | ≥ 150 mV at ss | 2668 mV at ss (2639 at tt, 2311 at ff) | ss | lane |
| 2. eye width at the sampler inputs | ≥ 0.5 UI at ss | 0.88 UI at ss | ss | lane |
| 3. band cover of 590 to 660 MHz | 100% | 100% at −40 and 125 °C, on the ring's schematic | tt, ss, ff | ring |
| 3. fine step | ≤ 0.6 MHz | 0.507 MHz worst (tt, −40 °C) | tt, ss, ff | ring |
| 4. sampler offset, worst of 30 samples | ≤ 35 mV | 13.9 mV | tt | sampler |
| 5. receiver energy | ≤ 24 pJ/bit | 5.69 pJ/bit | tt | lane |
| 6. lock time and error-rate estimate | ≤ 60 µs, < 1e-12 | not built (the model does not exist yet) | | model |
| 7. model against transistors, eye height | ≤ 20% | not built | | |
| stretch: PRBS7 at 1.5 Gb/s | 0 | 0 errors in 296 bits | tt | lane_1g5 |
| stretch: PRBS7 with −20 dB crosstalk | 0 | 0 errors in 296 bits | tt | lane_xtalk20 |

Every figure above comes from one run of `signoff run signoff/hakro_rx.toml` on a clean clone (the CI run of
the first lane), bench by bench as the last column names, on the schematic in ngspice.

The lane compares about 290 bits a corner, so it shows no error rate below a few parts in a thousand. The typical
eye (doc/img/eye_tt.png) comes from `signoff sim signoff/hakro_rx.toml lane --corner tt` on the same circuit, and
the channel's loss and crosstalk (doc/img/channel_loss.png) from `make channel-plot`.

## 2. Set-up and use

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`). Its last
line is the verdict, and only SIGNOFF PASS is signed off. Every unmet row and every part not yet built stands in
signoff/pending, and `signoff run` prints SIGNOFF OPEN while that list is not empty. ngspice 45 with XSPICE
(d_cosim and the ivlng bridge), Icarus Verilog 13 and the SKY130 PDK under $PDK_ROOT are also needed. Python
packages are pinned in requirements.txt.

The two commands below do all the set-up they need. The first runs the transistor lane at the typical corner,
and the second runs the tests.

```
make lane
make test
```

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs on every landing.

## 3. Repository

The table lists the folders.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, ring.sp and the top level hakro_rx.sp |
| rtl/ | loop logic in SystemVerilog |
| benches/ | ngspice decks, the lane script and the bench channel and driver (benches/lib) |
| hakro/ | Python measurement code (raw files, eye, bits, energy, ring table, channel S-parameters, PRBS) |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| tests/ | pytest tests, RTL testbenches, cases written here (tests/cases) |
| doc/ | block notes, channel note, design review table and design notes |
