Design notes
============

Each entry is a design failure, with its cause, its fix and the run that shows it. Runs are
``signoff sim`` runs of ngspice 45 at the corner named, on the schematic with ota1 extracted from
its layout, unless the entry says otherwise. Run folders are named in parentheses. They lay under
build/ and are not kept.

Converter deck and controller interface
---------------------------------------

**Controller outputs lost above bit 31.** With one 56-bit output vector the converter stopped at its
first step. The Icarus shim of d_cosim reads only the first 32-bit word of a port and loops on a
change above it. The wrapper has one input vector and two output vectors (24 control bits and the
32-bit thermometer word).

**A slot lost in the controller.** A sample at 4 us came out 1.37 LSB from its code centre, because
an input bridge with thresholds at 0.4 and 0.6 of VDDD passed a clock edge to Icarus as 0, x, 1,
which Verilog counts as two rising edges. Every input bridge has one threshold at half of VDDD.

**No operating point for the whole converter.** With every clocked array floating between open
switches, Newton, gmin and source stepping and the transient operating point failed at tt. The
deck ramps supplies, references and bias from zero and starts with ``uic``, as a power-up does.

**Trapezoidal ringing.** The kit's cap_cmim has 55 mohm in series, so every MIM capacitor is an RC
branch of a few femtoseconds. The trapezoidal rule is not L-stable, and after each corner such a
branch rang from point to point until the next breakpoint, and the fast deck stopped at 13.47 us
(c17_fast). The decks use Gear, which ran past it (cgear_fast).

**Time step with XSPICE.** ngspice sets trtol to 1 when a code model is present, and a 4 us run took
8 minutes. The deck sets ``xtrtol=7``, the analog default, and a 5 ns maximum step.

**Stop at the end of the eq pulse.** The deck stopped now and then with a time step too small, 4 to 6
ns after a TRACK request, where the eq pulse ends (runs A and B at reltol = 1e-3, at tt, fast and slow
inverted). Its cause was found outside the project, with a wrapper around the kit's PSP103 model that
logged every Newton iteration. The first attempt of a 440 ps step across the end of the pulse
diverged through the SAR's positive-side bootstrap switch, whose boot capacitor loop floats with
384 fF between its plates and about 1 fF from either plate to ground, and its PSP evaluations
returned NaN. ngspice 45 retries a failed attempt from that attempt's last iterate, not from the
last accepted point, so every smaller step started from NaN until the step was the minimum, and the
message named inp, the first equation. The kit's PSP103 has no voltage limiting and no option resets
the retry. Every floating node of the bootstrap switch, the zoom array and the SAR array now has its
estimated capacitance to ground, with its basis beside it in the netlist: 4 fF on the boot
capacitor's Metal5 plate and 10 fF on its top plate's n-wells and wiring, 1.5 fF on each zoom unit's
bottom plate, 20 fF on each zoom rail, 0.9 to 15 fF on the SAR bottom plates and 3 fF on its rails,
from the kit's extraction rules (7.1 aF/um2 and 27.5 aF/um from Metal5 to substrate), its isolation-
box junction (0.07 fF/um2) and 0.08 fF/um of wiring. With them the deck at reltol = 1e-3 passed the
supply ramp, where it had stopped at 53.2 ns (cap_r1 against r1), but of the six converter decks at
1e-3 the slow one stopped at 16.474 us (c1_converter_slow), and a copy with ``set ngdebug`` printed
'node inp is nan' before the stop (stop_slow). The decks keep reltol = 5e-4, at which all six reached
the end (c2_*). The trapezoidal rule at 1e-3 stopped twice in the same way (converter_negative at tt
and fast).

**Stop in the supply ramp with the redrawn ota1.** With OTA1's matched routing (commit 1411416) the
slow converter stopped 52 ns into its 100 ns supply ramp with a time step too small (conv2_slow), and
a 0.4 us copy of converter_negative stopped at the same instant (xA). The same copy with the previous
ota1 layout (xC) or with a 200 ns ramp (xB) ran through. The decks ramp over 200 ns.
In run U (``.ci/run`` on commit d8bc110) startup stopped at slow at 18.2 us with a time step too small
on vrefn. At reltol = 5e-4 it runs through at every corner, reading 27.5, 28.4 and 44.8 mV for the
first integrator's cycle figure at tt, slow and fast (S1_tt, S1_slow, S1_fast, ``signoff sim
signoff/zoom_adc.toml startup``), within the 80 mV of int1_cm_cycle.

**Stop at fast after the reset moved.** With reset released at 1 us (run V, below) converter_negative
stopped at fast at 34.219 us, 0.5 ns after the falling clk16 edge in s3 where the comparator and
quantiser clocks switch, with a time step of the minimum divided by 8. A copy with ``set ngdebug``
printed 'node inp is nan' before the stop (dbg_negfast), the symptom of the eq-pulse entry above at
another edge; the diverging device was not found. The same deck ran through at reltol = 2.5e-4 (var_a) and with the KLU solver at 5e-4
(var_b, coarse error 0.4965 LSB and y1 peak 120.9 mV). The decks use KLU. Rerun with it, the five
other decks of run V gave the same figures to four digits, and the inverted deck took 2929 s at tt
and 2948 s at slow against 3270 s and 3380 s with the sparse solver (klu_*). KLU changes the
numerical path, not the retry from NaN, so such a stop can still occur.

Run V is ``signoff sim signoff/zoom_adc.toml`` of converter and converter_negative at tt, slow and
fast on commit b2f55f9, six sharing the machine, and ``make controller-flow`` on the same commit.

**sar_transfer void after the parasitics.** Every one of its 124 operating points failed gmin and
source stepping on the floating rails and plates, two of the transient fallbacks stopped, and one
gave edge 12 a wrong decision. The bench has ``rshunt=1e12`` as the converter has, every operating
point converges directly, and the bench takes 260 s at tt instead of 432 s (sar_transfer_rshunt).

**Deck time.** A 100-cycle deck takes 41 to 44 CPU minutes with six sharing the machine (c2_*) and
43.2 alone at slow as a plain deck (the record of commit 8714cb5). The converter bench, deck,
characterisation and replay together, took 45.7 CPU minutes alone at slow (2745 s user, ``make
time-converter`` on commit e01d1f3, runs/converter_time.txt), against an aim of about 15.
Copies of the deck run over the first 3.3 us at slow, with ``rusage all``, gave the profile below.

================================================  ========  ========  ==========  =======
Run and options                                   Accepted  Rejected  Iterations  CPU (s)
================================================  ========  ========  ==========  =======
base, the deck before the parasitics              5451      1428      27408       146.5
cap, the parasitics (the present deck)            5460      1435      27260       133.1
cap_r1, the parasitics at reltol = 1e-3           4426      1013      22526       111.5
it300, as cap_r1 with itl4 = 300                  4423      1012      22471       115.4
mo3, as cap_r1 with maxord = 3                    4426      1013      22526       111.0
capclk, as cap with sine-fed clock drivers        5038      2077      34388       181.7
trap, trapezoidal rule at 5e-4                    4182      950       21458       118.4
trap_r1, trapezoidal rule at 1e-3                 3502      487       17180       95.7
================================================  ========  ========  ==========  =======

