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
 in_pzo ─Rin─┴ clamps, 1 MΩ ─── S ─┤ mute     ┌───────◄───────┐ senses out against rep
            ┌──────────────────────┴┐  ┌──────┴────┐  ┌────────────────┐
            │ input_stage, +2.7 dB  ├─►│ gm_stage2 ├─►│ gm_stage3,     ├─► out ─ R_G 50 kΩ ∥ 5 pF
            └──────────▲────────────┘  └─────▲─────┘  │ nfet mirror,   │    ▲ io into out, held at rep
                       │ tails               │ tails  │ rep = io R_G   │    │
                       │                     │        └─────▲──────────┘    │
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
| out | analog out | single-ended, into R_G = 50 kΩ res_high_po and 5 pF to vss; the servo holds it at rep, a replica of io R_G, about 0.53 V at tt at every code |
| sel | logic in | 0 selects in_mic, 1 selects in_pzo; the other input is muted |
| range | logic in | 1 adds 24 dB in stage 2 (a device ratio of 4 times a resistor ratio of 4) |
| gain[3:0] | logic in | 1.5 dB per LSB in stage 3 |
| pd | logic in | power-down, from the sequencer |
| fast | logic in | servo fast-settle and input mute, from the sequencer |

The code is 16·range + gain and the nominal gain is −6 dB + 1.5 dB·code. Logic pins are 1.8 V
CMOS levels: a high of 1.62 V or more holds standby on any supply in range.

## Results

