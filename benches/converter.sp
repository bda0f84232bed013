bounded-zoom converter, 100 cycles of a full-scale 10 kHz sine at M = 1

.param polarity = 1

.include $ROOT/spice/sar_adc.spice
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/modulator.spice
.include $ROOT/spice/zoom_adc.spice
.include $ROOT/spice/references.param

.model zoom_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/zoom_controller_cosim.vvp"] delay=100p

.include $ROOT/benches/converter_run.inc

.end