Matrix loading takes 88 % of the CPU at 4.3 to 4.7 ms a Newton iteration, because the OSDI PSP
devices are evaluated at every iteration, so the cost follows the iterations. Of the accepted points
14 % lie in the 200 ps ramp of a clk16 edge, whose start and end are breakpoints after which ngspice
restarts at first order with a tenth of the step, 36 % in the next 0.66 ns (the output bridges'
ramps and the logic buffers switching in 15 to 30 ps steps), 22 % in the 2 ns after that (arrays,
SAR switches, comparator) and 28 % in settling. Three cuts were tried. Clocks fed from sine sources
through a logic_buffer have no breakpoints, but the steps then crossed the driver's edge in 1 to 2 ns
and were rejected, so the iterations rose by 26 % (capclk). reltol = 1e-3 saves 16 to 19 % of a whole
deck but stops the slow run (above), and the trapezoidal rule stops as well. itl4 and maxord change
nothing. No cut was adopted. About 6 % of clk16 edges get no time point inside their ramp, so the
controller sees them about 360 ps late; that was not changed.

OTAs and bias
-------------

**Plain folded cascode short of gain.** sg13_lv NMOS gives a gm/gds of only 20 to 35 at 0.2 to 0.4 V,
even at 2 to 8 um, so the NMOS side held the gain near 55 dB. ota1 has gain-boosted NMOS cascodes
and reaches 75 dB.

**OTA1 short of range at slow.** With a 5 um / 1 um booster the folding nodes sat at 0.33 V at slow,
and with the outputs 300 mV apart and 90 mV below the settled common mode the gain fell to 34 dB. The
booster is 10 um / 1 um and the cascodes are twice as wide, which gives 70 dB in the same case. A
wider booster (15 to 40 um) pushed the sinks out of saturation at fast. ota1_ac prints the gain with
the outputs held 300 mV apart either way round (dc_gain_swing_db), held at 50 dB by the project row
ota1_swing_gain.

**OTA1's output common mode moved by up to 136 mV in a cycle.** startup read its row at the end of
TRACK, 43 mV at fast, but over a whole cycle the common mode ran from +51 mV in TRACK to -87 mV in
the first nanosecond of INTEG (cm/fast1, a copy of the bench with more probes, ota1 extracted). Two
causes were found, and the summing switches' charge was not the larger one.

- The refresh capacitors were precharged from vbn, the gate line of every fixed sink of both OTAs.
  Each precharge and each turn-off of its switches moved vbn by +7 and -7 mV, and vbn recovers with
  a time constant of about 15 ns, so the sinks and with them the output common mode followed
  (cm/vc). Each OTA now precharges its refresh capacitors from its own replica of the vbn branch
  (XM30 to XM32 in ota1, XM26 to XM28 in ota2, 2.5 uA each), and vbn moves by less than 1 mV.
- When integ rose, the VREFN rail reached the bottom plates one inverter before the VREFP rail,
  through summing switches that were already closed. The top plates had been taken 0.16 V down at
  the end of TRACK by the charge of the 32 input switches of each array, whose bottom-plate network
  then floats on about 150 fF. The rails now follow their own enable, rails_b from clock_phases,
  which falls when hold falls and rises only after integ has fallen, so the bottom plates are
  driven before the summing switches close, and still open after them.

Half-width dummies on the summing nodes were tried (cm/vb, cm/e2). They took the step when integ
falls from -32 to -6 mV, but raised the peak at the start of INTEG from 87 to 100 mV, and were not
kept. startup prints the largest common-mode error of each integrator over the whole cycle from
22.0 to 22.5 us (int1_cm_cycle_mv, int2_cm_cycle_mv). Runs cm/f_tt, cm/f_slow and cm/f_fast (signoff
sim of startup at each corner, ota1 extracted) read 36.6, 39.0 and 52.7 mV for the first integrator
and 28.0, 30.7 and 41.5 mV for the second, where the first integrator's figure was 87 mV at fast
before. The largest remaining excursion is a 0.3 ns step of about 30 mV when the summing switches
close, on top of a settled level of 17 to 31 mV at fast.

**Limit of the common-mode row.** ota1_ac was swept at slow with the outputs held 300 mV apart about
their settled level moved by up to 120 mV either way (cm/g_slow). The gain stays above 70 dB when
the common mode moves down and falls with it moving up, to 63.2 dB at +60 mV, 58.2 dB at +80 mV and
50.0 dB at +120 mV, where the PMOS cascodes reach the top of their range. At fast it stays above
70 dB over the whole sweep (cm/g_fast). The project row int1_cm_cycle holds the largest excursion to
80 mV, two thirds of the range at slow, which leaves 8 dB of the gain for mismatch and for the
converter's own edges. ota1_swing_gain reads the gain with the common mode moved 80 mV either way,
so the two rows describe the same case.

**Operating point with every phase low.** The CMFB refresh capacitors and Cs2 floated between open
switches. The OTA benches start in HOLD, where every plate is tied.

**Output common mode 40 to 50 mV off.** About 5 nA of gate tunnelling in the CMFB-controlled sinks
flowed through the 50 fF refresh capacitor's equivalent 10 Mohm. The refresh capacitor equals the
200 fF sense capacitor, and the controlled device carries a fifth of the sink current at the vbn
diode's length and current density.

**Sinks 7 % above the PMOS sources.** vbn's PMOS mirror sat at 0.93 V source-drain against 0.22 V in
the amplifiers. That mirror is cascoded by vbpc.

**Phase levels of the loop bench at 0 V.** The supply was read before any plot existed, so every
phase ``alter`` wrote 0 V. The level is read from the transient's plot.

**Margins taken in the wrong phase.** AC operating points held only by 1 Gohm failed and fell back
to a transient operating point in HOLD (143 degrees at slow). The decks set ``rshunt=1e12``, three
decades weaker than the holds, and alter the pulse sources together with their DC values.

**Loop cut.** Cint1 lies inside the OTA cell, so no node outside it carries the loop alone.
ota1_loop and ota2_loop drive the virtual grounds and outputs (or the CMFB node and outputs) from
port sources, take the 2 x 2 admittance matrix and form the return ratio of its non-reciprocal part,
T = -Y12 (Y21 - Y12) / (Y11 Y22 - Y12^2), whose 1 + T holds the closed-loop poles. The product
-Y12 Y21 / (Y11 Y22) includes the feedforward zero through Cint near 11 MHz and reads about 50
degrees. The monotonic 83 ns settling of a 20 mV step agrees with the return ratio.

**Gain against a transient.** ota1_ac gave 75.31 dB at tt, and a transient of the same network with
a 40 mV step on the array bottom plates gave 19.54 mV at the output against 3.38 uV at the virtual
grounds, 75.2 dB.

SAR
---

**Trim sources starved at 1.08 V.** NMOS steering with the gate at VDDA could not pass the trim
current at -40 C, and the offset moved 4 to 5 mV between the trim conditions and slow. PMOS steering
with the gate at ground keeps the source drains near 0.6 V.