Every figure below comes from the whole circuit with the input stage as its extracted layout (Magic,
capacitance only) and the other blocks as schematics with estimated wire loads, from the signoff run
of revision 39bc0f0 in `.ci/run` from a fresh clone on 2026-12-25 (CI=true, empty HOME, eight cores,
1,481 s), tabulated by `python3 -m palmic.results build/signoff/palmic_preamp`. A mismatch row holds
ten (gain, thd) or five (wake) fixed-seed samples at tt, the rows ending in _ff ten gain samples at
ff 1.98 V 70 C, and the rows ending in _ss, thd_code31_mismatch and out_step_mismatch ten samples of
the points bench at ss 1.62 V 0 C. The rows ending in _hot wake the chain on the electret input at
70 C on typical and slow parts, with the supply at 1.62 V and at 1.98 V; their worst figure stands
in the last column. Every binding row is met at every corner and on every sample that it judges, and
the run ends SIGNOFF PASS. The wake rows wake the chain at code 31 with a 2 kHz tone of 0.5 mV rms
at the source; with a larger tone its onset moves out's DC further: nominal parts still hold 2 mV at
1.5 mV rms, and the parts that miss over mismatch miss by more (the datasheet's wake section gives
the figures and their run). They judge mismatch at tt 1.80 V 27 C only, and some parts miss 2 mV
there too, although the five samples that the rows judge pass; over five samples at ss 1.62 V 0 C,
ff 1.98 V 70 C, ss 1.98 V 70 C and tt 1.62 V 70 C the output DC misses 2 mV on one or two parts
(see the datasheet's known limits), and the wake over mismatch is the one open item in
[signoff/pending](signoff/pending). Of the stretch rows, THD at 35 mV rms is met at every corner and
the gain within 0.5 dB is missed at ff (0.517 dB). The crosstalk rows include a package (30 fF
between the input pins, 0.5 pF per pad and a shared vss bond wire); the bare die reads -217 dB or
lower, the simulator's floor. The model rows compare the Verilog-A model, fitted at each corner from
block benches, with the transistor chain at all 32 codes, the odd codes predicted from unit counts.
The sequencer rows come from its self-checking bench on the model and its reset test, and the flow
rows from the routed sequencer. The rows after flow_slack_fast are the project's own: gain over
mismatch at ff and at ss, THD at code 31 and out's move between codes over mismatch at ss, vdd's
gain to out (the psrr bench), the wake at 70 C, standby with every logic high at 1.62 V, the supply
current held at 100 uA and the noise at 5 uV at every corner, THD at codes 31 and 15 at their rated
levels and at 35 mV rms on the transistors (a stretch row), and the model with the defaults it ships
(the tt fit) against the transistors at tt. Four planted faults are caught: the reference's start-up
kick (startup), the servo's fast-settle capacitor at a quarter of its area (servo_margin), a
sequencer that samples en instead of clearing with it (sequencer_bench) and, in
`signoff/input_stage.toml`, an input gate wired to the reference bus (LVS). The drawn input stage
alone ends SIGNOFF PASS: DRC clean, LVS matched and stage_crosstalk at -106 dB at every corner with
the package.

| Row | Limit | tt 1.80 V 27 C | ss 1.62 V 0 C | ff 1.98 V 70 C | mismatch or other conditions, worst | Status |
|---|---|---|---|---|---|---|
| gain_error | max 1 dB | 0.3528 | 0.2386 | 0.5169 | – | met |
| gain_error_mismatch | max 1 dB | – | – | – | 0.5754 | met |
| step_min | min 1 dB | 1.341 | 1.27 | 1.426 | – | met |
| step_max | max 2 dB | 1.642 | 1.667 | 1.595 | – | met |
| step_min_mismatch | min 1 dB | – | – | – | 1.212 | met |
| step_max_mismatch | max 2 dB | – | – | – | 1.686 | met |
| band_low | max 100 Hz | 36.55 | 32.04 | 45.51 | – | met |
| band_high | min 10000 Hz | 2.153e+05 | 1.846e+05 | 2.534e+05 | – | met |
| gain_error_stretch | max 0.5 dB | 0.3528 | 0.2386 | 0.5169 | – | stretch, missed |
| noise | max 7 uV | 4.101 | 4.111 | 4.119 | – | met |
| crosstalk | max -60 dB | -106.1 | -105.9 | -106.4 | – | met |
| wake_dc | max 2 mV | 0.5673 | 0.5953 | 1.304 | – | met |
| wake_amplitude | max 0.5 dB | 0.0353 | 0.03406 | 0.03566 | – | met |
| wake_dc_mismatch | max 2 mV | – | – | – | 1.609 | met |
| wake_amplitude_mismatch | max 0.5 dB | – | – | – | 0.04301 | met |
| function_typical | max 1 dB | 0.3147 | – | – | – | met |
| function | max 1 dB | 0.3147 | 0.1375 | 0.4663 | – | met |
| standby | max 0.5 uA | 5.587e-05 | 1.097e-05 | 0.0008525 | – | met |
| supply | max 100 uA | 73.06 | – | – | – | met |
| thd | max 1 % | 0.1607 | 0.1867 | 0.1279 | – | met |
| thd_mismatch | max 1 % | – | – | – | 0.6839 | met |
| servo_margin | min 60 deg | 73.7 | 76.05 | 70 | – | met |
| reference_startup | max 50 us | 10.2 | 20.7 | 9.646 | – | met |
| model_gain | max 0.3 dB | 0.02488 | 0.02382 | 0.02985 | – | met |
| model_thd_35mv | max 3 % | 1.703 | 1.914 | 1.459 | – | stretch, met |
| sequencer_bench | max 0  | 0 | – | – | – | met |
| sequencer_reset | max 0  | 0 | – | – | – | met |
| flow_violations | max 0  | 0 | – | – | – | met |
| flow_slack_slow | min 0 ns | 0.7513 | – | – | – | met |
| flow_slack_fast | min 0 ns | 0.2361 | – | – | – | met |
| gain_error_mismatch_ff | max 1 dB | – | – | – | 0.7206 | met |
| step_min_mismatch_ff | min 1 dB | – | – | – | 1.374 | met |
| step_max_mismatch_ff | max 2 dB | – | – | – | 1.633 | met |
| gain_error_mismatch_ss | max 1 dB | – | – | – | 0.8478 | met |
| step_min_mismatch_ss | min 1 dB | – | – | – | 1.123 | met |
| step_max_mismatch_ss | max 2 dB | – | – | – | 1.709 | met |
| thd_code31_mismatch | max 1 % | – | – | – | 0.86 | met |
| out_step_mismatch | max 10 mV | – | – | – | 0.9823 | met |
| vdd_to_out | max -46 dB | -47.38 | -46.99 | -46.85 | – | met |
| wake_dc_hot | max 2 mV | – | – | – | 1.311 | met |
| wake_amplitude_hot | max 0.5 dB | – | – | – | 0.0327 | met |
| standby_logic | max 0.5 uA | 5.151e-05 | 1.097e-05 | 0.001319 | – | met |
| supply_corners | max 100 uA | 73.06 | 60.04 | 92.38 | – | met |
| noise_5uv | max 5 uV | 4.101 | 4.111 | 4.119 | – | met |
| thd_code31 | max 1 % | 0.7039 | 0.8068 | 0.586 | – | met |
| thd_code15 | max 1 % | 0.3587 | 0.4041 | 0.3096 | – | met |
| thd_35mv_transistors | max 3 % | 1.674 | 1.914 | 1.387 | – | stretch, met |
| model_defaults_gain | max 0.3 dB | 0.02304 | – | – | – | met |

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

`.ci/run` installs the Python packages into a virtual environment (`$HOME/.venvs/palmic-preamp`,
or `$PALMIC_VENV`) and puts its bin/ first on PATH, because Debian's python3 refuses a plain `pip
install`. Working by hand, activate the same environment before make, pytest or signoff, since the
benches run `python3 -m palmic...` with whichever python3 comes first on PATH.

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
| `make gain-mismatch` | the gain bench over 30 fixed-seed mismatch samples at tt and ff and the points bench over 30 at ss 1.62 V 0 C (out's level at codes 0, 15, 16 and 31 and THD at code 31 beside the gain), written to doc/gain_mismatch.rst |
| `make headroom` | stage 3's least V_SD over the swing at rated levels against each device's need, at ss and ff (build/blocks/headroom/result.txt) |
| `make supply` | out's level at every code and the supply rejection at codes 0 and 31, at each corner, written to doc/output_level.rst |
| `make model` | the Verilog-A model, compiled by OpenVAF into build/palmic_preamp.osdi (part of `make`) |
| `make model-thd`, `make model-levels` | THD against level on the model fitted at tt, and the level at 1 % THD per code, worst of the three corners with the model fitted at each and the transistors checked at six codes, written to doc/model_thd.rst and doc/model_levels.rst |
| `make duty-cycle` | twenty duty-cycled wakes of the model with the sequencer, written to doc/duty_cycle.rst |
| `make flow` | the sequencer through the stock OpenROAD flow on sky130hd, in build/flow |
| `python3 -m palmic.plots RUN/spec doc/plots`, `python3 -m palmic.datasheet RUN "NAME"` | the datasheet's plots and tables from a finished signoff run |
| `make blocks DECK=... CORNER=...` | chain_gain_tb, gain_dac_tb, ib_spread_tb, headroom_tb or supply_tb of benches/blocks at one corner; the other block testbenches run from the project root with ngspice |
| `bash .ci/run` | what CI runs: install, build, test, sign off both configurations |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the list of open items, [signoff/pending](signoff/pending), which CI
prints. Both configurations of revision 39bc0f0 end SIGNOFF PASS.

CI's time. From fresh clones of revision 4ded395 (CI=true, empty HOME, the two runs one after the
other with nothing else running on the machine), `.ci/run` took 1,207 s (20 minutes, green) on all
eight cores and 3,874 s (65 minutes, green) on two cores (`taskset -c 0,1`, with Debian's python3
first on PATH), inside the 30 and 75 minutes CI aims at. Both configurations ended SIGNOFF PASS in
both runs, with the lock check passed. On two cores the spec check of the preamplifier took 3,590 s
and its planted faults 195 s. The two-core figure is 1,026 s below that of revision b5c2c46 (4,900
s), whose netlists and signoff figures are the same, and the cause of that difference was not
traced. The newest runs, of revision 0078440 on 2026-12-25 with the same netlists and the same
figures, took 1,572 s on eight cores and 8,357 s (139 minutes, green) on two, over both the 75 and
the 120 minutes; the machine then ran each deck three to five times slower than in the first eight-
core run of that day (doc/failures.rst, *CI's time after these changes*), so CI has no margin on two
cores for a slower machine. Nearly all of the time is operating points, which ngspice reaches only
by dynamic gmin stepping, about 2.5 s each at tt; doc/failures.rst lists what was tried on them.
`make gain-mismatch` (90 runs) was not rerun at this revision; doc/gain_mismatch.rst names the
revision it comes from.
