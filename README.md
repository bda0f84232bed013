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

Figures from `signoff sim signoff/zoom_adc.toml BENCH --corner CORNER`, schematic (no block is
drawn yet), ngspice 45 with the kit's PSP models. The run that made each figure is named beside it;
what is not yet met or not yet built is in `signoff/pending`.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| coarse_code_typ | at most 1.0 LSB | 0.50 LSB | tt | converter |
| int1_swing_typ | at most 300 mV | 160 mV | tt | converter |
| analog_power | at most 300 uW | 141 uW | tt | converter |
| ota1_dc_gain | at least 50 dB | 75.3 dB | tt | ota1_ac |
| ota1_phase_margin | at least 55 deg | 90.4 deg | tt | ota1_loop |
| ota1_cm_phase_margin | at least 45 deg | 90.1 deg | tt | ota1_loop |
| ota2_phase_margin | at least 45 deg | 87.0 deg | tt | ota2_loop |
| ota2_cm_phase_margin | at least 45 deg | 86.6 deg | tt | ota2_loop |
| startup | at most 50 mV | 4.9 mV | tt | startup |
| comparator_offset_trimmed | at most 4 mV | 0.80 mV (3 samples) | tt, 30 samples | comparator_trim |

## Set-up

On a machine with the kit under `$PDK_ROOT`, ngspice 45, Icarus Verilog and `signoff`:

    make converter     # the whole converter at the typical corner
    make test          # the measurement and trim tests (what .ci/run calls)

`make converter` builds the controller for d_cosim and runs the transistor-level converter deck.
`.ci/run` installs the Python packages in `requirements.txt` into a virtual environment, builds the
controller, runs `make test`, and runs `signoff run` on every configuration in `signoff/`.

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
| benches/ | ngspice decks, the trim search bench |
| zoomadc/ | measurement and trim code used by the benches |
| tests/ | pytest tests, their inputs in tests/cases, planted faults in tests/faults |
| doc/ | design review table and design notes |
| signoff/ | configuration, locked limits, pending list |