**Preamplifier tail out of saturation at slow.** A 2 um / 1 um mirror let the gain fall from 6.9 to
4 at 1.08 V. Mirror and tail are 4 um / 0.5 um, and the gain stays between 5.5 and 7.

**Offset at the trim's zero code.** Trim sources drawn as single devices of unequal widths left about
1 mV at code 8. Each source is built of 1 um fingers with one steering finger a unit.

**Decisions that moved with the time step.** The operating point left the output latch balanced.
The trim bench presets the previous decision low with ``.ic`` and keeps reltol at 1e-4. A decision a
few microvolts from the trip point is repeated over the SAR's whole 31 ns evaluation.

**Reset restores the deck's temperature.** The first corner runs of the trim bench were measured at
27 C. The bench sets the temperature after each reset and checks the temperature and supply in the
log.

**Same seed, other comparator.** ngspice draws mismatch in the order in which it expands instances,
so a comparator alone at a seed never matches the comparator of the converter at that seed. The
converter_trimmed bench reads the converter's own draws of every comparator device, sets them on the
trim bench after every reset, searches the code and runs the converter with it (``make
converter-trimmed``, runs/converter_trimmed.txt). The converter prints its input device's draw, and
the bench fails unless it equals the one the search used.

**SAR edges at slow.** sar_transfer read 0.293 LSB at slow (0.016 LSB at tt and fast), the low edges
worst (base). When ptop rises the reset switches pull the top plates to VCMX while the bottom plates
float, and when the gates boost the negative plates step up by up to 0.94 V and carry top_n to
1.24 V. The 0.6 um reset NMOS pulled it back at about 40 mV/ns, and top_n still stood 12 mV above
top_p when ptop fell (diag). The reset switches are 2.4 um, the plates then agree within 1 uV from
40 ns, and sar_transfer reads 0.016 LSB at every corner and crossing (topw_tt, topw_slow,
topw_fast). sar_adc_codes prints the top plates' difference before ptop falls (track_residue_mv):
13.0 mV before and 4.4e-5 mV after at slow (codes_old_slow, codes_slow).

**sar_transfer floored by its own bisection.** The bench drove its phases from ideal sources with
0.1 ns edges and printed the midpoint of a 1/32 LSB bisection bracket, so 0.015625 LSB, the figure at
every corner, was the least it could print (124 transients, 193 to 219 s a corner). The phases now
come from clock_phases and the bits and clock from logic_buffer copies, all through 100 ohm and
200 ps edges, with the converter's phase loads. All 31 codes run as conversions in one transient,
and two or three such transients bracket each edge. Each decision also reads the top-plate
difference just before the comparator clock, so every decision bounds one comparator threshold, and
each edge is interpolated in its own bracket where the difference meets it. Where the threshold
moves with the code, so that it falls outside a bracket, the figure is the farther end of each
code's bracket instead. The widest bracket (edge_interval_lsb) and, for the interpolated figure,
its resolution are printed beside it. The operating point failed with the phase logic at slow and
on one tt sample, so the supplies and bias ramp from zero and the transient starts with uic, as in
the converter. A run takes 460 to 510 s of CPU, about 2.3 times the old bench.

==============  ===============  =================  ==========================================
Run             edge_error_lsb   edge_interval_lsb  folder
==============  ===============  =================  ==========================================
tt              0.0047           0.024              st_tt3/tt, interpolated
tt, sample 1    0.031            0.039              st_tt3/tt_sample_1, interpolated
tt, sample 2    0.016            0.167              st_tt3/tt_sample_2, interpolated
tt, sample 3    0.051            0.090              st_tt3/tt_sample_3, interpolated
slow            0.0025           0.083              fix_slow, interpolated
fast            0.150            0.140              st2_fast, from the brackets
==============  ===============  =================  ==========================================

The runs are ``signoff sim signoff/zoom_adc.toml sar_transfer`` at each corner, the tt ones with
``--samples 3``. st2_fast is commit 6797306. The tt runs and fix_slow ran the bench before the
fallback to the brackets, which leaves an interpolated figure as it was. At fast the threshold
moved by 0.4 mV with the code, 22 edges fell outside one threshold, and the figure is the bound.

Bootstrap switch
----------------

**Start-up at slow.** A PMOS tied to the top plate overpowered the start-up pull-down, and the gate
never boosted. The pull-down is 1.5 um behind a cascode at VDDA and the PMOS 0.3 um / 0.3 um.

**Oxide stress up to 1.63 V.** The top switch's control node rode above VDDA at turn-off. Its
pull-down sits behind a cascode at VDDA. The converter holds every bootstrapped device to 1.5 V
(boot_stress).

**Input to ground at the start of track.** The bottom-plate pull-down was released about 0.3 ns after
the gate began to rise, so the input device conducted from the input to ground, 43 to 106 fC in the
first 3 ns of track (boot_before_tt, _slow, _fast). Releasing the pull-down first let the floating
bottom plate dive 0.4 V below ground at slow. The pull-down is released by an inverter, a weak
second inverter (start) rises only once the pull-down's gate is near ground, and start lifts the gate
from VDDA through an NMOS that turns itself off once the gate is boosted. bootstrap_track drives three
switches at 0.2, 0.6 and 1.0 V through 500 ohm, each with 32 array switches as its gate load, and
gives 1.0 to 1.7 fC, the pull-down's own junction and overlap charge (boot_after_tt, _slow, _fast).

**Input to ground at the end of track.** When trk fell, the pull-down grounded the bottom plate within
0.15 ns while the gate was still at 1.3 V at the 1.0 V input, and the input device carried up to
0.5 mA to ground, 5 to 59 fC a cycle (before_tt, _slow, _fast). The pull-down's gate (release) is the
NOR of clk and the gate, sensed through a 0.3 um NMOS with its gate at VDDA so that no thin oxide sees
the boosted level, and start is pulled low by clk_b. When release reaches 0.2 V the gate stands at
0.08 to 0.27 V and the input device is off (diag/off16). bootstrap_track prints the charge through
the input device while release is above 0.2 V in the 3 ns after track, below 0.01 fC at every corner
(after_tt, _slow, _fast), held to 2 fC by the project row boot_turn_off_path. The discharge cascode
and its clocked device are 1.6 um, so the gate still falls as fast as before.

**Coarse error of 0.74 LSB at fast.** Sample 27 of the fast converter read 0.740 LSB, with its code
right. The record is linearised on a 0.5 ns grid, and the post interpolated the input towards the
next point, where the pins dipped 100 mV as the switches turned off. The array holds its sample from
the fall of ptop, so the post reads the input at the last record point at or before the sampling
instant, and its test plants such a dip. The same records then read 0.496 LSB.

Clocks, arrays and quantiser
----------------------------

**zoom_dac charge read by a current integral.** A ``meas integ`` of the virtual-ground current moved
from +0.1 % to -1 % with the step limit. The bench feeds the current into a 1 pF charge meter, with
-0.003 % error at tt.

