# palmic-preamp

palmic-preamp is a two-input programmable-gain microphone preamplifier for an always-listening
acoustic sensor on SKY130. One input takes an electret microphone, the other a piezo contact
pickup, and a select pin picks one. The gain runs from -6 dB to 40.5 dB in 32 steps of 1.5 dB,
with under 7 uV rms of input noise from 100 Hz to 10 kHz, and the chain wakes from power-down in
under 400 us for duty-cycled listening.

Three PMOS transconductance stages are loaded by res_high_po resistors, and their tail currents set
the gain. The tails are device ratios of the current of a PMOS beta-multiplier, so each stage gain
is a device ratio times a resistor ratio and tracks neither process nor temperature. The
[datasheet](doc/datasheet.rst) gives the IP's pins, conditions and figures; the design is described
in [doc/design.rst](doc/design.rst), the devices it rests on in [doc/devices.rst](doc/devices.rst).

```
 in_mic ─Rin─┬ clamps, 100 kΩ ─ S ─┐                servo (low-gm OTA on MIM)
 in_pzo ─Rin─┴ clamps, 1 MΩ ─── S ─┤ mute     ┌───────◄───────┐ senses o2p/o2n
            ┌──────────────────────┴┐  ┌──────┴────┐  ┌────────────┐
            │ input_stage, +2.7 dB  ├─►│ gm_stage2 ├─►│ gm_stage3  ├─► out ─ R_G 50 kΩ ∥ 5 pF
            └──────────▲────────────┘  └─────▲─────┘  └─────▲──────┘
                       │ tails               │ tails, cm    │ tail
            ┌──────────┴─────────────────────┴──────────────┴──────┐
 sel,range, ► gain_dac: unit mirrors, one output array per tail    ◄── bias_ref (PTAT, pd, start-up)
 gain[3:0]  └──────────────────────────────────────────────────────┘
 en, clk ─► wake_sequencer (SystemVerilog) ─► pd, fast
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V, 0 °C to 70 °C |
| in_mic | analog in | electret microphone, AC-coupled off chip, biased to vss through 100 kΩ; total leakage into the pin, coupling capacitor included, at most 50 pA |
| in_pzo | analog in | piezo contact pickup, biased to vss through 1 MΩ |
| out | analog out | single-ended, into R_G = 50 kΩ res_high_po and 5 pF to vss |
| sel | logic in | 0 selects in_mic, 1 selects in_pzo; the other input is muted |
| range | logic in | 1 adds 24 dB in stage 2 |
| gain[3:0] | logic in | 1.5 dB per LSB in stage 3 |
| pd | logic in | power-down, from the sequencer |
| fast | logic in | servo fast-settle and input mute, from the sequencer |

The code is 16·range + gain and the nominal gain is −6 dB + 1.5 dB·code. Logic pins are 1.8 V
CMOS levels: a high of 1.62 V or more holds standby on any supply in range.

## Results

Every figure below comes from the whole circuit with the input stage as its extracted layout
(Magic, capacitance only) and the other blocks as schematics with estimated wire loads, from the
signoff run of this revision in `.ci/run` from a clean clone on 2026-12-23 (8 cores),
tabulated by `python3 -m palmic.results build/signoff/palmic_preamp`. A mismatch row holds ten
(gain, thd) or five (wake) fixed-seed samples at tt. Every binding row whose bench is built is met
at every corner and on every sample. The rows marked open have no bench yet and stand in
signoff/pending with the other parts not built yet (the Verilog-A model, the sequencer's bench and
routed flow, two planted faults and the datasheet); the stretch row of 0.5 dB gain error is missed
at ff 1.98 V 70 C and gates nothing. The drawn input stage alone
(`signoff run signoff/input_stage.toml`) ends SIGNOFF PASS: DRC clean, LVS matched, stage_crosstalk
at -217 dB or lower at every corner (the simulator's floor) and its planted layout fault caught.

| Row | Limit | tt 1.80 V 27 C | ss 1.62 V 0 C | ff 1.98 V 70 C | mismatch, worst | Status |
|---|---|---|---|---|---|---|
| gain_error | max 1 dB | 0.368 | 0.431 | 0.527 | – | met |
| gain_error_mismatch | max 1 dB | – | – | – | 0.643 | met |
| step_min | min 1 dB | 1.27 | 1.14 | 1.24 | – | met |
| step_max | max 2 dB | 1.67 | 1.71 | 1.84 | – | met |
| step_min_mismatch | min 1 dB | – | – | – | 1.24 | met |
| step_max_mismatch | max 2 dB | – | – | – | 1.72 | met |
| band_low | max 100 Hz | 38 | 33.2 | 45.3 | – | met |
| band_high | min 10000 Hz | 2.21e+05 | 1.88e+05 | 2.66e+05 | – | met |
| gain_error_stretch | max 0.5 dB | 0.368 | 0.431 | 0.527 | – | stretch, missed |
| noise | max 7 uV | 4.19 | 4.19 | 4.23 | – | met |
| crosstalk | max -60 dB | -240 | -240 | -217 | – | met |
| wake_dc | max 2 mV | 1.09 | 0.958 | 1.54 | – | met |
| wake_amplitude | max 0.5 dB | 0.0162 | 0.0179 | 0.0585 | – | met |
| wake_dc_mismatch | max 2 mV | – | – | – | 1.32 | met |
| wake_amplitude_mismatch | max 0.5 dB | – | – | – | 0.0187 | met |
| function_typical | max 1 dB | 0.331 | – | – | – | met |
| function | max 1 dB | 0.331 | 0.197 | 0.19 | – | met |
| standby | max 0.5 uA | 0.000488 | 1.55e-05 | 0.0543 | – | met |
| supply | max 100 uA | 80.9 | – | – | – | met |
| thd | max 1 % | 0.316 | 0.368 | 0.251 | – | met |
| thd_mismatch | max 1 % | – | – | – | 0.542 | met |
| servo_margin | min 60 deg | 70.1 | 72.5 | 66.9 | – | met |
| reference_startup | max 50 us | 8.76 | 19.3 | 7.98 | – | met |
| model_gain | max 0.3 dB | – | – | – | – | open, its bench is not built |
| model_thd_35mv | max 3 % | – | – | – | – | stretch, not measured |
| sequencer_bench | max 0  | – | – | – | – | open, its bench is not built |
| sequencer_reset | max 0  | – | – | – | – | open, its bench is not built |
| flow_violations | max 0  | – | – | – | – | open, its bench is not built |
| flow_slack_slow | min 0 ns | – | – | – | – | open, its bench is not built |
| flow_slack_fast | min 0 ns | – | – | – | – | open, its bench is not built |

The curves below come from the same run at tt (input stage extracted), drawn by
`python3 -m palmic.plots build/signoff/palmic_preamp/spec doc/plots`.

![Gain at all codes](doc/plots/gain.png)

![First wake on the electret input](doc/plots/wake.png)

The input stage as drawn by layout/input_stage.tcl (`make layout`):

![Input stage layout](doc/plots/input_stage.png)

## Building and testing

The project needs ngspice 45 with its Icarus Verilog bridge (d_cosim), Icarus Verilog, xschem,
Magic, OpenVAF, OpenROAD-flow-scripts under `$FLOW_HOME` (with OpenROAD, Yosys and KLayout), the
sky130A kit under `$PDK_ROOT`, Python 3 with numpy, scipy, pytest and matplotlib (and the klayout
module for the layout picture), and the sign-off command `signoff`, which is installed on the
project's machines and is not part of this repository.

| Command | What it does |
|---|---|
| `make` | netlists the xschem cells into build/, compiles the sequencer for d_cosim and draws the input stage (build/layout/input_stage.gds) |
| `python3 -m pytest -q tests` | the test command: measurement code against signals with known answers |
| `signoff run signoff/palmic_preamp.toml` | every bench at every corner and the mismatch samples, judged against the specification, with the input stage extracted |
| `signoff run signoff/input_stage.toml` | the drawn input stage alone: DRC, LVS and stage_crosstalk on its extracted netlist |
| `make layout` | the input stage's GDS and its picture in doc/plots |
| `make devices` | the device characterisation of *Devices* |
| `make wake-glitch` | the wake bench at typical with a 5 us drop of enable after ready |
| `make crossings` | each block's shortest bench at the range crossings, written to doc/crossings.rst |
| `make ib-spread` | the reference current over 30 fixed-seed mismatch samples |
| `make model` | the Verilog-A model, compiled by OpenVAF into build/palmic_preamp.osdi (part of `make`) |
| `make model-thd`, `make model-levels` | THD against level, and the level at 1 % THD per code, on the model fitted at tt, written to doc/model_thd.rst and doc/model_levels.rst |
| `make duty-cycle` | twenty duty-cycled wakes of the model with the sequencer, written to doc/duty_cycle.rst |
| `make flow` | the sequencer through the stock OpenROAD flow on sky130hd, in build/flow |
| `python3 -m palmic.plots RUN/spec doc/plots`, `python3 -m palmic.datasheet RUN "NAME"` | the datasheet's plots and tables from a finished signoff run |
| `make blocks DECK=... CORNER=...` | chain_gain_tb, gain_dac_tb or ib_spread_tb of benches/blocks at one corner; the other block testbenches run from the project root with ngspice (the servo's through benches/blocks/run_servo_tb.sh) |
| `bash .ci/run` | what CI runs: install, build, test, sign off both configurations |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the list of open items, [signoff/pending](signoff/pending), which CI
prints; this revision ends open, with only the unbuilt parts listed. On 8 cores a whole `.ci/run` of
this revision, from a clean clone, took 19 minutes (1,129 s), nearly all of it in the two
`signoff run` calls.
