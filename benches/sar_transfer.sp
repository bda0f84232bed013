sar adc transfer, every code edge from the first decision of 31 conversions a run
.include $ROOT/spice/references.param
.include $ROOT/spice/sar_adc.spice

* supplies, references and bias ramp up from zero charge, because with the phase logic and the
* floating plates the operating point fails at slow and on some mismatch samples
.param ramp = 100n
vdda vdda 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 pwl(0 0 {ramp} {vddd})

* bias current with the output resistance of a real source
iib ib_cmp 0 pwl(0 0 {ramp} 5u)
riib ib_cmp 0 100meg

* references through their buffers' impedance
vrefp refp_source 0 pwl(0 0 {ramp} {vrefp_level})
rrefp refp_source vrefp 50
crefp vrefp 0 20p
vrefn refn_source 0 pwl(0 0 {ramp} {vrefn_level})
rrefn refn_source vrefn 50
crefn vrefn 0 20p
vcmx cmx_source 0 pwl(0 0 {ramp} {vcmx_level})
rcmx cmx_source vcmx 500
ccmx vcmx 0 5p

* input through the driver's impedance
* the control section writes every pwl below, one conversion a code
vinp inp_source 0 pwl(0 0.6 1n 0.6)
vinn inn_source 0 pwl(0 0.6 1n 0.6)
rinp inp_source inp 200
rinn inn_source inn 200

* controller requests through the logic buffers
vinteg_req integ_source 0 pwl(0 {vddd} 1n {vddd})
vtrack_req track_source 0 pwl(0 0 1n 0)
rinteg_req integ_source integ_in 100
rtrack_req track_source track_in 100
xbuf_integ integ_in integ_req integ_req_b vddd 0 logic_buffer
xbuf_track track_in track_req track_req_b vddd 0 logic_buffer

xphases track_req integ_req ptop trk trk_b hold hold_b integ integ_b eq eq_b rails_b vdda 0 clock_phases

* phase loads of the whole converter, the sar's own gates among them
xcinteg integ 0 cap_cmim w=28.2u l=28.2u
xcintegb integ_b 0 cap_cmim w=28.2u l=28.2u
xchold hold 0 cap_cmim w=20u l=20u
xcholdb hold_b 0 cap_cmim w=20u l=20u
xceq eq 0 cap_cmim w=18.2u l=18.2u
xceqb eq_b 0 cap_cmim w=18.2u l=18.2u
xctrk trk 0 cap_cmim w=14.1u l=14.1u
xctrkb trk_b 0 cap_cmim w=14.1u l=14.1u
xcptop ptop 0 cap_cmim w=18.2u l=18.2u

* comparator clock
vclk clk_source 0 pwl(0 0 1n 0)
rclk clk_source clk_in 100
xbuf_clk clk_in cmp_clk cmp_clk_b vddd 0 logic_buffer

* trial code through the logic buffers
vb4 b4_source 0 pwl(0 0 1n 0)
vb3 b3_source 0 pwl(0 0 1n 0)
vb2 b2_source 0 pwl(0 0 1n 0)
vb1 b1_source 0 pwl(0 0 1n 0)
vb0 b0_source 0 pwl(0 0 1n 0)
rb4 b4_source b4_in 100
rb3 b3_source b3_in 100
rb2 b2_source b2_in 100
rb1 b1_source b1_in 100
rb0 b0_source b0_in 100
xbuf_b4 b4_in b4 b4_b vddd 0 logic_buffer
xbuf_b3 b3_in b3 b3_b vddd 0 logic_buffer
xbuf_b2 b2_in b2 b2_b vddd 0 logic_buffer
xbuf_b1 b1_in b1 b1_b vddd 0 logic_buffer
xbuf_b0 b0_in b0 b0_b vddd 0 logic_buffer

* trim code 8
vt3 trim3_source 0 pwl(0 0 {ramp} {vdd})
vt2 trim2_source 0 0
vt1 trim1_source 0 0
vt0 trim0_source 0 0
rt3 trim3_source trim3 1k
rt2 trim2_source trim2 1k
rt1 trim1_source trim1 1k
rt0 trim0_source trim0 1k