**Rails 0.35 V apart after equalising at slow.** A steering PMOS near mid-rail has about 0.5 V of
gate drive at -40 C. The equaliser is 4 um / 8 um and the steering PMOS 1 um, leaving 0.25 V at slow,
0.08 V at tt and 0.01 V at fast, a limit of single-device steering.

**TRACK shortened by a late trk.** trk, a delayed copy of ptop, rose 1 ns late. It is the NOR of the
early ptop node and a delayed ptop, so only its fall is delayed. TRACK loses 5.3 ns at tt and 7.0 ns
at slow.

**clock_phases operating point at slow.** Newton and both stepping methods fail, and the failure
comes and goes with small sizing changes. The block's own bench uses ``.option noopiter``.

**Quantiser time step.** With integ low at t = 0 the summing plates float, and an integ edge stopped
the run. The quantiser bench holds integ high for the first 20 ns and uses a 1 ns maximum step.

**Quantiser latch balanced at w = 0.** From a symmetric start at fast the latch stayed balanced until
the next clock and its set-reset latch drew 140 uA. The converter meets the case only at start-up.

**Zoom array rails opened before the top plates.** integ_b reached each array's VREFP switch one
inverter earlier than integ reached the top-plate switches, so 17 to 22 fC of the rail switch's
channel charge could land on rail_p while the top plates still led to the virtual grounds. Each
array drives its rail gates from rails_b, rail_on (VREFN) one stage and rail_off (VREFP) two stages
later, and rails_b, the AOI gate not(integ or integ_req and hold_b) in clock_phases, rises only
after integ has fallen. The converter prints array_order_ns, the worst time over 100 cycles from the
summing switches turning off to the first rail switch of either array turning off, held positive by
the project rows array_order and array_order_negative.

**Edges read at the wrong level.** array_order first read every edge at half the supply, but at
fast the summing switch turns off at 0.698 V of integ, the VREFN switch at 0.598 V of rail_on and
the VREFP switch at 0.496 V of rail_off (100 nA x W/L with 50 mV across it). The deck now carries a
1 um replica of each switch on its own gate net, with its source at the level that the switch sees,
and reads the instant its current falls below 100 nA x W/L. Runs conv_tt, conv_slow and conv_fast
(``signoff sim signoff/zoom_adc.toml converter``, commit 30696b8) read 0.19, 0.29 and 0.138 ns, against
0.100, 0.154 and 0.075 ns at half the supply before rails_b and the wire loads.

**Phase nets without wire loads.** The phase nets run across the SAR and the modulator and had no
wire load. clock_phases now loads each at its output with 0.1 fF/um of metal 2 over an estimated
length: integ and integ_b 500 um (50 fF), hold and hold_b 450 um (45 fF), ptop, trk and trk_b
350 um (35 fF), eq, eq_b and rails_b 300 um (30 fF), and rail_on and rail_off 50 um (5 fF) inside
each array. The load sits at the driver, so the RC along a net is not simulated. At about 0.1
ohm/sq a 500 um, 0.3 um wide line is 170 ohm, and with 50 fF along it and the summing switches'
gates at its end integ reaches the far end about 8 ps late, while rails_b only adds delay to the
rails. The rail inverters' mismatch moves their delay by about 1 ps a sigma. Against a margin of
138 ps at fast no deliberate delay was added.

**First SAR trial before the top plates opened.** The first trial reached the steering gates three or
four gate delays before ptop fell, so near the negative peak the 16-unit group shared about 2 fC with
the input. Each steering gate of sar_cdac is the NAND of its trial bit and hold (NOR of the
complements on the negative side). The converter prints trial_order_ns, held positive by the project
rows trial_order and trial_order_negative.

**Quantiser offset over its limit.** quantizer_offset read 36.0 mV worst of 30 samples at tt, sigma
12.2 mV (build/quant/base). Runs with only one group of devices mismatched (build/quant/split_*)
gave 8.3 mV sigma from the first-stage pair and 7.1 mV from the latch's input pair, because the
preamplifier's gain was about 5, and the summing network divides w by about 3.4 onto it. The
quantiser stores the first stage's offset on its summing capacitors in INTEG, with each input device
diode-connected onto its top plate, and a second stage of gain about 6 follows. The row reads
4.00 mV worst, sigma 1.85 mV (build/quant/final). With the first-stage loads at 76.8 um the tail kept
only 0.19 V at slow (build/quant/phases1), so they are 65.3 um, which gives 0.24 V.

**Quantiser kick read as zero.** The first kick figure was the net step of the top-plate difference
across a decision, which returns once the latch settles. phases_quantizer reads the peak excursion
of y1 and y2 behind 1 kohm in the 32 ns after the clock, 5 to 13 uV at every corner against 49 to
429 uV for the previous quantiser, held below 50 uV by the block row quantizer_kick.

**Quantiser offset at fast.** The row is held at tt. At fast the same 30 samples give 16.6 mV worst,
sigma 6.7 mV (build/quant/final_fast), mostly from the latch, because the rhigh loads drop only 0.16
to 0.20 V there. A larger latch reached 5.97 mV sigma and raised the kick to 108 uV
(build/quant/try3_fast, phases3), and was not kept. The model carries each corner's own offset.

OTA1 layout
-----------

``layout/ota1.py`` draws ota1 from the kit's PCells (library SG13_dev), reading every size from
``spice/ota1.spice``, and ``make layout`` writes ``build/layout/ota1.gds``. The script stops when a
schematic device is not placed exactly once, when a device does not split into its row's units,
when a finger is under 0.3 um or off the 10 nm grid, when a bulk is not its row's well or
substrate, and when any part of an active area lies more than 20 um from a tie (see Latch-up
spacing below). ``make layout-png`` renders ``doc/ota1_layout.png``.

=====  =========  ==================================================================================
Row    Well       Contents, with the order of the units
=====  =========  ==================================================================================
1      substrate  Cint1 (XC1, XC2), two 51.59 um squares side by side
2      VDDA       tail source XM3 (2 units), sources XM4 and XM5 (ABBAABBA), cascodes XM6 and XM7
                  (ABBA), booster loads XM12 and XM13, the refresh reference's source and cascode
                  XM30 and XM31, the PMOS halves of the CMFB switches (CABD)
3, 4   tail       input pair XM1 and XM2, a 2 x 4 common centroid of 16 um units in two fingers
                  (dABBAd over dBAABd), the dummies d shorted to tail
5      substrate  cascodes XM8 and XM9 (ABBA), boosters XM10 and XM11, the NMOS CMFB switches (CABD),
                  the CMFB capacitors in the order XC5, XC3, XC4, XC6
6      substrate  sinks XM14 and XM15 (ABBAAB, a substrate tie, BAABBA), CMFB sinks XM16 and XM17
                  (ABBA), the refresh reference's diode XM32
=====  =========  ==================================================================================

