# Floquad

Floquad is a four-wire receive amplifier macro for SKY130 with 1.8 V devices. It takes two twisted pairs of a CAT5 run as four wires and drives four outputs whose pairwise differences equal the input differences at a gain of +1, while the average of the outputs follows the VOCM pin. Ground shift that the cable carries as common mode does not reach the outputs. The input stage is a pair of quadifferential transconductors. A direct quad pair has its gates on the pins, and a cross-coupled quad pair has its gates on feedback taps halfway between each pin and its output. Each quad is six NMOS differential pairs, one for every pair of wires, each with its own tail.

A step on one input alone moves its own output three times as far as each of the other three, in the opposite sign. The linear range is about 100 mV of difference between any two wires, because every pair carries the full difference of its two wires. Beyond it the pairs steer fully and a large step slews: a 10 mV single-wire step settles to 1 % in @SETTLE10@, a 100 mV step in @SETTLE100@ (function testbench, worst over corners and points, extracted input stage).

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

Every figure comes from the schematic (no block is drawn yet), with junction areas and estimated wire loads, in the run named beside it. The corners are tt (1.8 V, 27 C), ss_cold and ss_hot (slow devices, 1.71 V, -40 and 105 C, high R and C) and ff_cold and ff_hot (fast devices, 1.89 V, low R and C). "Worst" is the worst value over every corner and (incm, vocm) point that the row runs at.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Main function at tt, worst error of the six differences and of the average | at most 3 mV | 1.41 mV | tt | met |
| Main function at every corner | at most 5 mV | 5.79 mV | ss_cold, incm 0.7 V, vocm 0.8 V | missed, pending |
| Closed-loop differential bandwidth, 2 pF per output | at least 20 MHz | 48.6 MHz | ss_hot, (1.2, 0.8) | met |
| Phase margin, differential and common-mode loops | at least 45 deg | 48.1 deg | ss_cold, (0.7, 0.8), common mode | met |
| Rejection of 200 mVpp at 1 MHz, worst of 20 seeds | at least 45 dB | 51.8 dB | ff_cold | met |
| Offset of any output pair, 3 sigma of 30 seeds | within 8 mV | 8.31 mV (pair 2-3) | ss_hot | missed, pending |
| Wake-up to 1 % of final | at most 300 ns | 223 ns | ss_hot, (0.7, 0.8) | met |
| Start-up from a 1 us supply ramp to 1 % of final | at most 2000 ns | 457 ns | ss_cold, (0.7, 0.8) | met |
| Enabled power | at most 11 mW | 4.38 mW | tt | met |
| Power-down current, IBIAS applied | at most 10 uA | 2.37 uA | ff_hot | met |
| Smaller output-device current at rest, channel 1 (the project's own row) | at least 100 uA | 153 uA | ss_cold | met |
| Bandwidth of the model against the transistors | at most 15 % | none | | the model is not built, pending |
| HD3 at 10 MHz, 0.8 Vpp (stretch) | at most -45 dBc | -16.5 dBc | tt | missed, expected |
| Bandwidth at tt (stretch; extracted input stage wanted) | at least 35 MHz | 76.0 MHz | tt | met on the schematic |

The figures come from `signoff run signoff/floquad.toml` on the schematic, which `make check` runs. The planted fault `tests/faults/b_pair_direct.patch`, which wires the cross-coupled pair (1,2) direct, is caught by the main-function row at tt.

The closed-loop response has a shelf near 0.7 between about 60 and 130 MHz, where the cross-coupled quad's taps lose signal and the direct quad's extra input term feeds forward. A step therefore rises to about 73 % within 4 ns and settles with the loop after that. The bandwidth figure lies on the shelf.

![Closed-loop response and step at tt](doc/response_tt.png)

The plot is drawn by `make plots` (`doc/plots.py`, which needs matplotlib from `doc/requirements.txt`) from the tt runs of the ac and function testbenches, on the schematic.

Open rows and parts not built yet are listed, with their reasons, in `signoff/pending`, which CI prints.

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
| `floquad_fold` | one channel: PMOS source and low-threshold cascode, floating class-AB control in its own n-well with its power-down switch, NMOS cascode and sink | A HP HN PB PC NC CMC ABP ABN PDB VDD VSS |
| `floquad_output` | one channel: low-threshold class-AB common-source pair, Miller capacitors with nulling resistor, power-down clamps on HP and HN | HP HN DRV PD PDB VDD VSS |
| `floquad_cmfb` | four averaging resistors, fast and slow low-threshold pairs against VOCM, a replica clamp against wind-up of the slow node, the CMC diode, power-down clamps | OUT1..4 VOCM CMC NCM PD PDB VDD VSS |
| `floquad_bias` | IBIAS diode, NTAIL driver, references and lines, power-down inverter, a switch or clamp on every line that carries VDD current | IBIAS PD NTAIL NCM NC PB PC ABP ABN PDB VDD VSS |
| `floquad_loop` | the blocks wired, with estimated wire loads on the bias lines | IN1..4 OUT1..4 DRV1..4 VOCM IBIAS PD VDD VSS |
| `floquad` | the macro | IN1..4 OUT1..4 VOCM IBIAS PD VDD VSS |

## Layout

`layout/floquad_input.py` draws `floquad_input` with klayout.db into `build/layout/floquad_input.gds` (`make layout`). The twelve pairs sit in a row of p-wells in one deep n-well, parted by n-well strips and ringed by a tapped n-well on VDD. Inside each well the pair's two devices are interdigitated ABBA in four fingers each, with a dummy gate at each end. The well order B23 D12 B14 D34 D13 D24 B24 B13 B34 D14 B12 D23 puts every direct pair at the mirror slot of its cross-coupled pair, so both quads share the row's centre. The tails sit in two rows below their wells, and the 34 resistor segments (RD RD RG RF RF RG RD RD for each channel, a dummy at each end) in a row above them. Tracks are straight metal2 runs across the cell with metal1 and metal3 drops, and the ports are labelled on metal in the top cell. The cell measures @AREA@ and is clean in Magic's and KLayout's DRC and matched by netgen in `signoff run signoff/floquad_input.toml`.

![The drawn input stage](doc/floquad_input_layout.png)

## Use

```
make layout   # the drawn input stage
make sim      # the whole macro at tt through the function testbench, on the extracted input stage
make check    # the testbench scripts' tests, the layout, then the whole sign-off of both configurations
```

The testbenches in `bench/` are plain ngspice decks, one per row of the specification. Where a figure needs more than ngspice's own measures, a short Python script computes it after the run (`bench/loopgain.py`, `bench/harmonics.py`, `bench/settling.py`). These scripts are tested by `tests/`, with the inputs that the project writes in `tests/cases/`.

`signoff` is a tool this project needs. `make check` runs `signoff run signoff/floquad_input.toml`, which checks the drawn input stage's DRC, LVS and its own row on the extraction, and then `signoff run signoff/floquad.toml`, which simulates every testbench at every corner and mismatch seed that the locked limits name, on the extracted input stage, and holds each figure to its limit. Its last line decides. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in `signoff/pending`, and SIGNOFF FAIL fails CI. During design, `signoff sim signoff/floquad.toml BENCH --corner tt` runs one testbench at one corner.

Other requirements are ngspice 45, Magic and netgen (which `signoff` runs), the SKY130 kit under `$PDK_ROOT`, and Python 3 with the packages in `requirements.txt` (klayout among them, for the layout script), which `.ci/run` installs. `make layout` uses `$PYTHON_EXE` where it is set and `python3` otherwise.

## Documents

- `doc/design_review.rst` keeps the findings of the design review and the result of each.
- `doc/notes.md` records each design failure met, with its cause and fix, and the open findings.