xdut inp inn vrefp vrefn vcmx trk trk_b ptop hold hold_b integ integ_b cmp_clk b4 b3 b2 b1 b0 b4_b b3_b b2_b b1_b b0_b trim3 trim2 trim1 trim0 cmp_out ib_cmp vdda 0 sar_adc

* controller bridge input
ccmp cmp_out 0 5f

* 1 Tohm from every node to ground for the rails and plates that float between open switches
.option rshunt=1e12

.control
save v(cmp_out) v(xdut.top_p) v(xdut.top_n) v(inp_source) v(inn_source)
let level = @vddd[pwl]
let level = level[3]
let lsb = 0.0525
let codes = 31

* conversion timing, in each 93 ns cycle
* integ_req falls as track_req rises, as in the controller, and the first decision is read 7.75 ns
* after the comparator clock rises, one slot after the sampling instant
let period = 93n
let integ_fall = 20n
let track_rise = 20.2n
let track_fall = 51.45n
let clock_rise = 82.7n
let decision_at = 90.45n
let clock_fall = 92.5n
let edge = 0.2n
* the first cycle starts 50 ns after the supply ramp
let origin = 150n
let stop = origin + codes * period

* request, clock and code waveforms
let points = 4 * codes + 1
let integ_wave = vector(2 * points)
let track_wave = vector(2 * points)
let clock_wave = vector(2 * points)
let integ_wave[0] = 0
let integ_wave[1] = 0
let track_wave[0] = 0
let track_wave[1] = 0
let clock_wave[0] = 0
let clock_wave[1] = 0
let k = 0
while k < codes
  let start = origin + k * period
  let j = 8 * k + 2
  let integ_wave[j] = start
  let integ_wave[j + 1] = level
  let integ_wave[j + 2] = start + integ_fall
  let integ_wave[j + 3] = level
  let integ_wave[j + 4] = start + integ_fall + edge
  let integ_wave[j + 5] = 0
  let integ_wave[j + 6] = start + period - edge
  let integ_wave[j + 7] = 0
  let track_wave[j] = start + track_rise
  let track_wave[j + 1] = 0
  let track_wave[j + 2] = start + track_rise + edge
  let track_wave[j + 3] = level
  let track_wave[j + 4] = start + track_fall
  let track_wave[j + 5] = level
  let track_wave[j + 6] = start + track_fall + edge
  let track_wave[j + 7] = 0
  let clock_wave[j] = start + clock_rise
  let clock_wave[j + 1] = 0
  let clock_wave[j + 2] = start + clock_rise + edge
  let clock_wave[j + 3] = level
  let clock_wave[j + 4] = start + clock_fall
  let clock_wave[j + 5] = level
  let clock_wave[j + 6] = start + clock_fall + edge
  let clock_wave[j + 7] = 0
  let k = k + 1
end
alter @vinteg_req[pwl] = [ $&integ_wave ]
alter @vtrack_req[pwl] = [ $&track_wave ]
alter @vclk[pwl] = [ $&clock_wave ]

* code k + 1 from 2 ns into cycle k, while integ_req is high
let wave4 = vector(4 * codes)
let wave3 = vector(4 * codes)
let wave2 = vector(4 * codes)
let wave1 = vector(4 * codes)
let wave0 = vector(4 * codes)
let k = 0
while k < codes
  let code = k + 1
  let j = 4 * k
  let change = origin + k * period + 2n
  let hold_to = origin + (k + 1) * period
  let wave4[j] = change
  let wave4[j + 1] = level * floor(code / 16)
  let wave3[j] = change
  let wave3[j + 1] = level * (floor(code / 8) - 2 * floor(code / 16))
  let wave2[j] = change
  let wave2[j + 1] = level * (floor(code / 4) - 2 * floor(code / 8))
  let wave1[j] = change
  let wave1[j + 1] = level * (floor(code / 2) - 2 * floor(code / 4))
  let wave0[j] = change
  let wave0[j + 1] = level * (code - 2 * floor(code / 2))
  let wave4[j + 2] = hold_to
  let wave4[j + 3] = wave4[j + 1]
  let wave3[j + 2] = hold_to
  let wave3[j + 3] = wave3[j + 1]
  let wave2[j + 2] = hold_to
  let wave2[j + 3] = wave2[j + 1]
  let wave1[j + 2] = hold_to
  let wave1[j + 3] = wave1[j + 1]
  let wave0[j + 2] = hold_to
  let wave0[j + 3] = wave0[j + 1]
  let k = k + 1
