# Floquad

Floquad is a four-wire receive amplifier macro for SKY130 with 1.8 V devices. It takes two twisted pairs of a CAT5 run as four wires and drives four outputs whose pairwise differences equal the input differences at a gain of +1, while the average of the outputs follows the VOCM pin. Ground shift that the cable carries as common mode does not reach the outputs. The input stage is a pair of quadifferential transconductors. A direct quad pair has its gates on the pins, and a cross-coupled quad pair has its gates on feedback taps halfway between each pin and its output. Each quad is six NMOS differential pairs, one for every pair of wires, each with its own tail.

A step on one input alone moves its own output three times as far as each of the other three, in the opposite sign. The linear range is about 100 mV of difference between any two wires, because every pair carries the full difference of its two wires. A 100 mV single-wire step steers three pairs to about 90 % of their tail current, so it settles more slowly than a 10 mV step. Its response ends on a tail of a few percent of the step, and at ss_cold it takes more than 80 ns to settle within 1 %.

Each input pair sits in its own p-well inside deep n-well with its body on its sources, so the direct quad, whose sources follow the pins, and the cross-coupled quad, whose sources follow the taps, keep equal transconductances over the common-mode range. Each direct gate sees its pin through a replica of the tap, four 2 kohm segments in parallel, so both quads see the same pole and the closed-loop response is the loop's own.

## Block diagram

```
IN1..4 ──┬─ RD ─► G1..4 ─► direct quad ──────┐
         └─ RG ─► F1..4 ─► cross-coupled quad ┴─► A1..4 ─► fold x4 ─► HP/HN ─► output x4 ─► DRV1..4 ══ OUT1..4
                    ▲                                        ▲                                      │
                    └──────────────── RF ────────────────────┼──────────────────────────────────────┤
                                                             └── CMC ◄── common-mode loop ◄─────────┘
IBIAS, PD ─► bias ─► NTAIL NCM NC PB PC ABP ABN PDB
```

## Results

Each figure is the worst value over every corner and (incm, vocm) point that the row runs at. The extracted column comes from the sign-off run, `.ci/run` (`make check`) on a clean clone at commit cc0a854, where every testbench of the macro simulates the drawn input stage's extraction (capacitance only) with the other blocks as schematics. The schematic column comes from the release's `signoff sim` of every testbench with `--schematic` at commit 944c291 and was not rerun after the wake-up boost, the supply into HP, the wake window of the common-mode loop's tie and the power-down resets of that window, the boost timer and NTAIL, so it describes the release's circuit. The corners are tt (1.8 V, 27 C), ss_cold and ss_hot (slow devices, 1.71 V, -40 and 105 C, high R and C) and ff_cold and ff_hot (fast devices, 1.89 V, low R and C).

