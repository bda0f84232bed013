# bounded-zoom

bounded-zoom is a dynamic zoom ADC for the sense channel of a MEMS gyroscope, in IHP SG13G2 on
sg13_lv devices. It digitises the 10 kHz sense carrier at 1.6 Vpp differential full scale, aiming at
100 dB dynamic range in 9950 to 10050 Hz at 300 uW, from 1.08 to 1.32 V and -40 to 85 C.

Each modulator cycle (500 ns, from a 2 MHz bench clock) a 5-bit SAR, clocked at 16 MHz, finds the
coarse code k of the sample. A second-order 1-bit CIFF switched-capacitor modulator then converts
the residue against references zoomed to k: the feedback level is k - M when the bit is 0 and
k + 1 + M when it is 1, clipped to 0 and 32, with M set by pins to 1, 2 or 3. The output word is the
applied level, so the decimated word stream estimates the input in coarse LSB (52.5 mV).

```
          +-------------------------- sar_adc ---------------------------+
INP/INN --+-> bootstrap_switch x2 -> sar_cdac -> sar_comparator (trim) ---+--> cmp
          |                                                               |
          |   +----------------------- modulator ----------------------+  |
          +-> | integrator1: bootstrap_switch x2, zoom_dac x2, ota1    |  |
              |      | y1                                              |  |
              |      +--> integrator2: Cs2, ota2 --> y2                |  |
              |      +-----------+------------------+                  |  |
              |                  +--> quantizer (w = y1 + 2 y2) --------+--+--> bit
              +--------------------------------------------------------+
                         ^ therm[31:0]                 ^ phases
zoom_controller (SystemVerilog, d_cosim) --> logic_buffer --> clock_phases, arrays
   SAR register, k - M and k + 1 + M, thermometer word, OVR          bias (IBIAS 5 uA)
```

## Results

Every bench that contains ota1 simulates the netlist extracted from its layout (doc/ota1_layout.png);
every other block is simulated from its schematic. Run D is `.ci/run` in a fresh clone of commit
1d9f8db (empty HOME, CI=true), whose circuit is this one; later commits change only documents,
records and make targets outside CI. Run E is `make converter-trimmed` on the same circuit
(runs/converter_trimmed.txt). Rows not met, and parts not yet built, are in `signoff/pending`.

| Row | Limit | tt | slow | fast | Bench, run |
|---|---|---|---|---|---|
| coarse_code_typ, coarse_code | at most 1.0 LSB | 0.50 LSB | 0.50 LSB | 0.50 LSB | converter, D |
| int1_swing_typ, int1_swing | at most 300 mV | 158 mV | 133 mV | 162 mV | converter, D |
| analog_power | at most 300 uW | 142 uW |  |  | converter, D |
| coarse_code_negative (project) | at most 1.0 LSB | 0.50 LSB | 0.50 LSB | 0.50 LSB | converter_negative, D |
| int1_swing_negative (project) | at most 300 mV | 155 mV | 120 mV | 163 mV | converter_negative, D |
| sample_margin (project) | at least 0 ns | 2.12 ns | 2.82 ns | 1.79 ns | converter, D |
| boot_stress (project) | at most 1.5 V | 1.37 V | 1.34 V | 1.41 V | converter, D |
| boot_turn_off_path (project) | at most 2 fC | below 0.01 fC | below 0.01 fC | 0.008 fC | bootstrap_track, D |
| array_order, array_order_negative (project) | at least 0 ns | 0.100 ns | 0.154 ns | 0.075 ns | converter, D |
| trial_order, trial_order_negative (project) | at least 0 ns | 2.85 ns | 4.01 ns | 2.28 ns | converter, D |
| ota1_dc_gain | at least 50 dB | 75.5 dB | 74.6 dB | 71.6 dB | ota1_ac, D |
| ota1_phase_margin | at least 55 deg | 87.4 deg | 87.0 deg | 83.0 deg | ota1_loop, D |
| ota1_cm_phase_margin | at least 45 deg | 90.4 deg | 91.1 deg | 88.9 deg | ota1_loop, D |
| ota1_swing_gain (project) | at least 50 dB | 74.3 dB | 71.7 dB | 71.1 dB | ota1_ac, D |
| ota2_phase_margin | at least 45 deg | 87.0 deg | 89.2 deg | 86.8 deg | ota2_loop, D |
| ota2_cm_phase_margin | at least 45 deg | 86.6 deg | 84.8 deg | 86.8 deg | ota2_loop, D |
| startup | at most 50 mV | 25.4 mV | 11.8 mV | 43.2 mV | startup, D |
| sar_edge_error (project) | at most 0.2 LSB | 0.016 LSB | 0.016 LSB | 0.016 LSB | sar_transfer, D |
| comparator_offset_trimmed | at most 4 mV | 1.13 mV, worst of 30 |  |  | comparator_trim, D |
| comparator_offset_trimmed_corners (project) | at most 4 mV |  | 10 samples | 2.06 mV, worst of 10 at slow and fast | comparator_trim, D |
| ota1_offset (project) | at most 10 mV | 3.04 mV, worst of 30 |  |  | ota1_offset, D |
| quantizer_offset (project) | at most 10 mV | 4.00 mV, worst of 30 |  |  | quantizer_offset, D |
| converter_trimmed_coarse_code (outside CI) | at most 1.0 LSB |  | 0.50 LSB, worst of 3 |  | converter_trimmed, E |