end
alter @vb4[pwl] = [ $&wave4 ]
alter @vb3[pwl] = [ $&wave3 ]
alter @vb2[pwl] = [ $&wave2 ]
alter @vb1[pwl] = [ $&wave1 ]
alter @vb0[pwl] = [ $&wave0 ]

* trial inputs, decisions and top-plate differences of every run, in input volts
let runs_max = 3
let trial_x = vector(codes * runs_max)
let trial_d = vector(codes * runs_max)
let trial_one = vector(codes * runs_max)
let ideal = vector(codes)
let offsets = vector(codes)
let k = 0
while k < codes
  let ideal[k] = (k + 1 - 16) * lsb
  * the first run spreads its inputs over 0.3 LSB about the ideal edges, interleaved in code order
  let offsets[k] = (((k * 13) - 31 * floor((k * 13) / 31)) - 15) * 0.01 * lsb
  let trial_x[k] = ideal[k] + offsets[k]
  let k = k + 1
end

* each code's edge lies between its highest low decision and its lowest high one
let below_x = vector(codes)
let below_d = vector(codes)
let above_x = vector(codes)
let above_d = vector(codes)
let input_error = 0
let slope = 0.86
let run = 0
let runs_used = runs_max
let open_codes = codes
while run < runs_max
  let base = run * codes
  let input_wave = vector(4 * codes)
  let k = 0
  while k < codes
    let x = trial_x[base + k]
    let j = 4 * k
    let input_wave[j] = origin + k * period
    let input_wave[j + 1] = x
    let input_wave[j + 2] = origin + (k + 1) * period - 1n
    let input_wave[j + 3] = x
    let k = k + 1
  end
  let half_wave = input_wave
  let minus_wave = input_wave
  let k = 0
  while k < codes
    let j = 4 * k
    let half_wave[j + 1] = 0.6 + 0.5 * input_wave[j + 1]
    let half_wave[j + 3] = 0.6 + 0.5 * input_wave[j + 3]
    let minus_wave[j + 1] = 0.6 - 0.5 * input_wave[j + 1]
    let minus_wave[j + 3] = 0.6 - 0.5 * input_wave[j + 3]
    let k = k + 1
  end
  alter @vinp[pwl] = [ $&half_wave ]
  alter @vinn[pwl] = [ $&minus_wave ]

  tran 0.2n $&stop 0 1n uic
  let top_difference = v(xdut.top_n) - v(xdut.top_p)
  let source_difference = v(inp_source) - v(inn_source)
  let k = 0
  while k < codes
    let start = origin + k * period
    let sample_at = start + track_fall
    let settled_at = start + clock_rise - 0.1n
    let read_at = start + decision_at
    meas tran input_sampled find source_difference at=$&sample_at
    meas tran top_settled find top_difference at=$&settled_at
    meas tran decision find v(cmp_out) at=$&read_at
    let input_error = max(input_error, abs(input_sampled - trial_x[base + k]))
    let trial_x[base + k] = input_sampled
    let trial_d[base + k] = top_settled
    let trial_one[base + k] = (decision gt 0.5 * level)
    let k = k + 1
  end
  destroy all
  let run = run + 1

  * brackets and the comparator threshold on the top plates, from every decision so far
  let threshold_low = -1
  let threshold_high = 1
  let k = 0
  while k < codes
    let below_x[k] = -1
    let above_x[k] = 1
    let below_d[k] = 0
    let above_d[k] = 0
    let k = k + 1
  end
  let i = 0
  while i < run * codes
    let k = i - codes * floor(i / codes)
    if trial_one[i] > 0.5
      let threshold_high = min(threshold_high, trial_d[i])
      if trial_x[i] < above_x[k]
        let above_x[k] = trial_x[i]
        let above_d[k] = trial_d[i]
      end
    else
      let threshold_low = max(threshold_low, trial_d[i])
      if trial_x[i] > below_x[k]
        let below_x[k] = trial_x[i]
        let below_d[k] = trial_d[i]
      end
    end
    let i = i + 1
  end

  * top-plate gain from the first run's spread, by least squares on the offsets
  if run = 1
    let offset_mean = mean(offsets)
    let d_first = vector(codes)
    let k = 0
    while k < codes
      let d_first[k] = trial_d[k]
      let k = k + 1
    end
    let d_mean = mean(d_first)
    let slope = mean((offsets - offset_mean) * (d_first - d_mean)) / mean((offsets - offset_mean)^2)
  end

  * one-sided threshold: assume it 0.1 LSB beyond the last decision
  let threshold = 0.5 * (threshold_low + threshold_high)
  if threshold_low = -1
    let threshold = threshold_high - 0.1 * lsb * slope
  end
  if threshold_high = 1
    let threshold = threshold_low + 0.1 * lsb * slope
  end
  let half_width = 0.5 * abs(threshold_high - threshold_low) / slope
  let margin = max(half_width, lsb / 128)
  if (threshold_low = -1) | (threshold_high = 1)
    let margin = 0.1 * lsb
  end

  * next run: every code just past its predicted edge, on the side that it still lacks
  let open_codes = 0
  let k = 0
  while k < codes
    let newest = base + k
    let predicted = trial_x[newest] + (threshold - trial_d[newest]) / slope
    let lacks_below = (below_x[k] eq -1)
    let lacks_above = (above_x[k] eq 1)
    let open_codes = open_codes + (lacks_below | lacks_above)
    let side = 1
    if lacks_below
      let side = -1
    end
    let step = (margin + lsb / 256) * run
    if (lacks_below | lacks_above) = 0
      let side = 1
      let step = half_width * (offsets[k] / (0.16 * lsb))
    end
    if run < runs_max
      let trial_x[run * codes + k] = predicted + side * step
    end
    let k = k + 1
  end
  if (open_codes = 0) & (half_width < lsb / 256)
    if run >= 2
      let runs_used = run
      let run = runs_max
    end
  end