Each unit has a poly gate bar above its active area and two Metal2 bands below it. Each terminal
goes down on a Metal3 stub to its net's Metal4 track in the channel under the row, and a net with
tracks in several channels is joined by a Metal5 column at the left edge. A MIM top plate is led out
on TopMetal1 and its bottom plate on Metal5. In each channel the two tracks of a pair (HALVES in the
script) run side by side and to the same length between two VSSA shield tracks, and the shared nets
follow the last shield, so both nets of a pair see the same neighbours. The columns are ordered the
same way. The units and capacitors in the right half of a group are drawn with mirrored pins, so each
group is the mirror image of its halves. Every net is labelled on its first Metal4 track. DRC finds
no error and LVS matches 38 devices and 15 ports (``signoff run signoff/ota1.toml`` on commit
42fd4c1). The cell is 122.7 um by 169.9 um.

**Mirrored nets coupled unequally.** The first channel router laid one half's tracks first and the
other's last, with the shared nets between them, so each net of a pair had other neighbours. VCM
coupled 18.2 fF to refresh_output_p against 2.5 fF to refresh_output_n, VSSA 28.2 fF to fold_p
against 18.6 fF, and vbn 11.3 fF to fold_n against 3.0 fF (extraction of commit 2fa6848). No figure
moved, but the difference was a path from the differential signal into the common mode and cmfb. With
the pairs side by side between shields the largest difference of a pair's coupling to any net is
0.43 fF (runs/ota1_coupling.txt, ``make ota1-coupling``, which tables every pair of HALVES). The
pairs that the first router left furthest apart read, p side against n side in fF:

==========================================  ==================  ==================
Coupling                                    commit 2fa6848      commit d8bc110
==========================================  ==================  ==================
VCM to refresh_output_p / _n                18.2 / 2.5          3.38 / 3.65
VSSA to fold_p / fold_n                     28.2 / 18.6         49.34 / 49.27
inn to outp against inp to outn             14.8 / 23.3         4.51 / 4.46
vbn to fold_p / fold_n                      3.0 / 11.3          2.65 / 2.69
cmfb to fold_p / fold_n                     0.9 / 5.2           0.77 / 0.67
==========================================  ==================  ==================

A pair's own coupling tripled (fold_p to fold_n 11.3 to 35.1 fF, outp to outn 28.7 to 70.3 fF) and
the wiring rose from 799 to 1228 fF. ota1_dc_gain read 75.48, 74.54 and 71.58 dB and ota1_phase_margin
88.1, 81.7 and 82.8 degrees at tt, slow and fast, against 75.49, 74.55, 71.55 dB and 87.5, 79.1,
81.6 degrees before (``signoff run signoff/ota1.toml``). A shield between the two tracks of a pair
would remove their own coupling for more load to VSSA, and was not tried.

**Capacitor PCell that never returned.** Sizes already in um were scaled again, so Cint1 was asked
for as a 51,590,000 um square. Sizes go to the PCells as strings in um, such as ``'51.59u'``.

**Stubs off the 5 nm grid.** Evenly spread stubs landed on 1 nm positions, and the kit's deck found
774 off-grid shapes. Unit widths are rounded to 10 nm and stubs and origins to 5 nm.

**Dummy mark taken by a device.** Dummies marked D collided with the fourth device of a group, and
three switches went unplaced. The script's own check stopped it. Dummies are marked d.

**Virtual grounds side by side.** Tracks sorted by name put inp beside inn in every channel, with
35.7 fF between them (``signoff run signoff/ota1.toml --only drc,lvs,pex``). With the tracks ordered
by half, 14.6 fF is left.

**Latch-up spacing.** LU.b asks that every part of N+Activ in the substrate lie within 20 um of a
substrate tie, and LU.a the same of P+Activ in an NWell and a tie in that well. The kit's deck flags
an active area only when no part of it is within 20 um of a tie, so it does not see the middle of a
long group with ties only at its ends. ``layout/draw.py`` measures every part of every active area
against the ties of its substrate or well, both layout scripts stop on a miss, and
``tests/test_latchup.py`` checks the measure on made-up layouts. Twelve sink units in a row reach
22.88 um, so the sink group has a tie between its halves. On the layout of commit 42fd4c1 no part of
N+Activ in ota1 is more than 13.27 um from a tie. A floorplan with one row fewer also needed a middle
tie, and added 9 % of wiring and 37 fF on cmfb.

The planted fault ``tests/faults/ota1_dummy_gate.patch`` ties the input pair's dummy gates to inp, a
slip in the script's dummy entry. LVS reports the extra PMOS on inp.

SAR comparator layout
---------------------

``layout/sar_comparator.py`` draws the comparator with the primitives that it shares with
``layout/ota1.py`` in ``layout/draw.py``, and ``make layout`` writes
``build/layout/sar_comparator.gds``. The input pair is a common centroid of 2 um units over two rows
(dABBAd over dBAABd), each load resistor is four rppd segments interleaved dABBAABBAd with shorted
dummy segments, the trim sources and steering stand beside the pair, and the StrongARM latch, its
reset and the output latch are mirrored about the clock columns on the cell's axis. DRC finds no
error and LVS matches 54 devices and 12 ports. The cell is 75.5 um by 202.4 um
(doc/sar_comparator_layout.png). signoff/sar_comparator.toml holds the trimmed offset on the
extraction, ten samples at every corner.

**Drawn latch too slow for the trim read.** The trim bench reads each decision 4 ns after the clock,
and the output latch holds the previous decision until set or clear rises. In the first drawing the
trim search at slow found the code-8 trip near +11 mV and all ten slow samples lost their trip
point. Mirroring the right half and moving the clock columns onto the axis made the clock couplings
equal within 0.06 fF, but the trip rose to +10 to +20 mV (trim1_slow). At ss, 27 C and 1.2 V with
10 mV in, set rises 3.05 ns after the clock in the extraction against 1.00 ns in the schematic, and
out 4.62 against 1.30 ns: set and clear carry 46 fF of wiring, 30 fF of it to the shields and
substrate, and q and q_b 31 to 35 fF. Both netlists decide correctly given 31 ns, and their DC
preamplifier outputs agree within 0.3 mV. The third drawing, with the reset row beside the latch,
meets 4 mV at tt (1.19 mV worst of 10, trim3_tt) and fast (1.97 mV, trim3_fast), but 9 of 10 slow
samples still lose their trip point (trim3_slow; ``signoff sim signoff/sar_comparator.toml
comparator_trim --corner X``). Doubling the track pitch cut set and clear only to 41 fF, and shields
around the input and preamplifier pairs alone cut them to 34 and 37 fF but left the two totals 3 fF
apart, and neither was kept. The latch needs its set, clear, q and q_b wiring near the schematic's, so
zoom_adc keeps simulating the comparator's schematic, and both are on the pending list.

Mismatch and crossings
----------------------

Mismatch rows run their samples with signoff's fixed seeds (sample n has ``.option seed=n``). The
block benches that CI does not run, the corner crossings and the trimmed converter live in
benches/extra.toml, which includes the project configuration and adds three corners.

==========  ===========  ======  ===========  ========
Corner      Transistors  Supply  Temperature  Passives
==========  ===========  ======  ===========  ========
slow        ss           1.08 V  -40 C        wcs
hot_low     ff           1.08 V  85 C         bcs
slow_bcs    ss           1.08 V  -40 C        bcs
fast_wcs    ff           1.32 V  85 C         wcs
==========  ===========  ======  ===========  ========

