bounded-zoom converter, charge drawn from each reference and input pin in every cycle

.param polarity = 1

.include $ROOT/spice/sar_adc.spice
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/modulator.spice
.include $ROOT/spice/zoom_adc.spice
.include $ROOT/spice/references.param

.model zoom_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/zoom_controller_cosim.vvp"] delay=100p

* ngspice adds saves, so these join the converter deck's own list
.control
save i(vrefp) i(vrefn) i(vvcm) i(vvcmx) i(vinp) i(vinn)
.endc

.include $ROOT/benches/converter_run.inc

* charge in each 500 ns window between clk2 rising edges, the 98 after the first sample at 2 us
.control
setplot tran1
foreach pin vrefp vrefn vvcm vvcmx vinp vinn
  let total = 0
  let largest = 0
  let window = 5
  while window <= 102
    let from = window * 500n
    let to = from + 500n
    meas tran charge integ i($pin) from=$&from to=$&to
    let total = total - charge
    if abs(charge) > largest
      let largest = abs(charge)
    end
    let window = window + 1
  end
  let mean_pc = total / 98 * 1e12
  let largest_pc = largest * 1e12
  echo "{$pin}_mean_pc = $&mean_pc"
  echo "{$pin}_largest_pc = $&largest_pc"
end
.endc

.end