| Row | Limit | Schematic, release | Extracted input stage | Status |
|---|---|---|---|---|
| Main function at tt, worst error of the six differences and of the average | at most 3 mV | 1.10 mV | 1.10 mV | met |
| Main function at every corner | at most 5 mV | 3.41 mV, ss_cold (1.2, 0.8) | 3.44 mV, ss_cold (1.2, 0.8) | met |
| Closed-loop differential bandwidth, 2 pF per output | at least 20 MHz | 28.9 MHz, ss_hot (0.7, 1.0) | 30.6 MHz, ss_hot (0.7, 1.0) | met |
| Phase margin, differential and common-mode loops | at least 45 deg | 56.1 deg, ss_cold (0.7, 0.8) | 53.5 deg, ss_cold (0.7, 0.8) | met |
| Rejection of 200 mVpp at 1 MHz, worst of 20 seeds | at least 45 dB | 51.5 dB, ff_cold | 51.2 dB, ff_cold | met |
| Offset of any output pair, 3 sigma of 30 seeds | within 8 mV | 7.37 mV (pair 1-2), ss_hot | 5.68 mV (pair 2-4), ss_hot | met |
| Wake-up to 1 % of final | at most 300 ns | 337 ns, ss_hot (0.7, 0.8) | 189.5 ns, tt (1.2, 0.8) | met |
| Wake-up to 1 % of final, every one of 10 mismatch seeds, ss_hot (own row) | at most 300 ns | | 200.5 ns, (1.2, 0.8) seed 8 | met |
| Wake-up after 50 or 150 ns of power-down from the enabled state, vocm 0.8 V (own row) | at most 300 ns | | 245 ns, ff_hot (1.2, 0.8) after 150 ns | met |
| The same after 150 ns, every one of 10 mismatch seeds at ff_hot and ss_cold, (1.2, 0.8) (own row) | at most 300 ns | | 289 ns, ff_hot seed 8 | met |
| Start-up from a 1 us supply ramp to 1 % of final | at most 2000 ns | 494 ns, ss_cold (1.2, 0.8) | 625.5 ns, ss_hot (1.2, 0.8) | met |
| Enabled power | at most 11 mW | 4.45 mW | 4.58 mW | met |
| Power-down current, IBIAS applied | at most 10 uA | 2.42 uA | 2.43 uA | met |
| Bandwidth of the model against the transistors | at most 15 % | | 8.61 %, ss_cold | met |
| Rms log error of the model's loop fits (own row) | at most 0.12 | | 0.155, ff_hot | missed, open in `signoff/pending` |
| Smaller output-device current at rest, channel 1 (own row) | at least 100 uA | 189 uA, ss_cold | 139 uA, ss_cold (1.2, 0.8) | met |
| Gain error of every excited difference (own row) | at most 2 % | 1.49 %, ss_cold (1.2, 0.8) | 1.49 %, ss_hot (1.2, 0.8) | met |
| Recovery from outputs and common-mode loop nodes forced to either rail (own row) | at most 1000 ns | 523 ns, ss_hot (0.7, 0.8) | 514 ns, ss_cold (0.7, 0.8) | met |
| Two wires 50 mV above and two below the pin common mode (own row) | at most 5 mV | 2.95 mV, ss_cold (1.2, 0.8) | 2.98 mV, ss_cold (1.2, 0.8) | met |
| HD3 at 10 MHz, 0.8 Vpp (stretch) | at most -45 dBc | -17.4 dBc | -17.8 dBc | missed, expected |
| Bandwidth at tt (stretch) | at least 35 MHz | 39.1 MHz | 41.5 MHz | met |
| Balance of the two quads' transconductances, input stage alone (own row, `signoff/floquad_input.toml`) | at most 1 % | | 0.80 %, ss_hot (1.2, 0.8) | met |

The drawn input stage ends in SIGNOFF PASS: clean in Magic's and KLayout's DRC, matched by netgen, and its own row met at every corner. The macro's sign-off run ends in SIGNOFF OPEN, not signed off: every locked row is met, and the two items that fail stand in `signoff/pending`. The model's fit row misses with 0.155 at ff_hot, because the fold sinks, a third wider for the supply into HP, raise the common-mode loop's crossover to 12.9 to 16.8 MHz, and the planted shorted nulling resistor, which that row caught, is listed as open with it. The other five planted faults are caught. The main-function row at tt catches `tests/faults/fold_channels_crossed.patch`, which crosses the fold channels 1 and 2 at the top level, and `tests/faults/layout_drains_swapped.patch`, which swaps the drains of the cross-coupled pair (1,2) in the drawing. The model's tests catch a sign flip in the cross-coupled quad and a tail impedance off by a factor of 2 (`tests/faults/cross_quad_sign_flipped.patch`, `tests/faults/tail_impedance_halved.patch`), and a noise table cut short by a build step.

Every testbench run of the sign-off run finds its operating point without ngspice's transient fallback (none of the 426 run logs), because HP has a supply of its own while the fold node sits on the tails (`doc/notes.md`, "Operating point").

The sign-off run took 16 min 50 s on 8 cores and 107 minutes of CPU (103 min 55 s user and 3 min 24 s system), measured with `time bash .ci/run` on a clean clone at commit cc0a854 with an empty HOME and nothing beside the clone, on eight 2.0 GHz cores. On the same machine a run at commit 29a2dfa, whose circuits and testbenches are the same, with the shared folder beside the clone so that the lock was compared too, took 19 min 23 s and 124 minutes of CPU (120 min 33 s user and 3 min 49 s system) and gave the same figures. The limits for CI are 25 minutes on 8 cores and 150 minutes of CPU, and `doc/notes.md` keeps the time of each testbench.

The closed-loop -3 dB point of every run lies within 7.5 % of T/(1+T) computed from the loop testbench's return ratio at the same corner and point (worst at ss_cold (0.7, 1.0), 43.2 against 40.2 MHz, extraction). A 10 mV single-wire step settles to 1 % in at most 42 ns (function testbench, worst over corners and points, extraction, the release run).