The slow and cold crossing is the locked slow corner. ``make crossings`` runs the shortest bench of
each block at the four corners and writes runs/crossings.txt, with each command above its output. In
run F (commit 80e0d08) every block worked at every crossing and every row held. The smallest margin
was ota1's gain with its outputs 300 mV apart at hot_low, 56.8 dB against 50, where fast devices at
1.08 V leave the output stack the least room.

**Trim code kept across corners.** comparator_trim searches the code at 27 C and 1.2 V and reads the
kept code at the corner. The project row comparator_offset_trimmed_corners holds it on 10 samples at
slow and fast: 1.41 and 2.06 mV worst (trim_slow, trim_fast).

**OTA outputs at the rails in the offset bench.** Two of 30 ota1_offset samples ended with y1 at 742
and 794 mV, because nothing reset Cint1 from the operating point. The bench resets the virtual
grounds and outputs for the first 3 us, as the converter does.

**A quantiser offset is not an input offset.** In the ideal loop an offset Vq at w moves y2 by Vq / 2
and leaves y1 and the bits unchanged once the loop has settled, so only the transient after a reset
and the second integrator's range see it.

Controller
----------

rtl/zoom_controller.sv runs in the converter through d_cosim. Its comparator and quantiser clocks
pass through zoom_clock_gate, a latch open while clk16 is high and an AND with the inverted clk16,
so each gated clock is the low half of clk16 in the slots whose enable is set. In the flow that
module is replaced by sg13g2_lgcp_1 clocked by a sg13g2_nor2b_1 of clk16 and rst_n
(flow/controller/clock_gate_cells.v), which the timer holds to a clock-gating check.

benches/controller_tb.sv drives the controller with phase-locked clocks, a comparator model that
decides 3 ns after each cmp_clk edge whether the input held at the end of the last track lies at or
above the trial, and a quantiser model that returns a listed bit. A cycle-level reference gives
every expected output, and every output is compared in each half slot of 406 cycles (80,013
checks).

==========================  ==================================================================
Check                       What is compared
==========================  ==================================================================
Slot sequence               track_req in the second half of s7, integ_req from the middle of
                            s5 to the middle of s7, cmp_clk in the second half of s0 to s4,
                            q_clk in the second half of s3, one rising edge a cycle of each
                            request and of q_clk, five of cmp_clk
SAR register                trial against the bits decided so far, then k, for every code,
                            inputs on the 31 code edges, below 0 and above 32
Zoom levels                 level at s5 against k - M and k + 1 + M clipped to 0 and 32, every
                            code with both bits at M = 1, 2, 3 and pin code 00 (as M = 1)
Thermometer word            therm against level in every half slot, every level 0 to 32 seen
Over-range                  15 clipped outward decisions give no OVR, the 16th raises it and a
                            500 ns int_rst pulse, a run of 36 gives a second pulse at 32, OVR
                            falls at the first decision that is not clipped
Zoom pin while running      m moved in s6, 12 times, and level never changes away from s5
Reset                       all 56 output bits read for X or Z with rst_n low and the clocks
                            stopped, after release, and after a reset with the clocks running
Release                     rst_n falls in s3 of a running cycle and rises 2 ns after each of
                            the 16 half-slot edges of the next, and rises twice with the clocks
                            stopped; every VALID rise and int_rst fall before the end of the
                            first track after a release is counted (untracked_events), the
                            first track must end within two cycles of the first clk2 edge, and
                            the first word must carry the code of the input held by that track
==========================  ==================================================================

Seven edits of the RTL (both clip comparisons off by one, OVR after 15 and after 17, pin code 00 as
M = 0, q_clk a slot late, one SAR decision dropped) each gave 146 to 9,279 failures. The planted
fault tests/faults/ovr_count_late.patch is the late over-range count (146 failures).

flow/controller/run.py runs the stock flow (platform ihp-sg13g2, sg13g2_stdcell) with
flow/controller/config.mk and times 6_final.odb in one openroad session a corner, with that
corner's Liberty, the flow's SDC and OpenRCX parasitics. The route violations are the entries of
5_route_drc.rpt, which must exist.

==========================  ==================================================================
Setting                     Value
==========================  ==================================================================
Corners                     sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C
Floorplan                   CORE_UTILIZATION = 35, PLACE_DENSITY = 0.6
Clock tree                  CTS_CLUSTER_SIZE = 8, CTS_BUF_DISTANCE = 100
Tracks                      0.48 um in x and 0.42 um in y on Metal1 to Metal5
Fill                        sg13g2_fill_1 and sg13g2_fill_2, no decap cells
Repair                      HOLD_SLACK_MARGIN = 0.1, SETUP_SLACK_MARGIN = 0.1
Seed and threads            OR_SEED = 7, NUM_CORES from the environment (2 by default)
==========================  ==================================================================

The SDC sets clk16 at 62.5 ns and clk2 at 500 ns with a 5 % derate early and late. cmp and qbit
arrive 1 to 15 ns after the falling clk16 edge, m and rst_n 0.5 to 5 ns after the rising edge, and
every other output must settle within 20 ns. cmp_clk and q_clk are clocks to the comparators and are
timed only up to the gating check. The routed controller has 338 cells on a 140 um square die
(run V).

**Unknown gated clocks after reset.** The library's gating latch alone, clocked by the inverted
clk16, never opened before the first edge, and the reset test found 4 unknown bits. The gate's clock
is the NOR of clk16 and the inverted rst_n, which holds the latch open in reset.

**Words before the first sample after reset.** After a release the slot counter rested in s7 with
last_slot low, so the first cycle had no TRACK. Its SAR still converted whatever charge the array
held, K and LEVEL were registered with VALID at s5, and both integrators integrated that cycle,
because int_rst fell with rst_n. The converter decks released reset at 300 ns and read their rows
from 1 us, after that word, and the controller bench compared the first cycle's word with a
comparator model that read its input directly. With the release rows in place (commit 3f04316) the
controller of commit 13a5ee2 gave 40 untracked events over the bench's 18 releases and 31 failed
checks, and a 3.6 us copy of the converter deck read one untracked word at tt, slow and fast
(short_old_*). Its stale code 16 lay 0.50 LSB from the input there, so the coarse row alone would
not have shown it. Three mends were tried in the bench.

- A flag set by the end of the first track, gating the s5 registers and holding int_rst, left a
  release in half slot 2 with a first word of code 24 against 22. The edge detector, reset low,
  took clk2 already high at the first mid-slot as a rising edge and aligned the slots one slot late.
- The same flag with the detector reset high, so that clk2 counts as high until it has been seen
  low, left a release in half slot 0 with a first word of code 16 against 2. The free-running
  counter reached s7 before the real clk2 edge, tracked there, and the alignment then skipped s0.
- Both, with the counter resting in s7 until it is aligned, gave no untracked event and no failure.
  This is the mend. The first sample is taken at most two cycles after the first clk2 edge that
  follows the release, so the converter decks now release reset 2 ns after the clock edge at 1 us
  and take their first sample at 2 us. The 3.6 us copy read no untracked word at any corner
  (short_new_*), and the rows of the 100-cycle runs are those of run V. The model, which
  instantiates the controller and releases its reset at 300 ns, wrote the same records bit for bit
  over 2000 free-running cycles of tests/cases/model_parameters_typical.json with either controller.