The start-up figure at fast is OTA1's common-mode drift in TRACK, not a settled error (design
notes).

The untrimmed comparator offset has a sigma of 2.29 mV over the 30 samples at tt (run D).

## Set-up

On a machine with the kit under `$PDK_ROOT`, ngspice 45, Icarus Verilog, Verilator 5 and `signoff`:

    make converter     # the whole converter at the typical corner
    make test          # the measurement and trim tests (what .ci/run calls)
    make controller-flow  # the controller through the stock OpenROAD flow, timed at slow and fast

`make converter` builds the controller for d_cosim, draws ota1 (`make layout`, whose extraction
every bench simulates) and runs the transistor-level converter deck. Longer records are make
targets outside CI: `make time-converter` (runs/converter_time.txt), `make crossings`
(runs/crossings.txt), `make converter-trimmed` (runs/converter_trimmed.txt) and `make model-modes`
(runs/model_modes.txt, the real-number model at M = 1, 2 and 3, over range, and against Cs and loop
order).
`.ci/run` installs the Python packages in `requirements.txt` into a virtual environment, builds the
controller and the ota1 layout, runs `make test`, and runs `signoff run` on every configuration in `signoff/`.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine. It judges the benches
against the locked limits in `signoff/zoom_adc.limits.toml`; the benches, cells and faults are the
project's, in `signoff/zoom_adc.toml`. The drawn ota1 has a configuration of its own,
`signoff/ota1.toml`, which runs DRC, LVS and extraction and holds its gain and phase-margin rows on
the extracted netlist. The last line of each run is the verdict, and only `SIGNOFF PASS` means
signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list
`signoff/pending`, which `.ci/run` prints.

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | one SPICE subcircuit a block; leaf cells and the levels integrator1, integrator2, sar_adc, modulator, zoom_adc |
| rtl/ | the zoom controller, its clock gate, its d_cosim wrapper, and the real-number model of the converter |
| flow/ | the controller's stock-flow configuration, constraints and run script |
| layout/ | the script that draws ota1 and the one that renders doc/ota1_layout.png |
| benches/ | ngspice decks and the command benches (trim search, model, controller) |
| zoomadc/ | measurement, trim, characterisation, spectrum and model code used by the benches |
| tests/ | pytest tests, their inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, design review table, design notes, and the scripts that make the datasheet's table and plots |
| signoff/ | configuration, locked limits, pending list |