![Closed-loop response and step at tt](doc/response_tt.png)

The plots are drawn by `make plots` (`doc/plots.py`, which needs matplotlib from `doc/requirements.txt`) from the tt runs of the ac, function and offset testbenches and of the model, with the extracted input stage.

![Offsets at tt, transistors and model](doc/offset_histogram.png)

Open rows and parts not built yet are listed, with their reasons, in `signoff/pending`, which CI prints. It holds model_fit and the planted fault that only that row catches (see the results), and the drawn fold and output stage, which are not built yet.

The [datasheet](doc/datasheet.md) gives the pins, the operating conditions and each row's minimum, typical and maximum, generated by `doc/datasheet.py` from a run's `spec/values.csv`.

## Error model

`model/floquad_model.py` describes the macro in the terms of its design. Each quad is a 4 x 4 matrix of drain currents built pair by pair from gm and the tail's Norton impedance, whose differential and common-mode parts are the quadifferential pair's constants D and E with finite tail impedance ("Design and Analysis of a Quadifferential Amplifier with Effective Common-Mode Rejection for a Sub-Circuit in CAT5", section 3.2). The differential loop is the fold and output stage's transimpedance into their real load, two poles, times the outputs' pull on the drains. The pins' pull has its own first-order section, because the direct devices' gate-drain capacitance lets it lead the taps. The common-mode loop has two poles and the zero of its fast path. Each channel carries its offset and its tap ratio, and the input noise density comes from ngspice's .noise of the closed loop.

The command testbench `bench/error_model.py` (testbench `model`) takes every parameter from transistor runs of the blocks at the corner, on the extracted input stage: the macro's operating point and closed-loop ac, the input stage alone with its pins, outputs and fold nodes held at that point, the four folds, output stages, common-mode loop and bias opened at the fold nodes and at CMC with the input stage as their load on both sides, and the .noise run. It prints the fitted parameters, the model's bandwidth against the transistors' (`bw_error_pct`, row `model_agreement`) and the worst rms error of the two loop fits (`fit_rms`, the project's own row `model_fit`), and it exits non-zero when a simulation or a fit fails.

`make model` runs the model at tt and over 20 mismatch seeds and draws what is too long for the transistor testbenches: a staircase and a ramp on the two pairs with the output error against the ideal, and ground shift as tones and a fast pulse on all pins with the output differences' spectrum and the rejection over frequency for each seed's tap mismatch (`model/records.py`, figures in `build/model/records.txt`).

![Video ramp through the model](doc/video_ramp.png)

![Ground shift through the model](doc/interference.png)

![Closed loop, transistors against the model](doc/response_model.png)

The model's tests (`tests/test_model.py`, `tests/test_model_noise.py`) check the single-input 3 to -1 ratio, the gain matrix's null on common mode and unity on differences, the gain constants against the reference's closed forms at two tail impedances, a known pole pair's -3 dB point, the fits on known answers, and the noise reader on a table that `bench/model_noise.spice` wrote (`tests/cases/noise_tt.txt`).

## Pins

| Pin | Direction | Range | Note |
|---|---|---|---|
| IN1 to IN4 | input | pin common mode 0.7 to 1.2 V, linear to about 100 mV between any two wires | driven through 50 ohm with 1 ns edges |
| OUT1 to OUT4 | output | VOCM plus the input differences | 2 pF each, plus RF and RG (2 kohm) to the pin and 20 kohm to the output average |
| VOCM | input | 0.8 to 1.0 V | a gate only |
| IBIAS | input | 20 uA sunk, pin at about 0.74 V | the IBIAS diode conducts in power-down too |
| PD | input | 0 or VDD | high powers the macro down |
| VDD, VSS | supply | 1.71 to 1.89 V | |

## Blocks

Each block is one subcircuit in `circuit/`. The input stage is also drawn, and every testbench of the macro simulates its extraction. `circuit/floquad.spice` holds `floquad_loop`, with the output-stage drains DRV1 to DRV4 as ports apart from OUT1 to OUT4 for the loop-gain testbench, and `floquad`, which ties them.

