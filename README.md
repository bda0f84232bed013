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

Figures from `signoff run signoff/zoom_adc.toml` in a fresh clone (the CI run), on the schematic:
no block is drawn yet. Rows not met at a corner, and parts not yet built, are in `signoff/pending`.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| coarse_code_typ, coarse_code | at most 1.0 LSB | 0.55 LSB | 0.50 LSB | 0.50 LSB | converter |
| int1_swing_typ, int1_swing | at most 300 mV | 152 mV | 126 mV | 175 mV | converter |
| analog_power | at most 300 uW | 142 uW | | | converter |
| coarse_code_negative (project) | at most 1.0 LSB | 0.54 LSB | no figure | 0.59 LSB | converter_negative |
| int1_swing_negative (project) | at most 300 mV | 183 mV | no figure | 195 mV | converter_negative |
| sample_margin (project) | at least 0 ns | 1.94 ns | 2.69 ns | 1.70 ns | converter |
| boot_stress (project) | at most 1.5 V | 1.37 V | 1.32 V | 1.40 V | converter |
| array_order (project) | at least 0 ns | 0.10 ns | 0.15 ns | 0.074 ns | converter |
| trial_order (project) | at least 0 ns | 2.64 ns | 3.87 ns | 2.19 ns | converter |
| array_order_negative, trial_order_negative (project) | at least 0 ns | 0.10, 2.75 ns | no figure | 0.075, 2.19 ns | converter_negative |
| ota1_dc_gain | at least 50 dB | 75.3 dB | 74.4 dB | 74.2 dB | ota1_ac |
| ota1_phase_margin | at least 55 deg | 90.4 deg | 90.7 deg | 86.7 deg | ota1_loop |
| ota1_cm_phase_margin | at least 45 deg | 90.1 deg | 91.6 deg | 89.0 deg | ota1_loop |
| ota2_phase_margin | at least 45 deg | 87.0 deg | 89.2 deg | 86.8 deg | ota2_loop |
| ota2_cm_phase_margin | at least 45 deg | 86.6 deg | 84.8 deg | 86.8 deg | ota2_loop |
| startup | at most 50 mV | 5.9 mV | 11.8 mV | 8.3 mV | startup |
| comparator_offset_trimmed | at most 4 mV | 1.13 mV, worst of 30 samples | | | comparator_trim |

The converter and start-up rows come from `signoff sim` runs of the present schematic, named in
the design notes. "No figure" marks the inverted run at slow, which ngspice stops with a time step too small
at 31.97 us (see the design notes). The untrimmed comparator offset has a sigma of 2.29 mV over the same 30 samples.

## Set-up

On a machine with the kit under `$PDK_ROOT`, ngspice 45, Icarus Verilog and `signoff`:

    make layout        # build/layout/ota1.gds, whose extraction the benches simulate
    make converter     # the whole converter at the typical corner
    make test          # the measurement and trim tests (what .ci/run calls)

`make converter` builds the controller for d_cosim and runs the transistor-level converter deck.
`.ci/run` installs the Python packages in `requirements.txt` into a virtual environment, builds the
controller and the ota1 layout, runs `make test`, and runs `signoff run` on every configuration in `signoff/`.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine. It judges the benches
against the locked limits in `signoff/zoom_adc.limits.toml`; the benches, cells and faults are the
project's, in `signoff/zoom_adc.toml`. Its last line is the verdict, and only `SIGNOFF PASS` means
signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list
`signoff/pending`, which `.ci/run` prints.

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | one SPICE subcircuit a block; leaf cells and the levels integrator1, integrator2, sar_adc, modulator, zoom_adc |
| rtl/ | the zoom controller and its d_cosim wrapper |
| layout/ | the script that draws ota1 and the one that renders doc/ota1_layout.png |
| benches/ | ngspice decks, the trim search bench |
| zoomadc/ | measurement and trim code used by the benches |
| tests/ | pytest tests, their inputs in tests/cases, planted faults in tests/faults |
| doc/ | design review table and design notes |
| signoff/ | configuration, locked limits, pending list |