end

* edges where the top-plate difference meets the threshold, interpolated inside each bracket
let worst = 0
let worst_code = 0
let bound = 0
let bound_code = 0
let widest = 0
let outside = 0
let k = 0
while k < codes
  let code = k + 1
  if (below_x[k] = -1) | (above_x[k] = 1)
    let error = 99
    let width = 99
    let reach = 99
  else
    let width = (above_x[k] - below_x[k]) / lsb
    let fraction = (threshold - below_d[k]) / (above_d[k] - below_d[k])
    if (fraction < 0) | (fraction > 1)
      let outside = outside + 1
    end
    let error = (below_x[k] + fraction * (above_x[k] - below_x[k]) - ideal[k]) / lsb
    let reach = max(abs(below_x[k] - ideal[k]), abs(above_x[k] - ideal[k])) / lsb
  end
  echo "edge $&code error $&error LSB bracket $&width LSB"
  if abs(error) > worst
    let worst = abs(error)
    let worst_code = code
  end
  if reach > bound
    let bound = reach
    let bound_code = code
  end
  let widest = max(widest, width)
  let k = k + 1
end

* a threshold outside a bracket or an inverted threshold bracket means the threshold moves with the
* code, and the figure falls back to the farther end of each code's own bracket, which needs no model
* the pwl values pass through six-digit text, so the inputs are taken as sampled and held to 10 uV
let resolution = 0.5 * (threshold_high - threshold_low) / slope / lsb
let input_error_uv = input_error * 1e6
echo "threshold low $&threshold_low high $&threshold_high V, gain $&slope, input error $&input_error_uv uV"
if input_error > 1e-5
  echo "edge figure void: a sampled input is $&input_error_uv uV from its trial"
else
  if (outside = 0) & (threshold_low < threshold_high)
    echo "edge figure interpolated against one threshold"
    echo "edge_error_lsb = $&worst"
    echo "worst_edge = $&worst_code"
    echo "edge_resolution_lsb = $&resolution"
  else
    echo "edge figure from the brackets: $&outside thresholds outside their brackets"
    echo "edge_error_lsb = $&bound"
    echo "worst_edge = $&bound_code"
  end
end
echo "edge_interval_lsb = $&widest"
echo "search_runs = $&runs_used"
.endc
.end