| Cell | Contents | Ports |
|---|---|---|
| `floquad_input` | direct and cross-coupled quad pairs (24 nfet_01v8_lvt, each pair in its own p-well in deep n-well), 12 self-cascode tails, RF, RG and the direct gates' replica network per channel (32 res_high_po segments), a 1 um2 diode into the deep n-well's ring | IN1..4 OUT1..4 A1..4 NTAIL VDD VSS |
| `floquad_fold` | one channel: PMOS source and low-threshold cascode, a 20 uA supply into HP from a slice of the source with its own cascode, floating class-AB control in its own n-well with its power-down switch, NMOS cascode and sink | A HP HN PB PC NC CMC ABP ABN PDB VDD VSS |
| `floquad_output` | one channel: low-threshold class-AB common-source pair, Miller capacitors with nulling resistor, power-down clamps on HP and HN | HP HN DRV PD PDB VDD VSS |
| `floquad_cmfb` | four averaging resistors, fast and slow low-threshold pairs against VOCM, a replica clamp against wind-up of the slow node, a tie of the slow node with its own sense pair in a wake window, a boost pair into the slow node with its timer, the CMC diode, power-down clamps, the window and timer cleared in power-down | OUT1..4 VOCM CMC NCM PD PDB VDD VSS |
| `floquad_bias` | IBIAS diode, NTAIL driver, references and lines, power-down inverter, a switch or clamp on every line that carries VDD current, NTAIL tied to the IBIAS pin in power-down | IBIAS PD NTAIL NCM NC PB PC ABP ABN PDB VDD VSS |
| `floquad_loop` | the blocks wired, with estimated wire loads on the bias lines | IN1..4 OUT1..4 DRV1..4 VOCM IBIAS PD VDD VSS |
| `floquad` | the macro | IN1..4 OUT1..4 VOCM IBIAS PD VDD VSS |

## Layout

`layout/floquad_input.py` draws `floquad_input` with klayout.db into `build/layout/floquad_input.gds` (`make layout`). The twelve pairs sit in a row of p-wells in one deep n-well, parted by n-well strips and ringed by a tapped n-well on VDD. Inside each well the pair's two devices are interdigitated ABBA in eight fingers each, with a dummy gate at each end. The well order B23 D12 B14 D34 D13 D24 B24 B13 B34 D14 B12 D23 puts every direct pair at the mirror slot of its cross-coupled pair, so both quads share the row's centre. The tails sit in two rows below the wells, each pair's second unit under the mirror slot so that each tail's centroid is the row's centre too, and the 34 resistor segments (RD RD RG RF RF RG RD RD for each channel, a dummy at each end) in a row above them. Tracks are straight metal2 runs across the cell with metal1 and metal3 drops, and the ports are labelled on metal in the top cell. The cell measures 55,980 um2 and is clean in Magic's and KLayout's DRC and matched by netgen in `signoff run signoff/floquad_input.toml`.

![The drawn input stage](doc/floquad_input_layout.png)

## Use

```
make layout   # the drawn input stage
make sim      # the whole macro at tt through the function testbench, on the extracted input stage
make check    # the tests, the layout, then the whole sign-off of both configurations
make model    # the error model at tt and over 20 seeds, its video ramps and ground-shift records
make plots    # the documents' figures, after make model
```

The testbenches in `bench/` are plain ngspice decks, one per row of the specification. Where a figure needs more than ngspice's own measures, a short Python script computes it after the run (`bench/loopgain.py`, `bench/harmonics.py`, `bench/settling.py`). These scripts are tested by `tests/`, with the inputs that the project writes in `tests/cases/`.

`signoff` is a tool this project needs. `make check` runs `signoff run signoff/floquad_input.toml`, which checks the drawn input stage's DRC, LVS and its own row on the extraction, and then `signoff run signoff/floquad.toml`, which simulates every testbench at every corner and mismatch seed that the locked limits name, on the extracted input stage, and holds each figure to its limit. Its last line decides. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in `signoff/pending`, and SIGNOFF FAIL fails CI. During design, `signoff sim signoff/floquad.toml BENCH --corner tt` runs one testbench at one corner.

Other requirements are ngspice 45, Magic and netgen (which `signoff` runs), the SKY130 kit under `$PDK_ROOT`, and Python 3 with the packages in `requirements.txt` (klayout among them, for the layout script), which `.ci/run` installs. `make layout` uses `$PYTHON_EXE` where it is set and `python3` otherwise.

## Documents

- `doc/datasheet.md` is the macro's datasheet.
- `doc/design_review.rst` keeps the findings of the design review and the result of each.
- `doc/notes.md` records each design failure met, with its cause and fix, and the open findings.