**Latch borrowing hid the slack.** A gate built of a resettable latch open in the high phase borrowed
0.5 ns at each latch, and OpenSTA reported a setup slack of 0. Moving the enables to the falling edge
dropped the first comparator clock after reset (66 failures). The library's gating cell keeps the
rising-edge enables and is timed as a gating check.

Characterisation
----------------

The real-number model takes its parameters from ``zoomadc/characterise.py``, which every model bench
calls with the header and netlist that signoff gives it, so each parameter comes from ngspice runs at
the bench's own corner and mismatch sample. ``signoff sim benches/extra.toml characterise --corner
C`` runs it alone. Its decks run one after the other in the run folder, each on one thread.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Deck
     - Circuit and stimulus
     - Parameters
   * - integrators
     - ota1 with lumped 2 pF arrays, integrator2 and the quantiser with its clock, with the
       netlists' wire loads, clocked for 16 cycles from a 3 us reset. The bottom plates step 80 mV
       apart in the hold of cycle 14. AC and noise follow in INTEG with 1 Gohm holds at the
       transient's levels.
     - offsets at the end of INTEG, settling of the y1 and y2 steps, DC gains at 10 Hz, ota1's loop
       crossover and input noise, Cint1, Cint2, Cs2, and y1 at the end of HOLD against y1 at the end
       of the INTEG before it
   * - sampling
     - the positive zoom array with its bootstrap switch in TRACK, an rppd and an rhigh resistor
     - sampled noise variance, the poly resistors' noise check
   * - capacitors
     - the cap_cmim units of both zoom arrays and of the SAR CDAC as drawn at the sample
     - 32 unit capacitances a side, the SAR weights a side
   * - comparator
     - the production trim search of benches/comparator_trim.py, then the kept code at the corner
     - offsets before and after trim
   * - quantizer, quantizer weight
     - benches/quantizer_offset.sp, and the same quantiser bisected in y2 with y1 at 0.1 V,
       clocked 252.75 ns after INTEG as in the converter
     - trip point in w, and the weight of y2 in w
   * - phases
     - clock_phases fed through logic_buffer as in the converter
     - the INTEG width where integ crosses the summing switch's turn-off level (VCMX plus the
       threshold of an 8 um switch at VCMX)

The offsets are the differential input of each OTA with its output at zero, with the sign of the
ota1_offset bench. The settling time constant is (t99 - t90) / ln 10 of each step. The noise of
ota1 is read as the short-circuit output current with its ports on sources, referred to the input,
and fitted with S = W + K / f from 1 kHz to 3 MHz. The sampled noise is the .noise variance of the top
plate against the mean of the bottom plates, doubled for the two arrays. These three noise figures
are .noise estimates of a clocked circuit and are labelled so in the result. The reference levels
come from spice/references.param, which the decks include and the characterisation reads, and the
kit's cap_cmim, rppd and rhigh mismatch models supply every capacitor and resistor draw.

Nominal parameters at tt, ``signoff sim benches/extra.toml characterise`` (char_final_tt, and
char_final_slow and char_final_fast for the three keys of the last rows):

===============================  =============================================
Parameter                        Value
===============================  =============================================
ota1_tau_s, ota2_tau_s           9.59 ns, 4.94 ns
ota1_unity_hz                    16.19 MHz
ota1_gain, ota2_gain             5945, 399.8
ota1 white, flicker at 10 kHz    17.84 nV/rtHz, 74.34 nV/rtHz
weight_y2 (tt / slow / fast)     2.000783 / 1.999999 / 2.000783
integ_width_s                    123.46 / 122.46 / 123.93 ns
hold_y1_gain, hold_y1_offset_v   1.000004, -9.3 uV / 1.000006, -5.7 uV / 0.999989, -14.7 uV
===============================  =============================================

One characterisation takes about 52 s of ngspice CPU at tt and 66 to 68 s at slow and fast with
the machine loaded (integrators 29 s, comparator search 14 s, the rest 2 to 3 s each at tt).

**Stand-in loads.** The decks and the ota1 benches loaded y1 and y2 with fixed 0.30 and 0.60 pF to VCM
in every phase, where the modulator connects its quantiser units and Cs2 only in some, so tau2 read
12.0 ns where the circuit gives 4.9 ns, unity1 13.95 MHz where it gives 16.2 MHz, and the OTA white
noise per cycle 16 % low (char_before_tt, char_final_tt). ota2_loop had the same stand-in and startup
a fixed quantiser load. Every one of them now holds the netlist's quantiser with its clock, and the
ota1 benches have integrator1's 8 um summing switches and wire loads. ota1's HOLD crossover at slow
rose from 50.9 to 79.4 MHz, and ota1_phase_margin there fell from 87.0 to 79.1 degrees (ota1_loop_after_slow).

**Quantiser weight 1.983 at slow.** The first weight deck clocked the quantiser 40 ns after INTEG, and
at slow the y2 units had not settled through their transmission gate near mid-rail (char_after_slow).
The deck clocks it 252.75 ns after INTEG, as the converter does, and reads 1.999999 (char_final_slow).

**y1 in HOLD not reproduced.** The deck gives y1's change from the end of INTEG to the end of HOLD
as -15 uV at fast, where the fast converter record of run I showed 0.38 mV between one INTEG and the
next. Its arrays are lumped and their bottom plates stand still in HOLD, so none of the excursions of
the converter's floating top plates couple through the open summing switches. That was not tested.

**Reset switches on in the AC runs.** The first gain read 0.7, because an AC operating point takes a
pwl source at its time-zero value, where the reset was on. The deck alters the reset sources first.

**AC operating points.** With only the 1 Gohm holds, Newton, gmin and source stepping failed for the
first AC run of each amplifier and ngspice fell back to its transient continuation. The deck accepts
that fallback after its transient and nowhere else, because the circuit holds no latch.

**Noise with loaded outputs.** 10 kohm loads on ota1's outputs left the noise analysis with no
operating point. The outputs stay on their port sources and the noise is read as their current, and
the noise analysis follows a ``save all``.

**Poly resistor noise.** The sampling deck stops the characterisation unless an rppd and an rhigh
resistor each make 4kTR within 20 % in .noise. Both read 1.000 at tt.

**Reference through a parameter.** ngspice evaluates ``{vcmx_level}`` set to 0.3 as 0.29999999999999993,
which moved two quantizer_offset samples by one bisection step (4.004 to 4.043 mV worst, qoff_tt).
That is accepted as numerical noise.

**New mismatch draws.** ngspice draws in instance order, so the added quantiser gave every ota1_offset
sample new values (3.04 to 2.37 mV worst, offset_after_tt). The characterisation deck places its
instances in the bench's order.

Model
-----

