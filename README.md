# palmic-preamp

palmic-preamp is a two-input programmable-gain microphone preamplifier for an always-listening
acoustic sensor on SKY130. One input takes an electret microphone, the other a piezo contact
pickup, and a select pin picks one. The gain runs from -6 dB to 40.5 dB in 32 steps of 1.5 dB,
with under 7 uV rms of input noise from 100 Hz to 10 kHz, and the chain wakes from power-down in
under 400 us for duty-cycled listening.

Three PMOS transconductance stages drive res_high_po resistors, and their tail currents set the
gain. The tails are device ratios of the current of a PMOS beta-multiplier, so each stage gain
is a device ratio times a resistor ratio and tracks neither process nor temperature. The
[datasheet](doc/datasheet.rst) gives the IP's pins, conditions and figures; the design is described
in [doc/design.rst](doc/design.rst), the devices it rests on in [doc/devices.rst](doc/devices.rst).

```
 in_mic ─Rin─┬ clamps, 100 kΩ ─ S ─┐                servo (low-gm OTA on MIM)
 in_pzo ─Rin─┴ clamps, 1 MΩ ─── S ─┤ mute     ┌───────◄───────┐ senses o2p/o2n
            ┌──────────────────────┴┐  ┌──────┴────┐  ┌────────────────┐
            │ input_stage, +2.7 dB  ├─►│ gm_stage2 ├─►│ gm_stage3,     ├─► out ─ R_G 50 kΩ ∥ 5 pF
            └──────────▲────────────┘  └─────▲─────┘  │ nfet mirror    │    ▲ io sets out's level
                       │ tails               │ tails  └─────▲──────────┘    │
            ┌──────────┴─────────────────────┴──────────────┴───────────────┴──┐
 sel,range, ► gain_dac: unit mirrors, one output array per tail, io             ◄── bias_ref (PTAT, pd,
 gain[3:0]  └──────────────────────────────────────────────────────────────────┘    start-up re-arm)
 en, clk ─► wake_sequencer (SystemVerilog) ─► pd, fast
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V, 0 °C to 70 °C |
| in_mic | analog in | electret microphone, AC-coupled off chip, biased to vss through 100 kΩ; total leakage into the pin, coupling capacitor included, at most 50 pA |
| in_pzo | analog in | piezo contact pickup, biased to vss through 1 MΩ |
| out | analog out | single-ended, into R_G = 50 kΩ res_high_po and 5 pF to vss; its level is io R_G, about 0.56 V at every code |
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
signoff run of revision f397066 in `.ci/run` from a fresh clone on 2026-12-23 (8 cores), tabulated by
`python3 -m palmic.results build/signoff/palmic_preamp`. A mismatch row holds ten (gain, thd) or
five (wake) fixed-seed samples at tt. Every binding row is met at every corner and on every sample,
and the run ends SIGNOFF PASS. [signoff/pending](signoff/pending) holds one item of the project's
own, which no row judges: review R12's eight units for t2b, out of reach after three attempts (see
*Design failures*). The model rows compare the Verilog-A model,
fitted at each corner, with the transistors; the sequencer rows come from its self-checking bench
on the model and its reset test, and the flow rows from the routed sequencer. Two stretch rows are
missed and gate nothing: 0.5 dB gain error at ff 1.98 V 70 C, and THD at 35 mV rms on the model,
where the transistors' third harmonic alone is over 3 % at tt and ss. standby_logic is the
project's own row: standby with every logic high at 1.62 V. Four planted faults are caught: the
reference's start-up kick (startup), the servo's fast-settle capacitor at a quarter of its area
(servo_margin), a sequencer that samples en instead of clearing with it (sequencer_bench) and, in
`signoff/input_stage.toml`, an input gate wired to the reference bus (LVS). The drawn input stage
alone ends SIGNOFF PASS: DRC clean, LVS matched and stage_crosstalk at -217 dB or lower at every
corner (the simulator's floor).

| Row | Limit | tt 1.80 V 27 C | ss 1.62 V 0 C | ff 1.98 V 70 C | mismatch, worst | Status |
|---|---|---|---|---|---|---|
| gain_error | max 1 dB | 0.3678 | 0.4305 | 0.5267 | – | met |
| gain_error_mismatch | max 1 dB | – | – | – | 0.6452 | met |
| step_min | min 1 dB | 1.272 | 1.138 | 1.236 | – | met |
| step_max | max 2 dB | 1.674 | 1.709 | 1.845 | – | met |
| step_min_mismatch | min 1 dB | – | – | – | 1.239 | met |
| step_max_mismatch | max 2 dB | – | – | – | 1.719 | met |
| band_low | max 100 Hz | 38 | 33.21 | 45.27 | – | met |
| band_high | min 10000 Hz | 2.213e+05 | 1.885e+05 | 2.658e+05 | – | met |
| gain_error_stretch | max 0.5 dB | 0.3678 | 0.4305 | 0.5267 | – | stretch, missed |
| noise | max 7 uV | 4.192 | 4.186 | 4.227 | – | met |
| crosstalk | max -60 dB | -239.7 | -239.9 | -217.1 | – | met |
| wake_dc | max 2 mV | 1.087 | 0.9576 | 1.538 | – | met |
| wake_amplitude | max 0.5 dB | 0.01581 | 0.01741 | 0.05808 | – | met |
| wake_dc_mismatch | max 2 mV | – | – | – | 1.317 | met |
| wake_amplitude_mismatch | max 0.5 dB | – | – | – | 0.01822 | met |
| function_typical | max 1 dB | 0.331 | – | – | – | met |
| function | max 1 dB | 0.331 | 0.1967 | 0.1898 | – | met |
| standby | max 0.5 uA | 6.63e-05 | 1.45e-05 | 0.0006233 | – | met |
| supply | max 100 uA | 80.92 | – | – | – | met |
| thd | max 1 % | 0.3157 | 0.368 | 0.2505 | – | met |
| thd_mismatch | max 1 % | – | – | – | 0.5392 | met |
| servo_margin | min 60 deg | 70.13 | 72.51 | 66.92 | – | met |
| reference_startup | max 50 us | 8.76 | 19.29 | 7.98 | – | met |
| model_gain | max 0.3 dB | 0.02458 | 0.04965 | 0.01903 | – | met |
| model_thd_35mv | max 3 % | 3.614 | 4.109 | 3.005 | – | stretch, missed |
| sequencer_bench | max 0  | 0 | – | – | – | met |
| sequencer_reset | max 0  | 0 | – | – | – | met |
| flow_violations | max 0  | 0 | – | – | – | met |
| flow_slack_slow | min 0 ns | 0.7513 | – | – | – | met |
| flow_slack_fast | min 0 ns | 0.2361 | – | – | – | met |
| standby_logic | max 0.5 uA | 6.195e-05 | 1.45e-05 | 0.00109 | – | met |

The curves below come from the same run at tt (input stage extracted), drawn by
`python3 -m palmic.plots build/signoff/palmic_preamp/spec doc/plots`; the
[datasheet](doc/datasheet.rst) has the rest.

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
| `make gain-mismatch` | the gain bench over 30 fixed-seed mismatch samples at tt and ff, mean and sigma per code, written to doc/gain_mismatch.rst |
| `make headroom` | stage 3's least V_SD over the swing at rated levels against each device's need, at ss and ff (build/blocks/headroom/result.txt) |
| `make supply` | out's level at every code and the supply rejection at codes 0 and 31, at each corner, written to doc/output_level.rst |
| `make model` | the Verilog-A model, compiled by OpenVAF into build/palmic_preamp.osdi (part of `make`) |
| `make model-thd`, `make model-levels` | THD against level on the model fitted at tt, and the level at 1 % THD per code, worst of the three corners with the model fitted at each and the transistors checked at six codes, written to doc/model_thd.rst and doc/model_levels.rst |
| `make duty-cycle` | twenty duty-cycled wakes of the model with the sequencer, written to doc/duty_cycle.rst |
| `make flow` | the sequencer through the stock OpenROAD flow on sky130hd, in build/flow |
| `python3 -m palmic.plots RUN/spec doc/plots`, `python3 -m palmic.datasheet RUN "NAME"` | the datasheet's plots and tables from a finished signoff run |
| `make blocks DECK=... CORNER=...` | chain_gain_tb, gain_dac_tb, ib_spread_tb, headroom_tb or supply_tb of benches/blocks at one corner; the other block testbenches run from the project root with ngspice (the servo's through benches/blocks/run_servo_tb.sh) |
| `bash .ci/run` | what CI runs: install, build, test, sign off both configurations |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the list of open items, [signoff/pending](signoff/pending), which CI
prints. Both configurations of this revision end SIGNOFF PASS. On 8 cores a whole `.ci/run` of
this revision, from a fresh clone, took 15 minutes (926 s), nearly all of it in the two
`signoff run` calls.