rtl/zoom_adc_model.sv is a real-number model of the converter around the unchanged controller RTL.
At the fall of TRACK the input u is sampled with its noise, at each comparator clock the SAR decides
on the controller's trial word through both CDAC arrays and the trimmed comparator offset, and at
the quantiser clock the quantiser decides on w. At the end of INTEG both integrators take that
cycle's charge with the thermometer word that the controller holds through INTEG:

.. math::

   Q[n] = \sum_i C_{p,i} (V_{CM} + u_e/2 - V_{p,i}) - \sum_i C_{n,i} (V_{CM} - u_e/2 - V_{n,i}),
   \quad u_e = u[n] + V_{os,1}

   y_1^\infty = \frac{C_{int1} (1 + 1/A_1)\, y_1[n] + Q[n]}{C_{int1} + (C_{s1} + C_{int1})/A_1},
   \quad y_1[n+1] = y_1[n] + (1 - e^{-t_{int}/\tau_1}) (y_1^\infty - y_1[n])

   y_2^\infty = \frac{C_{int2} (1 + 1/A_2)\, y_2[n] + C_{s2} (g_h y_1[n] + o_h + V_{os,2})}{C_{int2} + (C_{s2} + C_{int2})/A_2},
   \quad y_2[n+1] = y_2[n] + (1 - e^{-t_{int}/\tau_2}) (y_2^\infty - y_2[n])

The bit is the sign of w[n] = y1[n] + k2 y2[n] - Vos,q. g_h and o_h carry y1 from the end of INTEG
to the end of HOLD, where Cs2 samples it. An OVR reset clears both integrators at the end of that
cycle's INTEG. The output word is the level, and spectra are taken of (level - 16) x 52.5 mV.

Every parameter comes from characterise() at the run's corner and mismatch sample, and the model
stops if one is missing or given twice.

=============================  ===================================================
Model parameter                characterise() key
=============================  ===================================================
Cp,i, Cn,i                     cs1_p_f, cs1_n_f (32 units each)
Cint1, Cs2, Cint2              cint1_f, cs2_f, cint2_f
A1, A2, Vos,1, Vos,2           ota1_gain, ota2_gain, ota1_offset_v, ota2_offset_v
tau1, tau2, t_int              ota1_tau_s, ota2_tau_s, integ_width_s
g_h, o_h, k2                   hold_y1_gain, hold_y1_offset_v, weight_y2
VREFP, VREFN, VCM              vrefp_v, vrefn_v, vcm_v
SAR units and dummy            sar_weights_p, sar_weights_n
comparator offset, Vos,q       comparator_offset_v (trimmed, at the corner), quantizer_offset_v
noise                          sampling_noise_v2, ota1_white_v_rthz, ota1_flicker_v_rthz_10k,
                               ota1_unity_hz
=============================  ===================================================

Noise is added to u once a cycle from one seeded xorshift generator, drawn in a fixed order, so that a
run with one source off keeps the others' sequences. Each figure is a .noise estimate, because
ngspice has no periodic noise analysis and its devices are silent in transient.

==========================  ==================================================================
Source                      Per-cycle value in the model
==========================  ==================================================================
kT/C sampling               Gaussian, variance sampling_noise_v2
ota1 white                  Gaussian, variance e_w^2 (pi/2) f_cl, folded from the closed-loop
                            bandwidth f_cl (ota1_unity_hz)
ota1 flicker                nine first-order sources two a decade from 100 Hz to 1 MHz, each of
                            variance K ln(sqrt(10)), for a density K/f with K = e_f^2 x 10 kHz
==========================  ==================================================================

The flicker noise reaches the input with a gain near 1, because the top plates are reset to VCMX
every cycle. The model is built with Verilator at -O1 and writes binary rows, and a 2^20-cycle record
takes about 4.5 s of CPU. model_dr averages the noise and tone powers of ten records a sample, whose
seeds are the crc32 of the corner, the sample and the record, and prints the tone level in dBFS beside
dr_db.

The converter bench replays its own transistor run in the model three ways. The held replay drives
the recorded inputs, codes and bits from the recorded start, and its y1 swing is the locked figure
swing_error_pct. The free replay keeps only the inputs, and free_code_mismatches counts its SAR codes
that differ. The step replay loads the transistors' y1 and y2 at every sampling instant and lets the
model take one cycle. step_y1_error_pct and step_y2_error_pct are the rms difference of the model's and
the transistors' steps over the rms step, and step_sign_mismatches counts cycles whose w, formed by
the model's quantiser from that loaded state, lies more than 5 mV beyond the trip point on the side
opposite the recorded bit.

**Tone bins scaled twice.** The first model_dr runs read about 1 dB low, because the excluded tone
bins were scaled back to the whole band twice. One function, spectrum.inband_powers, now gives the
noise and the tone power for every model bench.

**Replayed y2 drifts.** With the bits held the loop no longer corrects a constant error e, which y1
integrates once and y2 twice, a y2 error of a1 a2 e n^2 / 2 after n cycles. At tt the replayed y1 fell
behind by 40 uV a cycle (79 uV at the input) and y2 was 45 % off. An alignment of ota1's offset to the
y1 drift brought tt to 1.6 %, but missed at fast (52.8 %) and flipped 9 and 30 signs at slow and fast
(runs I and J), and every further mend fitted constants to the judged record. The step replay starts
every cycle from the transistors' state, so no difference accumulates. On the tt converter record
of run N it gives 0.48 % for y1, 0.87 % for y2 and no flipped sign, where Cs2 halved gives 50.4 %
for y2 and w = y1 gives 7 flipped signs (``make model-slips``, runs/model_slips.txt). The open-loop
figures are still printed.

**Scale not pinned.** FULL_SCALE_POWER = 0.8 ** 2, 3 dB optimistic, and a kT/C sigma of
sqrt(2 x sampling_noise_v2) each passed every model test. tests/test_model.py runs the ideal model
with sampling_noise_v2 = 1e-6 through settings_from over four records and requires the in-band noise
within 25 % of sigma^2 x 1e-4 and dr_db within 1 dB of 95.05 dB. Each slip, applied to a copy of the
tree, fails that test (97.89 dB, and 2.0e-10 against 1.0e-10 V^2). The ideal run is also compared
with the test's reference loop cycle by cycle.

**A sample on a code edge.** The first cycle-by-cycle test started its tone at phase 0, so a sample
fell at -5e-18 V, where rounding alone chose code 16 in the model and 15 in the reference loop, and
the loops parted from cycle 198. The tone starts at 0.1 rad.

**Corners compared through the same records.** model_dr ran one record a sample with the same seeds at
every corner, and one record's in-band noise spreads by about 1.3 dB, with a tail of low records.
Ten records with seeds from the corner and sample spread by 0.25 dB between groups (``make
model-dr-spread``, runs/model_dr_spread.txt, 60 records of fast sample 1: singles 108.67 to 114.57
dB, all 60 at 111.00 dB).

**Tone level below its amplitude.** The -60 dBFS tone reads -60.2 to -61.1 dBFS in model_dr, because
zero input is a coarse code edge. When the code toggles between 15 and 16 with the input's sign, y1's
mean moves with the bit density, and that step reaches the output only first-order shaped.
