Design notes
============

Each entry is a design failure met while building the first cut, with its cause and its fix. All
runs are schematic runs of ngspice 45 through ``signoff sim`` at the corner named.

Converter and controller
------------------------

**Controller outputs lost above bit 31.** The first wrapper had one 56-bit output vector, and the
converter deck stopped at the first transient step. The Icarus shim of d_cosim reads only the first
32-bit word of a port and computes its bit mask with a 32-bit shift, so a change above bit 23 of a
wider port never clears and the shim loops. The wrapper now has one input vector and two output
vectors (24 control bits and the 32-bit thermometer word).

**A slot lost in the controller.** In a 12 us run at tt the cycle starting at 4 us strobed its code
one slot early, and the sample taken there came out 1.37 LSB from its code centre. The input bridges
had two thresholds (0.4 and 0.6 of VDDD), and a clock edge with an analog time point between them
reached Icarus as 0 to x to 1, which Verilog counts as two rising edges. The bridges now have a
single threshold at half of VDDD.

**No operating point for the whole converter.** With every clocked array floating between open
switches, gmin and source stepping and the transient operating point all failed at tt. The
converter deck now ramps supplies, references and bias from zero in 100 ns and starts the transient
with ``uic``, as a power-up does. Reset is released at 300 ns and the input starts at 1 us.

**Converter run time.** A 4 us run took 8 minutes, which would put the 100-cycle deck near
100 minutes. XSPICE lowers trtol to 1 whenever a code model is present, and the 0.5 ns print step
also capped the time step. The deck now sets ``xtrtol=7`` (the analog default) and a 5 ns maximum
step, and a whole 100-cycle run takes about 30 minutes at each corner with eight runs sharing the
machine (28 to 30 minutes for the tt, slow and fast runs made together). The 10-minute aim at slow
is missed by a factor of three. ``make time-converter`` records the slow run in
runs/converter_time.txt; its last run stopped at 22.78 us after 757 s (see below). Matrix loading of the PSP devices takes nine tenths of that time, at about 6 ms for each
Newton iteration of the 830 transistors.

**Time step too small at the start of TRACK.** The converter stopped now and then with a time step
too small a few nanoseconds after the rails were released, near the end of the equaliser pulse: at
8.97 us at tt with Gear and KLU, at 18.97 us at slow, at 4.47 us at tt with reltol = 2e-3, and at
48.47 us at tt with the trapezoidal rule (each time at node inp or unrecorded). Raising itl4 to 50
changed nothing, and that run stopped at the same instant. The arrays, rails and top plates float
between open switches in that gap. A 1 Tohm shunt from every node to ground (``rshunt=1e12``, 1 pA/V,
which moves a floating 62.5 fF plate by less than a microvolt in a cycle) let the same tt run finish,
and the deck keeps it. It does not cure the failure. With the shunt the slow run stopped at 22.78 us,
1 ns after the last comparator clock of a cycle, and the fast run at 16.97 us (11.97 us with the input
inverted) at node inp about 3.5 ns after the TRACK request, while the same deck without the shunt had run to
the end at slow and fast. With the shunt, Gear, a 1 aF node capacitance (cshunt) and trapezoidal
damping (xmu = 0.3) were each tried at slow, and each stopped earlier (at 3.47, 7.47 and 0.05 us). The runs repeat exactly, so each stop is known in advance, and the rows
without a figure there are listed as open. One candidate cause, not yet tested: the bootstrap switch
holds its bottom plate to ground for about 0.3 ns after its gate starts to rise, so the input device
conducts from the input to ground through the 500 ohm source, and node inp sees a steep, nearly
unloaded kick each cycle. Twelve-microsecond runs at tt set the integration method: Gear with SPARSE at
reltol = 1e-3 took 568 s, Gear at reltol = 1e-4 took 936 s (KLU) and 1038 s (SPARSE), and the
trapezoidal rule with SPARSE at reltol = 1e-3 took 383 s, with power within 0.1 % of the Gear run and
20 of 21 codes equal (the one that differs is the first sample, 1.3 mV from a code edge). The deck
uses the last.

**Start-up figure.** The row reads the output common mode of both integrators 20 us after the ramp,
at the end of TRACK, when both have settled: 4.9 mV at tt, 11.2 mV at slow and 3.5 mV at fast
(``signoff sim`` of startup at each corner). Over the cycle that follows, the charge transfer kicks
the first integrator's common mode by 50 mV at tt, 91 mV at slow and 78 mV at fast for a few
nanoseconds before the common-mode loop pulls it back; the bench prints that as cm_kick_mv. The
kick eats into ota1's output range at slow, which is 0.5 to 0.78 V a side.

OTAs and bias
-------------

**Plain folded cascode short of gain.** sg13_lv NMOS reaches only a gm/gds of 20 to 35 at 0.2 to
0.4 V, even at 2 to 8 um length, so the NMOS side held the gain near 55 dB. ota1 now has gain-boosted
NMOS cascodes and reaches 75 dB. The folding nodes then sit at the booster's gate-source voltage, so
the low end of the output range is about 0.5 V a side at slow.

**OTA1 short of range at the slow corner.** With the booster at 5 um / 1 um the folding nodes sat at
0.33 V at slow, and the gain fell where the integrator needs it most: held 300 mV apart and 90 mV below
the settled common mode (the kick at the start of INTEG at slow), the outputs gave 34 dB on a copy of
the ota1_ac deck. The low side ran out because the booster output had to climb toward VDDA to keep a
triode cascode carrying its current. The booster is now 10 um / 1 um, which lowers the folding nodes to
0.29 V at slow, and the cascodes are twice as wide, so the same low output needs less boost. The same
case then gives 70.0 dB. A wider booster (15 um to 40 um) reached 75 dB there, but lowered the folding
nodes to 0.07 to 0.12 V at fast, where the sinks left saturation and the output common mode rose by 20
to 100 mV. ota1_ac prints the gain with the outputs held 300 mV apart either way round
(dc_gain_swing_db), held at 50 dB by the project row ota1_swing_gain: 74.5 dB at tt, 72.3 dB at slow
and 71.0 dB at fast (``signoff sim`` of ota1_ac at each corner, schematic). The common-mode error of
that bench is 2.0 mV at tt, 6.0 mV at slow and 12.4 mV at fast, and the startup row reads 1.4, 9.2 and
12.7 mV.

**Operating point with all phases low.** The CMFB refresh capacitors and Cs2 floated between open
switches. The OTA benches start in HOLD, where every plate is tied.

**Output common mode 40 to 50 mV off.** Gate tunnelling of the CMFB-controlled sinks (about 5 nA)
flowed through the 50 fF refresh capacitor's equivalent 10 Mohm. The refresh capacitor now equals
the 200 fF sense capacitor and the controlled device carries a fifth of the sink current.

**Common mode 19 mV off after shortening the controlled sink.** At 1 um it no longer matched the 2 um
vbn diode. It has the diode's length and current density again.

**Sinks 7 % above the PMOS sources.** vbn's PMOS mirror sat at 0.93 V source-drain against 0.22 V in
the amplifiers. That mirror is now cascoded by vbpc.

**Phase levels of the loop bench set to 0 V.** The supply value was read before any plot existed, so
every phase ``alter`` wrote 0 V and both CMFB gates were half on. The level is read from the
transient's plot.

**Margins taken in the wrong phase.** AC operating points with the virtual grounds held only by
1 Gohm failed and fell back to a transient operating point in HOLD, giving 143 degrees at slow.
The decks set ``rshunt=1e12``, three decades weaker than the holds, and alter the pulse sources
together with their DC values.

**Loop cut.** Cint1 lies inside the OTA cell between inn and outp, so no node outside the cell
carries the loop alone and an injection cut cannot be placed. ota1_loop and ota2_loop drive the
virtual grounds and outputs (or the CMFB node and outputs) from port sources, take the 2 x 2
admittance matrix, and form the return ratio of its non-reciprocal part,
T = -Y12 (Y21 - Y12) / (Y11 Y22 - Y12^2), whose 1 + T has the closed-loop poles. The plain product
-Y12 Y21 / (Y11 Y22) includes the feedforward zero through Cint near 11 MHz and reads about 50
degrees; the monotonic 83 ns settling of a 20 mV step supports the return-ratio figure.

**Gain against a transient.** ota1_ac gives 75.31 dB at tt (10 Hz). A transient of the same network
with a 40 mV differential step on the array bottom plates gives a 19.54 mV output change against a
3.38 uV change of the virtual-ground error, 75.2 dB.

SAR
---

**Trim sources starved at 1.08 V.** NMOS steering switches with the gate at VDDA could not pass the
trim current at -40 C, and the offset moved by 4 to 5 mV between the trim conditions and the slow
corner. PMOS steering switches with the gate at ground keep the source drains near 0.6 V.

**Preamplifier tail out of saturation at slow.** A 2 um / 1 um bias mirror let the gain fall from 6.9
to 4 at 1.08 V. The mirror and tail are now 4 um / 0.5 um; the gain stays between 5.5 and 7.

**Offset at the trim's zero code.** Trim sources drawn as single devices of different widths gave
more current per width in the narrow ones, leaving about 1 mV at code 8. Each source is now built of
1 um fingers with one steering finger a unit, and the residual is below the 0.1 mV resolution of the
bisection.

**Decisions that moved with the time step.** The operating point left the output latch balanced.
The trim bench presets the previous decision low with ``.ic`` and keeps reltol at 1e-4.

**Unresolved decisions at slow.** A decision a few microvolts from the trip point had not resolved
3.5 ns after the clock edge. Such a decision is repeated over the SAR's whole 31 ns evaluation.

**ngspice reset restores the deck's temperature.** The first corner runs of the trim bench were
silently measured at 27 C. The bench sets the temperature after each reset and checks the analysis
temperature and supply in the log.

**Bootstrap start-up at slow.** A PMOS tied to the top plate overpowered the start-up pull-down
behind its new cascode, so the gate never boosted. The pull-down is now 1.5 um and the PMOS
0.3 um / 0.3 um.

**Bootstrap oxide stress up to 1.63 V.** The top switch's control node rode above VDDA at turn-off,
charge sharing pulled the bottom plate 0.4 V below ground at the start of TRACK, and a first fix for
that lifted the top plate ahead of the gate. The control node's pull-down now sits behind a cascode
at VDDA, and the bottom-plate pull-down is released about 0.3 ns late, so the worst figure on the
SAR bench is 1.28 V at tt and 1.39 V at fast.

Clocks, arrays and quantiser
----------------------------

**zoom_dac charge read by a current integral.** A ``meas integ`` of the virtual-ground current moved
from +0.1 % to -1 % with the step limit, because the switching spikes were integrated from sparse
points. The bench feeds the current into a 1 pF charge meter, and the error is now -0.003 % at tt.

**Rails 0.35 V apart after equalising at slow.** A steering PMOS near mid-rail has only about 0.5 V
of gate drive at -40 C. The equaliser is now 4u/8u and the steering PMOS 1u, leaving 0.25 V at slow,
0.08 V at tt and 0.01 V at fast. The rest is a limit of single-device steering.

**TRACK shortened by a late trk.** trk was a delayed copy of ptop and rose 1 ns late. It is now the
NOR of the early ptop node and a delayed ptop, so only its fall is delayed; TRACK loses 5.3 ns at tt
and 7.0 ns at slow.

**clock_phases operating point at slow.** The Newton solve and both stepping methods fail, and the
failure comes and goes with small sizing changes. Its own bench uses ``.option noopiter``. The
converter and start-up decks have no operating point at all (see above).

**Quantiser operating point and time step.** With integ low at t = 0 the summing plates float, and an
integ edge stopped the run with a time step too small. The quantiser bench holds integ high for the
first 20 ns and uses a 1 ns maximum step.

**Quantiser latch balanced at w = 0.** From a symmetric start at fast the latch stayed balanced until
the next clock and its set-reset latch drew 140 uA. The converter meets the case only at start-up.

**Quantiser reset level at slow.** A 100 kohm rhigh put the top plates at 0.37 V, leaving 0.16 V
across the preamplifier tail. A 28 um resistor gives 0.28 V at slow and 0.25 V of tail headroom.

OTA1 layout
-----------

ota1 is drawn by ``layout/ota1.py`` from the kit's PCells (library SG13_dev), and ``make layout``
writes it to ``build/layout/ota1.gds``. The script reads every size from ``spice/ota1.spice``. The
floorplan table at its top gives only the rows, the order of each row's units and the taps, so a new
size in the schematic is redrawn by ``make layout`` alone. The script stops when a schematic device
is not placed exactly once, when a device does not split into the table's units, when a finger is
under 0.3 um or off the 10 nm grid, and when a bulk is not the well or substrate of its row.
``make layout-png`` renders ``doc/ota1_layout.png``.

=====  =========  ==================================================================================
Row    Well       Contents, with the order of the units
=====  =========  ==================================================================================
1      substrate  Cint1 (XC1, XC2), two 51.59 um squares side by side
2      VDDA       tail source XM3 (2 units), sources XM4 and XM5 (ABBAABBA), cascodes XM6 and XM7
                  (ABBA), booster loads XM12 and XM13, the PMOS halves of the CMFB switches
3, 4   tail       input pair XM1 and XM2, a 2 x 4 common centroid of 16 um units in two fingers
                  (dABBAd over dBAABd), the dummies d shorted to tail
5      substrate  cascodes XM8 and XM9 (ABBA), boosters XM10 and XM11, the NMOS CMFB switches, the
                  CMFB capacitors XC3 to XC6
6      substrate  sinks XM14 and XM15 (ABBAABBAABBA), CMFB sinks XM16 and XM17 (ABBA)
=====  =========  ==================================================================================

Each transistor unit has a poly gate bar above its active area and two Metal2 bands below it, one
for each side of its fingers. Each terminal goes down on a Metal3 stub to its net's Metal4 track in
the channel under the row, and a net with tracks in several channels is joined by a Metal5 column
at the left edge. A MIM top plate is led out on TopMetal1 to a TopVia1 below the plate, and its
bottom plate on Metal5. In each channel the tracks of the inn half of the differential path (inn,
fold_p, boost_p, source_p, outp and the p-side refresh nets) come first and those of the inp half
last, with the shared nets between them, and the two tracks of a pair are drawn to the same length.
Every net is labelled on its first Metal4 track. vbnc reaches no device, because the NMOS cascodes
are gain-boosted, and is a labelled Metal4 stub.

The figures below are from ``signoff run signoff/ota1.toml`` on the extracted netlist
(parasitics "c"), at each locked corner, with the schematic that has the wider cascodes and boosters
for the full output swing (XM8 and XM9 at 20 um, XM10 and XM11 at 10 um).

=====================  ==========  =========  =========  =========
Figure                 Limit       tt         slow       fast
=====================  ==========  =========  =========  =========
ota1_dc_gain           50 dB min   75.49 dB   74.56 dB   71.56 dB
ota1_phase_margin      55 deg min  87.4 deg   87.0 deg   83.0 deg
ota1_cm_phase_margin   45 deg min  90.4 deg   91.1 deg   88.9 deg
=====================  ==========  =========  =========  =========

DRC finds no error, LVS matches 35 devices and 15 ports, the cell is 119.7 um by 156.1 um
(18684 um2) and the wiring adds 799 fF. The largest wiring loads are on outp and outn (138 and
145 fF) and on fold_p and fold_n (81 and 85 fF). The redraw for the new sizes took no change to the
script. ``signoff/zoom_adc.toml`` gives ota1 the same layout, so every bench there simulates this
extraction, and ``make layout`` must run first.

In the same run the ota1_loop bench reached one of its ac operating points at slow only through
ngspice's transient fallback after gmin and source stepping failed, which signoff notes. The run
before the new sizes met the same fallback twice at tt, and its figures agreed within 1 deg with
those of the first floorplan, where every operating point converged directly.

**Capacitor PCell that never returned.** The first script gave sizes that were already in um to a
formatter that scaled them again, so Cint1 was asked for as a 51,590,000 um square and the cmim
PCell spent minutes placing its vias. Sizes now go to the PCells as strings in um, such as
``'51.59u'``.

**Stubs off the 5 nm grid.** Stubs spread evenly across a unit's width landed on 1 nm positions,
and the kit's deck reported 774 off-grid shapes on Via2, Metal3, Via3 and Metal4. Unit widths are
now rounded to 10 nm and every stub and device origin to 5 nm, so the 0.19 um vias keep their size.

**Dummy mark taken by a device.** The first table marked dummies with D, which also names the
fourth device of a group of four switches, and XM24, XM25 and XM29 went unplaced. The script's own
check stopped it. Dummies are now marked d.

**Virtual grounds side by side.** The first floorplan sorted each channel's tracks by name, so inp
and inn ran next to each other in every channel, and the extraction of ``signoff run
signoff/ota1.toml --only drc,lvs,pex`` put 35.7 fF between them, with
78 fF on inp against 61 fF on inn. With the tracks ordered by half and the pairs drawn to equal
length, 14.6 fF is left between them, and inp and inn carry 68 and 63 fF.

**Latch-up spacing in a denser floorplan.** A four-row floorplan with the NMOS rows beside the input
pair's well failed LU.b twice, because the twelve sink units stood more than 20 um from a substrate
tie. A tap in the middle of the group cleared it. In ``signoff run signoff/ota1.toml --only
drc,lvs,pex`` that floorplan saved 6% of the area (17070 um2) but added 9% of wiring (858 fF, with
99 fF on cmfb against 62 fF), so the five-row floorplan above was kept.

The planted fault ``tests/faults/ota1_dummy_gate.patch`` ties the gates of the input pair's dummies
to inp, a slip in the dummy's entry of the script. The signoff faults check rebuilds the layout
with ``make layout`` and LVS reports the extra PMOS on inp.

Mismatch and crossings
----------------------

The mismatch rows run their samples with signoff's fixed seeds (sample n has ``.option seed=n``, and
``--seed k`` moves the draw to 10000 k + n). The block benches that CI does not run, the corner
crossings and the trimmed converter live in benches/extra.toml, which includes the project
configuration and adds three corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Passives
   * - slow (locked)
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - slow_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - fast_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs

The slow and cold crossing is the locked slow corner itself, so it is run as ``slow``.

The new project rows gave these figures (``signoff sim`` of each bench, run folders under
build/mism):

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - Corner, samples
     - Figure
     - Run
   * - comparator_offset_trimmed_corners (comparator_trim)
     - at most 4 mV
     - slow, 10
     - 1.41 mV worst (sample 3), untrimmed sigma 1.81 mV, codes 7 to 9
     - trim_slow
   * -
     -
     - fast, 10
     - 2.06 mV worst (sample 7), untrimmed sigma 2.79 mV, codes 7 to 10
     - trim_fast
   * - ota1_offset (ota1_offset)
     - at most 10 mV
     - tt, 30
     - -1.98 to +1.89 mV, sigma 1.08 mV, worst 1.98 mV (sample 29)
     - ooff2_tt30
   * - quantizer_offset (quantizer_offset)
     - at most 10 mV
     - tt, 30
     - -36.0 to +20.9 mV, sigma 12.2 mV, worst 36.0 mV (sample 11), not met
     - qoff_tt30
   * - sar_edge_error (sar_transfer)
     - at most 0.2 LSB
     - tt, slow, fast
     - 0.016, 0.203 and 0.016 LSB (edge 1 at each)
     - transfer_tt4, transfer_slow, transfer_fast

**Trim code kept across corners.** The comparator_trim bench searches the code at 27 C and 1.2 V and
reads the kept code at the corner's temperature and supply. The project row
comparator_offset_trimmed_corners runs that path at slow and fast on 10 samples. In the logs the 16
code searches ran at 27 C and 1.2 V and both readings at the corner (-40 C and 1.08 V at slow), and
the trip point of code 8 repeats exactly after resets to other codes (slow sample 4). Nothing in the
path had to be mended.

**Offsets of the first OTA and the quantiser.** The y1 peaks of the loop budget (76 to 94 mV at M =
1) were computed with 0 to 10 mV of offset, so both rows hold every sample to 10 mV, the range over
which the budget is known to close. ota1_offset runs the ota1_ac network as a clocked integrator for
20 cycles with the bottom plates at rest. It reads the virtual-ground difference at the end of INTEG
and, as a cross-check that includes the switches' charge injection, the drift of y1 per cycle
divided by a1. Over the 30 samples at tt the two agree to 0.07 mV (with opposite signs, because the
positive array's plate joins the inverting input), so the switches add little. quantizer_offset
bisects the trip point in w, set on y1 alone, with one decision a run (reset in INTEG, then HOLD and
one clock), so no figure rests on an operating point of floating plates.

A quantiser offset does not act like an input offset. In the ideal loop, the states (y1, y2 + Vq/2)
follow the decisions that (y1, y2) follow with no offset, so an offset Vq at w moves y2 by half of
it and leaves y1 and the bit sequence unchanged once the loop has settled. Only the transient after
a reset and the second integrator's range see it. The row keeps the budget's 10 mV until the model,
which will carry the measured offset, shows what the loop tolerates.

**OTA outputs at the rails in the offset bench.** In the first ota1_offset runs two of 30 samples
ended with y1 at 742 and 794 mV, because the operating point leaves the outputs at opposite rails
and nothing reset Cint1. The bench now resets the virtual grounds to VCMX and the outputs to VCM for
the first 3 us, as the converter's reset does, and y1 ends within 18 mV of zero in every sample.
Adding the reset devices changes the order of the draws, so the samples of the two versions differ.

**Quantiser offset over its limit.** Over 30 samples at tt the trip point referred to w lies between
-36.0 and +20.9 mV (sigma 12.2 mV), and 11 samples exceed 10 mV. The summing network attenuates w by
about 3.4 onto the preamplifier's 4 um / 0.5 um pair (sample 6 of that run at +-5 mV), and the
pair's threshold mismatch alone has a sigma of about 2.2 mV there, 7.5 mV in w. The cure is a larger
pair or a preamplifier with more gain ahead of the latch, in the quantiser cell. Two samples (6 and
15) read within 0.04 mV of zero; a sweep of sample 6 at +-0.1 mV confirmed its trip point there.

**Same seed, other comparator.** ngspice draws the mismatch of each device as it expands the
instances, so the seed of a sample gives a comparator bench other values than it gives the
comparator inside the converter, whose draws follow those of the bias, clock and array cells. A
comparator measured alone therefore never matches the converter run of the same seed. The
converter_trimmed bench reads the converter's own draws of every comparator device (w, l, delvto and
factuo of each MOS, the three mismatch factors of each rppd) from the converter deck at the run's
seed, sets them on the trim bench's comparator after every reset, searches the code, and runs the
converter deck with that code on its TRIM pins. The converter run prints the draw of the
comparator's input device, and the bench fails unless it equals the one the search used. ngspice
takes the altered values: a trim session of slow sample 4 given the draws of slow sample 3 found
code 8 tripping at -1.096 mV, against -1.078 mV in sample 3's own sweep and +1.27 mV without the
draws.

**SAR code edges.** sar_transfer bisects every edge on the first comparator decision after one track
and hold, with the trial code held on the bottom plates, four steps in a window of +-0.25 LSB (seven
in +-1.5 LSB where an edge lies outside). It reads the edges to 1/32 LSB in 124 runs, 155 s of CPU
at tt. The limit of 0.2 LSB is the comparator and CDAC shares of the coarse-error budget. Once the
slow run had read 0.203 LSB, 0.25 LSB (the settling share added) was tried in its place; that would
have eased a limit after seeing the figure, so the row keeps 0.2 LSB and slow stays open.

**Edges 0.2 LSB wide at slow.** At slow the outer edges move outwards in proportion to their level,
-0.20 LSB at edge 1 and +0.17 LSB at edge 31, while tt and fast stay within 1/32 LSB. The same
edges with the track stretched from 31 to 61 ns read 0.016 LSB, so the bottom plates of the SAR
array do not settle from the equalised rails to the input within the 31 ns TRACK at slow, four times
the budget's 0.05 LSB settling share. The trace in "SAR track" below found that the slow node is the
top plate, not the bottom plates: the array's top-plate reset switch was too narrow to pull the top
plates back after the gates boost.

**Crossings.** ``make crossings`` runs the shortest bench of each block once at slow, hot_low,
slow_bcs and fast_wcs and writes runs/crossings.txt, with the command above the lines it printed.
The six block decks that neither CI nor make ran before (phases_clock, phases_logic_buffer,
phases_quantizer, phases_zoom_dac, sar_adc_codes, sar_comparator_speed) are benches of
benches/extra.toml, whose project rows hold the phase order, the quantiser and SAR decisions, the
SAR oxide stress and the comparator's resolve time at the crossing corners. The record was made
whole on the present circuit (quantiser with its stored offset, SAR array with the wider top-plate
reset, bootstrap switch without a path to ground) by ``make crossings`` at commit 80e0d08, run F.
Every block worked at every crossing and every row held:

.. list-table::
   :header-rows: 1

   * - Block (bench)
     - Figure
     - slow
     - hot_low
     - slow_bcs
     - fast_wcs
   * - bias (startup)
     - cm_error_mv, at most 50
     - 11.8
     - 35.1
     - 15.0
     - 38.7
   * - clock_phases (phases_clock)
     - hold_after_trk_ns, at least 0
     - 3.78
     - 2.86
     - 3.34
     - 2.48
   * - logic_buffer (phases_logic_buffer)
     - delay_ns into 100 fF
     - 0.64
     - 0.35
     - 0.55
     - 0.30
   * - quantizer (phases_quantizer)
     - wrong_decisions, tail_headroom (V)
     - 0, 0.24
     - 0, 0.53
     - 0, 0.35
     - 0, 0.64
   * - zoom_dac (phases_zoom_dac)
     - error_b_pct, bottom_gap (V)
     - -0.006, 0.25
     - -0.002, 0.02
     - -0.006, 0.23
     - -0.004, 0.02
   * - sar_cdac, sar_adc (sar_adc_codes)
     - wrong_decisions
     - 0
     - 0
     - 0
     - 0
   * - bootstrap_switch (sar_adc_codes)
     - boot_stress_v, at most 1.5
     - 1.15
     - 1.14
     - 1.15
     - 1.39
   * - sar_comparator (sar_comparator_speed)
     - resolve_up_ns, at most 31.25
     - 1.74
     - 0.62
     - 1.37
     - 0.41
   * - ota1 (ota1_ac)
     - dc_gain_db, at least 50
     - 74.6
     - 68.8
     - 74.5
     - 71.5
   * - ota2 (ota2_loop)
     - phase_margin_deg, at least 45
     - 89.2
     - 86.6
     - 88.4
     - 87.4

OTA1's gain with its outputs held 300 mV apart (dc_gain_swing_db) reads 71.7, 56.8, 71.6 and
71.1 dB in run F. Fast devices at 1.08 V and 85 C leave the least room for the output stack, and
the project row ota1_swing_gain (at least 50 dB) still holds there by 6.8 dB.

The rails of the zoom_dac still sit 0.25 V apart after equalising with slow transistors, whichever
the passives, as recorded above for the slow corner. The logic buffer has no limit of its own and
its row is reported only. Its bench is fed from VDDD alone, which signoff accepts only with a reason
in the row.

**Trimmed converter at slow.** ``make converter-trimmed`` runs the converter_trimmed bench of
benches/extra.toml at slow for samples 1 to 3 and writes runs/converter_trimmed.txt from the run logs.
Every search found the converter's own comparator (the input device's draw agrees between search and
converter run), and the trim pins carried the searched code:

.. list-table::
   :header-rows: 1

   * - Sample
     - Code
     - Offset at trim (mV)
     - Offset at slow (mV)
     - Coarse error (LSB)
     - y1 peak (mV)
   * - 1
     - 7
     - -0.50
     - 0.36
     - 0.52
     - 128.5
   * - 2
     - 8
     - 0.89
     - 0.84
     - no figure
     - no figure
   * - 3
     - 8
     - -0.05
     - 0.38
     - no figure
     - no figure

The converter runs of samples 2 and 3 stopped with a time step too small at 23.00 us (node inp) and
17.78 us, the same failure as the slow converter run without mismatch. Sample 1 ran to the end. Sample 1
took 28 minutes on one core, search included. The record was written again by the bench's record
step after the run, once that step also read the pins and the draw from the converter log of a run
that stopped.

Converter deck and switching order
----------------------------------

All runs in this section are ``signoff sim`` runs of the schematic. Run folders are named in
parentheses and lie under build/conv, except the slow converter run, which is the one made by
``make time-converter`` (build/time-converter).

**Input to ground through the bootstrap switch.** The bottom-plate pull-down was released about
0.3 ns after the gate began to rise, so for that time the input device conducted from the signal
input through the bottom plate to ground. Releasing the pull-down first leaves the bottom plate
floating while the top plate shares its charge with the gate, and the plate then dives 0.4 V below
ground at slow before the input device conducts (a trial at slow gave -424 mV). The switch now
releases the pull-down with a plain inverter, and a second inverter with a weak pull-up (start)
rises only once the pull-down's gate is near ground. Start enables the top switch through a weak
series device and lifts the gate from VDDA through an NMOS that turns itself off once the gate is
boosted, so the input device conducts before the top plate dumps its charge. The bench
bootstrap_track drives three switches at 0.2, 0.6 and 1.0 V through 500 ohm, each with the gate
load of 32 array switches, and integrates the pull-down's drain current over the first 3 ns of
track. The first version was run on a copy of the previous commit with the same bench.

.. list-table::
   :header-rows: 1

   * - Figure (inputs 0.2 / 0.6 / 1.0 V)
     - Corner
     - Before
     - After
   * - charge through the pull-down, first 3 ns of track (fC)
     - tt
     - 50.7 / 55.1 / 56.6
     - 1.4 / 1.4 / 1.4
   * -
     - slow
     - 45.1 / 44.0 / 42.8
     - 1.0 / 1.0 / 1.0
   * -
     - fast
     - 60.9 / 90.4 / 106.2
     - 1.7 / 1.7 / 1.7
   * - peak input current, first 3 ns of track (uA)
     - tt
     - 62 / 140 / 166
     - 34 / 73 / 103
   * -
     - slow
     - 32 / 49 / 53
     - 38 / 64 / 68
   * -
     - fast
     - 113 / 280 / 372
     - 29 / 67 / 113
   * - pull-down gate at 0.2 V to boosted gate at 0.4 V (ps)
     - tt / slow / fast
     - -437 / -339 / -527 (0.2 V input)
     - 190 / 384 / 111 (0.2 V input)
   * - lowest bottom plate (mV)
     - tt / slow / fast
     - -76 / -87 / -105
     - -47 / -93 / -45
   * - oxide stress (V)
     - tt / slow / fast
     - 1.25 / 1.12 / 1.38
     - 1.22 / 1.10 / 1.34

The runs are boot_before_tt, boot_before_slow, boot_before_fast and boot_after_tt,
boot_after_slow, boot_after_fast. The remaining 1 to 2 fC is the pull-down's own junction and
overlap charge. The gate now reaches vin + VDDA/2 in 0.7 to 1.0 ns at tt and 1.2 to 1.7 ns at
slow, against 0.2 to 1.1 ns before, out of a 31 ns track. In the 3 ns after track ends the
pull-down still carries 73 to 176 fC at tt (100 to 170 fC before). Most of it is the bottom
plate's own charge, taken after ptop has fallen, but the input device is not fully off when the
pull-down comes on. That overlap at turn-off was neither separated nor changed.

**Zoom array rails opened before the top plates.** integ_b reached each array's VREFP switch
through two stages of clock_phases and integ reached the top-plate switches through three, so the
rail switch opened one inverter delay early and part of its channel charge landed on rail_p while
the top plates still led to the virtual grounds. integ_b is now driven from integ, and each array
drives its own rail gates from integ_b, rail_on (VREFN) one stage and rail_off (VREFP) two stages
later. The converter deck prints array_order_ns, the worst over 100 cycles of the time from integ
falling through VDDA/2 to the first of the four rail gates crossing VDDA/2 (each searched from
20 ns before), positive when the top plates open first.

**First SAR trial before the top plates opened.** The controller loads the first trial on the
clock edge that ends track_req, and it reached the steering gates three or four gate delays before
ptop fell, so near the negative peak the 16-unit group shared about 2 fC with the input through the
still-closed input switches. Each steering gate of sar_cdac is now the NAND of its trial bit and
hold (the NOR of the complements on the negative side), so the bottom plates keep their track state
until hold rises after trk has fallen, whatever the controller's timing. The deck prints
trial_order_ns, the worst over 100 cycles of the time from ptop falling through VDDA/2 to the bit-4
steering gates of either side crossing VDDA/2 (searched from 30 ns before). Both checks print no
figure when an edge is missing in any cycle.

**Time step too small at the end of the equaliser pulse.** With the bootstrap switch mended, the
fast converter deck on the trapezoidal rule still stopped, now at 13.47 us (c17_fast), while a
23 us slow run passed 22.78 us (c23_slow) and a 12.3 us fast negative run passed 11.97 us
(n12_fast). A rerun saving every node from 13.46 us stopped at the same instant (cdiag_fast). The
stop lies about 3.5 ns after the TRACK request, where integ_late falls and the eq pulse ends. The
last accepted steps were 0.5 ns long across the edges of the integ delay chain, whose nodes moved
up to 0.64 V in one step, overshooting to 1.52 V (0.2 V above VDDA) and -0.08 V, and every
capacitor-loaded node alternated in sign from one point to the next. Newton then failed at every
step down to the minimum with no node named.

The kit's cap_cmim puts 55 mohm in series with its capacitor, so every MIM capacitor (arrays, boot
capacitors, delay chains) is an RC branch of a few femtoseconds. The trapezoidal rule is not
L-stable, and after each corner such a branch carries a current that changes sign every step and
never decays until the next breakpoint. Gear damps it. The same deck with method=gear ran past
13.47 us to 14 us (cgear_fast). The converter decks now use Gear with the node shunt, one set of
options for every corner and both polarities: reltol = 1e-3, method = gear, rshunt = 1e12,
xtrtol = 7 and a 5 ns maximum step.

With these options the converter ran to the end at fast (r1_conv_fast), fast inverted
(r1_neg_fast) and slow (build/time-converter). The inverted run at slow stopped at 31.97 us
(r1_neg_slow), again about 5 ns after a TRACK request at the end of the eq pulse, and again with no
node named. A rerun saving every node from 31.965 us stopped at the same instant (ndiag_slow).
As at fast, the last accepted steps were 0.36 to 0.43 ns long across the final edge of the integ
delay chain: integ_late rose to 1.13 V (50 mV above VDDA) and then fell to 0.48 V in two steps,
integ_delay4 moved 0.28 V and the series node eq_done_s0 of the eq_done gate 0.26 V in the last
step. No node lay outside the supplies by more than that. Gear removes the ringing but not this
stop, so a cause at this edge remains. The steps across it are long because the local truncation
error of a capacitor below about 10 fF is dominated by the charge tolerance (chgtol = 1e-14 C), so
the delay chain's small nodes do not limit the step. The same inverted slow deck with
chgtol = 1e-15 ran past the stop to 32.2 us (nrunchg15_slow), at 74 s a simulated microsecond
against 49 s for the slow converter run on Gear, with 77000 accepted points and 367000 Newton
iterations. It was not adopted, because every corner and polarity would need a new run with it,
and it would take the slow deck past an hour on this machine. A run with chgtol = 1e-16 was stopped
unfinished.

**Deck time.** ngspice's statistics (``rusage all``) were read from exploratory decks that stop
early. Device evaluation (matrix load) takes 89 to 90 % of the time, at 4 to 6 ms for each Newton
iteration of the 891 transistors depending on the machine's load. The time points, not the devices,
set the cost.

.. list-table::
   :header-rows: 1

   * - Run
     - Method
     - Simulated
     - Accepted points
     - Rejected
     - Newton iterations
   * - prof_slow_base (previous circuit)
     - trapezoidal
     - 3 us at slow
     - 3159
     - 421
     - 16108
   * - c23_slow
     - trapezoidal
     - 23 us at slow
     - 25390
     - 3715
     - 127939
   * - c17_fast
     - trapezoidal
     - 13.47 us at fast
     - 14639
     - 2370
     - 73718
   * - cgear_fast
     - Gear
     - 14 us at fast
     - 19701
     - 4564
     - 101196

In c23_slow 69 % of all time points lie in the 3 ns after a clk16 edge. Each edge is a breakpoint
of the clock source (and of the controller's output bridges 340 ps later), after which ngspice
restarts at order 1 with a step of a tenth of the last one and doubles it back towards 5 ns. An edge
at which nothing else switches costs 13 points, and one that moves the controller's outputs costs
about 25. The 16 clock edges of a cycle thus hold most of its 550 points, and Newton needs 4.4
iterations a point. Gear adds 30 % more points than the trapezoidal rule, all of them in the 10 to
100 ps steps after the edges, and 32 % more iterations.

The slow converter run took 2510 s (42 minutes) with the machine's load at 4.4 to 5.1 on 8 cores
(``make time-converter``, runs/converter_time.txt), against 757 s to the old stop at 22.78 us. The
aim of 12 minutes alone is missed. From the figures above, Gear raises the iterations by about a
third and the 61 added transistors the cost of each by about 7 %, which puts the run alone near
18 minutes against the 13 minutes recorded before. No run alone was made on this machine. No setting
was found that cuts the breakpoint restarts without changing the controller's timing.

**Converter figures.** With the switching order and the bootstrap switch mended and the deck on
Gear, the converter rows read as below. The slow converter run is build/time-converter; the others
are r1_conv_tt, r1_conv_fast, r1_neg_tt, r1_neg_fast and r1_neg_slow.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - tt inverted
     - slow inverted
     - fast inverted
   * - coarse_error_lsb
     - 0.550
     - 0.499
     - 0.500
     - 0.538
     - stops at 31.97 us
     - 0.592
   * - int1_peak_mv
     - 152.1
     - 126.4
     - 175.1
     - 183.2
     - stops
     - 194.8
   * - analog_power_uw
     - 141.6
     - 122.1
     - 161.3
     - 141.5
     - stops
     - 161.3
   * - sample_margin_ns
     - 1.94
     - 2.69
     - 1.70
     - 2.03
     - stops
     - 1.70
   * - boot_stress_v
     - 1.367
     - 1.324
     - 1.405
     - 1.275
     - stops
     - 1.318
   * - array_order_ns
     - 0.10
     - 0.15
     - 0.074
     - 0.10
     - stops
     - 0.075
   * - trial_order_ns
     - 2.64
     - 3.87
     - 2.19
     - 2.75
     - stops
     - 2.19

boot_stress rose from 1.23 V to 1.37 V at tt against the previous converter run, although the
bench's gate-to-input and top-plate-to-gate figures fell. The converter's figure also takes the
gates against the SAR and zoom rails, and the cause of the rise was not traced. array_order is
small because both crossings are read at VDDA/2, two inverter delays apart. The top-plate
switches, with their sources near VCMX (0.3 V), stop conducting while integ is still above VDDA/2,
so the switches themselves open in order by more than these figures show.

**Start-up figures after the phase changes.** The start-up deck shares clock_phases and the zoom
arrays, so it was rerun (startup_tt, startup_slow, startup_fast). The settled common-mode error is
5.9, 11.8 and 8.3 mV at tt, slow and fast, within its 50 mV row. The common-mode kick of the cycle
that follows rose from 50 to 134 mV at tt and from 78 to 149 mV at fast, and fell from 91 to 67 mV
at slow. integ_b now follows integ instead of leading it, and it also switches ota1's own phase
devices, so that is the likely cause; it was not traced in this work. The kick eats into ota1's
output range, and the int1_swing rows above are still met at every corner.

**Stops again on the merged circuit.** With OTA1 simulated from its extraction and resized for its
output range, and the switching-order and bootstrap changes above, the CI run of the deck at
reltol = 1e-3 stopped with a time step too small at tt (8.47 us), at fast (36.97 us) and inverted
at slow (14.97 us), each with trouble at node inp. A rerun of the tt deck saving every node from
8.455 us stopped at the same instant with the signature recorded above: the last stage of the eq
width delay (integ_late) had overshot VDDA by 40 mV and was falling through mid-rail, so the stop
lies again at the end of the eq pulse, a few nanoseconds after the TRACK request. Five settings
were tried on that tt case, each to 8.6 us: KLU stopped earlier (3.97 us), gmin = 1e-11 stopped at
the same instant, maxord = 1 was not finished, and reltol = 5e-4 and chgtol = 3e-15 both ran past it
with about 1.2 times the Newton iterations. The decks now use reltol = 5e-4 (Gear, rshunt = 1e12,
xtrtol = 7, 5 ns maximum step), again one set for every corner and both polarities. The cause at
that edge is still not found, so a change of circuit or corner can move the stop again.
With these options the six runs of the final deck ran to the end (``signoff sim`` of converter and
converter_negative at tt, slow and fast, each about 60 minutes with all six sharing the machine).
The coarse error is 0.50, 0.50 and 0.74 LSB (positive half) and 0.50, 0.50 and 0.77 LSB (negative
half) at tt, slow and fast, and the first integrator peaks at 143, 116 and 156 mV and 143, 120 and
176 mV. The rise of the coarse error at fast from 0.50 LSB (before the merge) to 0.74 LSB was not
traced; it stays inside the 1 LSB row.

**Start-up common mode after the merge.** In the same CI run the startup row read 25.4, 11.8 and
43.2 mV at tt, slow and fast, against 1.4, 9.2 and 12.7 mV with the resized OTA1 alone and 5.9, 11.8
and 8.3 mV with the phase changes alone. The row holds its 50 mV limit with 7 mV to spare at fast.
A rerun of that fast deck with OTA1's internal nodes saved (startup_trace_fast) shows that the
figure is not a settled error. The row reads the common mode at 22.0 us, the end of TRACK, and in
TRACK OTA1's output common mode drifts. When integ falls, the 8 um summing switches inject their
channel charge into the floating virtual grounds, whose common mode drops 30 mV, and Cint carries the
step to the outputs, whose common mode drops 36 mV. cmfb is a floating node in TRACK, and the
sinks' gate capacitance divides the sense capacitors' coupling, so cmfb moves by only a quarter to a
half of each output step and the loop overshoots on the way back. The output common mode rises to 51 mV within
11 ns and is still 43 mV at the end of TRACK. In HOLD the refresh capacitors bring it back to 13 mV,
the settled figure of ota1_ac at fast (13.4 mV), well before the quantiser and the second integrator
sample y1 at the end of HOLD. The larger extracted cascodes and the integ_b change shift the charge
on cmfb, which is why the drift grew after the merge. The row keeps its instant, which takes the
drift with it. A smaller step would need complementary or half-size dummy summing switches and a
larger share of sense capacitance on cmfb, a change of OTA1 and its layout that was not made.

**SAR edges at slow after the bootstrap change.** In the same CI run sar_transfer read 0.293 LSB at
slow (0.016 LSB at tt and fast), against 0.203 LSB with the previous bootstrap switch. The switch now
lifts its gate from VDDA before boosting, so the gate reaches vin + VDDA/2 later at slow, and the SAR
array, which already did not settle within the 31 ns TRACK at slow, settles less. The same case
gives one wrong SAR decision at slow in sar_adc_codes (make crossings). The cause and its mend, a
wider top-plate reset switch, are in "SAR track" below.

Quantiser offset
----------------

The quantiser stores the offset of its first stage on the summing capacitors. In INTEG, with the
bottom plates at VCM, an NMOS switch from each top plate to the drain of the input device that it
drives makes that device a diode, so the top plates settle at the first stage's output level with
the stage's offset on them, reduced by 1 + A1. In HOLD the top plates float and the bottom plates
take y1 and y2, and the stored difference cancels the offset of the pair and its loads. A second
PMOS stage with rhigh loads follows, so the latch sees about 30 times the top-plate difference and
its kick reaches the summing network through two stages. The storage replaces the fixed top-plate
reset level and its 2 uA branch.

.. list-table::
   :header-rows: 1

   * - Stage
     - Devices
     - Current
     - Gain at tt
   * - First
     - pair 8 um / 0.5 um, rhigh loads 1 um x 65.3 um
     - 5 uA
     - about 5
   * - Second
     - pair 8 um / 1 um, rhigh loads 1 um x 153.6 um
     - 2.5 uA
     - about 6
   * - Latch and set-reset latch
     - unchanged
     - dynamic
     -

The gains are gm times the load resistance from an operating-point run of the offset bench at tt
without mismatch. The stored top level equals the first stage's output level, 0.24 V at tt, 0.33 V
at slow and 0.16 V at fast (top_level of phases_quantizer), and the first stage's load length is
chosen for the tail source's headroom at slow. The summing network divides w by about 3.8 onto the
top plates (3.4 before), because the wider pair adds gate capacitance.

The quantizer_offset bench is unchanged. Its first 20 ns are INTEG and its operating point is
solved with the storage loop closed, so it reads the offset of a fully settled storage. In the
converter INTEG lasts 125 ns. phases_quantizer decides +2 mV of w right after -200 mV at every
corner below, so what one cycle leaves on the top plates for the next is below 2 mV of w.

**Quantiser offset over its limit.** The row read 36.0 mV worst of 30 samples at tt (sample 11),
mean -2.50 mV and sigma 12.19 mV (``signoff sim`` of quantizer_offset, run build/quant/base). The
offset was split by short runs of the same 30 samples at tt in which only one group of devices kept
its mismatch (``mm_ok=0`` on every other device of the cell, runs ``build/quant/split_*`` for the
previous circuit and ``build/quant/split2_*`` for the present one). With no device mismatched the
trip point lies within 0.02 mV of zero. Each figure is the sigma of the trip point in w:

.. list-table::
   :header-rows: 1

   * - Devices with mismatch
     - Previous circuit
     - Present circuit
   * - first-stage pair
     - 8.34 mV
     - 1.11 mV
   * - first-stage loads
     - 4.06 mV
     - 0.30 mV
   * - second stage
     -
     - 1.04 mV
   * - latch input pair
     - 7.09 mV
     - 1.39 mV (whole latch and clock inverter)
   * - rest of the latch and clock inverter
     - 3.07 mV
     -
   * - top-plate switches
     - 0.84 mV
     - 0.15 mV
   * - summing capacitors
     - 0.02 mV
     - 0.20 mV (with the row below)
   * - bias mirror, bottom-plate gates, set-reset latch and buffers
     - 0.90 mV
     -
   * - every device
     - 12.19 mV
     - 1.85 mV

The previous preamplifier had a gain of about 5 (gm/Id of 17 and a 0.3 V load drop), not the 7
assumed, so the latch's small devices reached w nearly as strongly as the pair. The summing
capacitors do not contribute, because the bench moves y1 and y2 about VCM and a capacitor ratio
error changes only the gain to w. Sizing alone cannot reach the row. With the kit's PMOS threshold
mismatch and the pair's gate capacitance (19 fF for 8 um / 0.5 um), the pair alone gives no less
than 3.0 mV sigma in w, reached near 40 square micrometres a device, because its gate capacitance
adds to the attenuation of the 187.5 fF on each top plate as fast as its mismatch falls.

The row's runs, each at tt with 30 samples, the last two being the attempts at a fix:

.. list-table::
   :header-rows: 1

   * - Circuit
     - Worst
     - Mean
     - Sigma
     - Run
   * - previous preamplifier and latch
     - 36.0 mV (sample 11)
     - -2.50 mV
     - 12.19 mV
     - build/quant/base
   * - storage, second stage, first-stage loads 1 um x 76.8 um
     - 3.50 mV (sample 6)
     - -0.51 mV
     - 1.63 mV
     - build/quant/try1
   * - the same with 65.3 um loads (present circuit)
     - 4.00 mV (sample 6)
     - -0.56 mV
     - 1.85 mV
     - build/quant/try2, build/quant/final

**Tail headroom at slow with the stored level.** In the first attempt the first stage's loads were
1 um x 76.8 um, the old 0.5 um x 36.8 um widened at the same resistance, and the stored top level at
slow was 0.39 V. That left 0.19 V across the tail source (phases_quantizer at slow, run
build/quant/phases1), 50 mV above its saturation voltage in an operating-point run at slow. The
loads are now 65.3 um long, which gives 0.24 V of headroom at slow, as before the change, and
lowers the first stage's gain by 15 %, which raised the sigma from 1.63 to 1.85 mV.

**Kick figure reading zero.** The first kick figure of phases_quantizer was the net step of the
top-plate difference across a decision, and it read nanovolts for both circuits, because the kick
returns once the latch's outputs settle. The bench now reads the peak differential excursion of y1
and y2 behind their 1 kohm sources in the 32 ns after the clocks of the +2 and -2 mV decisions
(kick_uv), held below 50 uV at every corner by the block row quantizer_kick.

phases_quantizer on the present circuit (runs build/quant/phases_final and
build/quant/crossings_final) and, for the kick, delay and current, on the previous circuit with the
same bench lines (build/quant/phases_old and phases_old_cross):

.. list-table::
   :header-rows: 1

   * - Corner
     - Wrong decisions
     - Delay (ns)
     - Tail headroom (V)
     - Kick (uV)
     - VDDA (uA)
   * - tt
     - 0
     - 0.50 (0.62)
     - 0.49
     - 5.3 (148)
     - 12.7 (12.3)
   * - slow
     - 0
     - 1.31 (2.40)
     - 0.24
     - 6.8 (49)
     - 12.3 (12.0)
   * - fast
     - 0
     - 0.34 (0.37)
     - 0.73
     - 10.5 (275)
     - 12.9 (12.5)
   * - hot_low
     - 0
     - 0.50 (0.55)
     - 0.53
     - 5.7 (135)
     - 12.8 (12.4)
   * - slow_bcs
     - 0
     - 0.90 (1.34)
     - 0.35
     - 8.1 (77)
     - 12.5 (12.1)
   * - fast_wcs
     - 0
     - 0.34 (0.39)
     - 0.64
     - 12.5 (429)
     - 12.9 (12.5)

Figures of the previous circuit are in parentheses. The block stays within its 15 uA budget. The
converter deck was not run on this circuit, so analog_power still held the figure of the previous
quantiser. Run D later ran it (142 uW), and run F replaced the previous quantiser's lines in
runs/crossings.txt.

**Offset at the other corners.** The row is held at tt. At slow the same 30 samples give 2.09 mV
worst (sigma 0.98 mV, run build/quant/final_slow). At fast they give 16.6 mV worst (sample 26, sigma
6.68 mV, run build/quant/final_fast), against 76.7 mV (sigma 28.7 mV, build/quant/base_fast) for the
previous circuit. The latch sets most of it there (sigma 7.05 mV with only the latch mismatched,
against 1.66 mV for the first-stage pair and 1.74 mV for the second stage, runs
``build/quant/splitfast_*``), because the rhigh loads drop only 0.16 to 0.20 V at fast and the two
stages give about 10 together. A latch with a 4 um / 0.5 um input pair and 2 um / 0.26 um and
1 um / 0.26 um cross-coupled devices brought the fast sigma only to 5.97 mV (3.57 mV worst at tt,
runs build/quant/try3_tt and try3_fast) and raised the kick to 108 uV at fast (build/quant/phases3),
so it was not kept. A gain that holds at fast needs a load drop that does not follow the rhigh
corner, for example from a bias current set by the same resistor type, which the fixed IBIAS
reference does not give.

SAR track
---------

Runs in this section are ``signoff sim`` runs of the schematic, with their folders under build/sar
unless named otherwise.

**SAR edges at slow set by the top-plate reset.** sar_transfer at slow on the merged circuit read
0.293 LSB (base). The low edges carried the error: -0.293 LSB at edge 1, -0.203 at edge 3, -0.109 at
edge 7, -0.047 at edges 10 to 13 and within 1/32 LSB from edge 14 to 28, while edges 29 to 31 read
only +0.047 LSB. Two transients of the same deck at edge 1 and edge 31, printed every 10 ps (diag),
show the sequence. When ptop rises at 22 ns the reset switches pull the top plates from 0.70 V to
VCMX while the bottom plates still float, so the bottom plates dive to 0.03 to 0.05 V. The gates
boost about 1.5 ns later, and the bottom plates reach the input within a nanosecond. At edge 1 the
negative side's plates step from 0.05 V to 0.99 V and carry top_n up to 1.24 V. The 0.6 um reset
NMOS, with its source at VCMX and its gate at 1.08 V, pulls that plate back at about 40 mV/ns, and
top_n still stood 14 mV above 0.3 V (12 mV above top_p) when ptop fell at 53 ns. The array samples
that difference. The other suspects were cleared in the same runs. The gates held vin + 0.96 to
1.00 V from 25 ns on. The bottom plates trailed the input by 2.4 mV at 30 ns and 0.3 mV at 53 ns only
because the top plate's discharge current flowed through the unit switches and the 200 ohm source.
The equaliser sets the plates' starting level and so the size of the step, nothing more. The
bootstrap change made the step larger, because the plates now float 1.5 ns after ptop rises and dive
further before the gate boosts. The earlier note on edges 0.2 LSB wide at slow took the same error
for bottom-plate settling.

The top-plate reset switches (XMtp, XMtn of sar_cdac) are now 2.4 um instead of 0.6 um. The same
edge-1 transient then has the two top plates 1.1 mV apart at 30 ns, 15 uV apart at 35 ns and less
than 1 uV apart from 40 ns (diag, cells_w). No other device changed, so the bootstrap switch and its
input charge, the unit switches and the 320 fF of each array (its kT/C) are as before, and the
sampling instant still follows ptop. The wider switch releases four times the channel charge when
ptop falls, but both top plates sit at VCMX then, so the charge is common to both sides.
sar_adc_codes now prints track_residue_mv, the worst difference of the two top plates 0.1 ns before
ptop falls over its ten cases: 13.0 mV with the 0.6 um switches (codes_old_slow, case 9) and 4.4e-5
mV with 2.4 um (codes_slow).

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Corner
     - 0.6 um reset
     - 2.4 um reset
     - Run
   * - sar_transfer, edge_error_lsb
     - tt
     - 0.016 (CI)
     - 0.016
     - topw_tt
   * -
     - slow
     - 0.293
     - 0.016
     - base, topw_slow
   * -
     - fast
     - 0.016 (CI)
     - 0.016
     - topw_fast
   * - sar_adc_codes, wrong_decisions
     - slow
     - 1 (case 5)
     - 0
     - codes_old_slow, codes_slow

Every one of the 31 edges reads +1/32 LSB, the bisection's resolution, at tt, slow and fast, and the
worst edge reads the same at slow_bcs, hot_low and fast_wcs (``signoff sim benches/extra.toml
sar_transfer``, topw_slow_bcs, topw_hot_low, topw_fast_wcs). In ``make crossings``'s own command for
sar_adc_codes (build/crossings/sar_adc_codes, whose lines run F repeats in runs/crossings.txt) every
decision is right at slow, hot_low, slow_bcs and fast_wcs, boot_stress_v reads 1.147, 1.141, 1.147
and 1.384 V and track_residue_mv at most 4.4e-5. At tt and fast (codes_tt_fast) every decision is
right and boot_stress_v reads 1.267 and 1.385 V. The bootstrap switch is unchanged, and
bootstrap_track repeats the figures of the switch without a path to ground (boot_tt, boot_slow,
boot_fast):

.. list-table::
   :header-rows: 1

   * - Figure (inputs 0.2 / 0.6 / 1.0 V)
     - tt
     - slow
     - fast
   * - charge through the pull-down, first 3 ns of track (fC)
     - 1.41 / 1.41 / 1.41
     - 1.04 / 1.04 / 1.04
     - 1.71 / 1.71 / 1.72
   * - gate at vin + VDDA/2 after the track edge (ns)
     - 0.72 / 0.87 / 1.02
     - 1.21 / 1.43 / 1.74
     - 0.44 / 0.58 / 0.69
   * - oxide stress (V)
     - 1.22
     - 1.10
     - 1.34

**Coarse error of 0.74 LSB at fast.** In the converter records of the CI run at fast (both
polarities) a single sample is off: sample 27, sampled at 14.50 us, reads 0.740 LSB (0.768 LSB
inverted), and every other sample lies within 0.50 LSB of its code centre. Its code is right. The
input at the last recorded point before the sampling instant is 600.29 mV (-600.25 mV inverted),
0.07 LSB from the centre of code 27 (code 4). The record is linearised on a 0.5 ns grid, and in that
cycle ptop crossed VDDA/2 just after a grid point, so the post interpolated the input towards the
next point, where the pins stood 100 mV lower. That dip is the bootstrap switches turning off: when
trk falls, the bottom-plate pull-down comes on while the input device still conducts.
bootstrap_track now also prints the charge that each input delivers in the 3 ns after track
(track_charge_end), against the pull-down's own figure (ground_charge_end):

.. list-table::
   :header-rows: 1

   * - Charge after track, inputs 0.2 / 0.6 / 1.0 V (fC)
     - tt
     - slow
     - fast
   * - from the input (track_charge_end)
     - 70 / 102 / 141
     - 60 / 89 / 134
     - 78 / 114 / 151
   * - through the pull-down (ground_charge_end)
     - 73 / 121 / 176
     - 65 / 107 / 165
     - 80 / 135 / 190

The runs are boot2_tt, boot2_slow and boot2_fast. Part of the input's charge is the channel and
overlap charge of the 32 load switches, whose channels the bench ties to the input, and part flows
to ground through the input device, because the pull-down comes on before the gate has fallen. A
trial on a copy of the bench (bdiag) moved the pull-down later, with the release pull-up at
0.3 um / 1 um and start pulled low by clk_b directly. The input then delivered 66 / 76 / 88 fC at
tt, 56 / 67 / 78 fC at slow and 73 / 85 / 97 fC at fast, so the path to ground carries at least 4 fC
at the low input and 56 fC at the high input at slow, and most of the rest is the switches' own
charge. The trial was not adopted. It raised the charge at the start of track to 1.28 to 1.89 fC, it
leaves a dip of the same order at the pins, and its effect on the converter's boot_stress was not
run.

The array holds its sample from the fall of ptop, before the dip, so the SAR decisions do not see
it. Read at the last point before each sampling instant, the same records give 0.496 LSB worst at
fast in both polarities (sample 0, whose input lies on a code edge), and tt and slow change by less
than 0.003 LSB. The post (zoomadc/converter.py) now reads the input at the last record point at or
before each sampling instant, and its test plants a 100 mV dip at the next point.

Bootstrap turn-off
------------------

Runs in this section are ``signoff sim`` runs of the schematic with their folders under build/boot.
Those under build/boot/diag are the bootstrap_track deck put together by hand with the corner's
model header and a waveform dump, run by ngspice directly.

**Input to ground at the end of track.** When trk fell, release rose one inverter after clk and the
3 um pull-down grounded the bottom plate within about 0.15 ns, while the discharge cascode had
brought the gate only from 1.93 V to about 1.3 V at the 1.0 V input (tt, diag/base.tt). The input
device then carried up to 0.5 mA from the input through the bottom plate to ground until the gate
fell below the input.

The pull-down's gate (release) is now the NOR of clk and the gate. The gate is sensed through a
0.3 um NMOS with its gate at VDDA, the arrangement of the discharge cascode, so the sensed node
follows the gate once it is below VDDA less a threshold and no thin oxide sees the boosted level. A
1 um NMOS on the sensed node holds release low, and a 1 um PMOS on the same node in series with the
release pull-up keeps the two from fighting, until the gate is below about 0.3 V. When release
reaches 0.2 V the gate stands at 0.08 to 0.27 V and the bottom plate at 0.15 to 0.34 V over the
three corners and both ends of the input range (diag/off16.tt, .slow, .fast), so the input device
is off. Start is now also pulled low by clk_b through a 0.5 um NMOS. Without it start stays high
while release waits, and the gate lift holds the gate near 0.4 V for about 0.25 ns (tt,
diag/nostartoff.tt).

With the pull-down late, the gate carries the top plate down through the top switch until the
recharge device holds it at VDDA, and the floating bottom plate follows. The discharge path then
removes more charge, and with the 1.5 um discharge devices the gate reached 0.2 V 10 to 20 ps later
than before at tt (289 / 343 / 402 ps against 276 / 329 / 382 ps, diag/nb_new.tt). The discharge
cascode and its clocked device are now 1.6 um, which makes the fall slightly faster than before at
every corner with the oxide stress unchanged.

bootstrap_track now prints the following figures in addition to those above. The previous switch
was run on the same bench (before_tt, before_slow, before_fast), and the new one gives the figures
in after_tt, after_slow and after_fast.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - path_charge_end_fc
     - charge through the input device, either way, while release is above 0.2 V in the 3 ns after
       track, worst of the three inputs (each input also as path_charge_end_low_fc and so on)
   * - device_charge_end_*_fc
     - net charge through the input device in the same 3 ns
   * - gate_fall_*_ps
     - trk at VDDA/2 to the gate at 0.2 V
   * - bottom_late_*_mv
     - bottom plate at 160 ns, 28 ns after track
   * - stress_v
     - now also the top switch's control node, the bottom plate, VDDA and the cascode nodes against
       the gate and plates, at the low and high input, as in sar_adc_codes

.. list-table::
   :header-rows: 1

   * - Figure (inputs 0.2 / 0.6 / 1.0 V)
     - Corner
     - Before
     - After
   * - path_charge_end (fC)
     - tt
     - 5.9 / 27.7 / 56.6
     - 0.0001 / 0.0001 / 0.0001
   * -
     - slow
     - 4.8 / 23.7 / 57.6
     - below 1e-7
   * -
     - fast
     - 5.5 / 31.4 / 58.8
     - 0.004 / 0.006 / 0.008
   * - device_charge_end (fC)
     - tt
     - 7.3 / 28.8 / 57.4
     - 4.4 / 2.5 / 3.5
   * -
     - slow
     - 6.4 / 24.8 / 58.5
     - 3.4 / 1.7 / 1.9
   * -
     - fast
     - 6.5 / 32.1 / 59.4
     - 6.1 / 3.4 / 4.8
   * - track_charge_end, from the input (fC)
     - tt
     - 70 / 102 / 141
     - 65 / 76 / 87
   * -
     - slow
     - 60 / 89 / 134
     - 56 / 66 / 77
   * -
     - fast
     - 78 / 114 / 151
     - 73 / 85 / 96
   * - ground_charge_end, through the pull-down (fC)
     - tt
     - 73 / 121 / 176
     - 67 / 89 / 110
   * -
     - slow
     - 65 / 107 / 165
     - 60 / 78 / 96
   * -
     - fast
     - 80 / 135 / 190
     - 74 / 100 / 123
   * - charge through the pull-down, first 3 ns of track (fC)
     - tt / slow / fast
     - 1.41 / 1.04 / 1.71 (0.2 V input)
     - 1.42 / 1.05 / 1.75 (0.2 V input)
   * - gate_fall (ps)
     - tt
     - 276 / 329 / 382
     - 268 / 318 / 372
   * -
     - slow
     - 391 / 486 / 582
     - 371 / 461 / 552
   * -
     - fast
     - 243 / 276 / 311
     - 238 / 270 / 308
   * - gate at vin + VDDA/2 after the track edge (ns)
     - tt / slow / fast
     - 0.72 / 1.21 / 0.44 (0.2 V input)
     - 0.73 / 1.23 / 0.45 (0.2 V input)
   * - bottom_late (mV)
     - every corner
     - within 0.002
     - within 0.002
   * - stress_v (V)
     - tt / slow / fast
     - 1.272 / 1.146 / 1.396
     - 1.272 / 1.145 / 1.396

The start-of-track charge through the pull-down is 1.42 to 1.76 fC over the three inputs at tt and
fast and 1.05 fC at slow, against 1.41 to 1.72 fC and 1.04 fC before. The path figure is held by
the project row boot_turn_off_path at 2 fC. That bound is the size of the start-of-track figure,
which is the pull-down's own junction and overlap charge, so a turn-off path may exchange no more
with the input than the switch already does at the start of track, while the previous switch read
57 to 59 fC.

What the input still delivers after track (56 to 96 fC) is the channel and overlap charge of the 32
load switches, whose channels the bench ties to the input, and the input device's own 2 to 6 fC. It
is within 1 fC of the floor found with the earlier trial at slow (56 / 67 / 78 fC), so the dip that
the converter records at the pins should shrink at the middle and high inputs but not vanish. The
converter deck was not run on the new switch, so its boot_stress and sample_margin rows are not yet
read on it.

The SAR benches were run at slow and fast on the new switch. sar_transfer reads 0.016 LSB at both
(xfer_slow, xfer_fast). sar_adc_codes, from benches/extra.toml, gives no wrong decision at either
corner, and its other figures barely move against the previous switch (codes_before_slow,
codes_before_fast):

.. list-table::
   :header-rows: 1

   * - sar_adc_codes
     - slow, before
     - slow, after
     - fast, before
     - fast, after
   * - boot_stress_v (V)
     - 1.147
     - 1.147
     - 1.385
     - 1.389
   * - boot_off_ns (ns)
     - 0.249
     - 0.241
     - 0.158
     - 0.162
   * - sar_current_ua (uA)
     - 16.91
     - 17.00
     - 18.29
     - 18.45

The runs are codes_slow and codes_fast for the new switch.

Converter deck
--------------

All runs in this section are ``signoff sim`` runs of the schematic. Exploratory runs are copies of
the converter deck with other options, stop times and saves, in folders under build/deck named in
parentheses. The converter runs of the final deck are named in the last table.

**Time step too small at the end of the eq pulse.** Copies of the deck at reltol = 1e-3, otherwise
with the deck's options, saving every node from 70 ns before the known stops, stopped at 8.4729 us
at tt (stop_tt) and at 14.9738 us inverted at slow (stop_slowneg), the instants of the CI run. Both
ended with a step of 6.25e-21 s, so Newton failed from the last accepted point at every step down to
the minimum. The node named, inp, is the first node of the deck that no source holds, and ngspice
names the first node that fails its test, so the name says little about the cause.

In the 3.6 ns before the tt stop no bridge input (clk16, clk2, rst_n, cmp_out, qout) crossed its
threshold and no controller output moved, and ptop, trk and inp were still, so the bridges are not
involved. The last four accepted steps were 0.28 to 0.41 ns long at tt and 0.34 to 0.49 ns at slow,
across the last two stages of the integ delay chain. In the last one integ_late fell from 1.22 to
0.86 V at tt and from 1.04 to 0.54 V at slow while eq_n was still at ground. The next step therefore
had to start the whole end of the eq pulse (eq_n, eq, eq_done, ptop, trk and the bootstrap switches)
from a point that the integration had stepped over.

Each node of the chain holds about 20 fF (7 fF of MIM, 10 fF of the next gate and the drains), a
charge of about 24 fC over the full swing, near the charge tolerance (chgtol = 1e-14 C) that sets
the truncation-error tolerance of a small capacitor, so the step control hardly sees the chain.
The chain also overshoots the rails. The clock_phases bench deck run with reltol = 1e-4,
chgtol = 1e-17 and a 20 ps step limit (fine_tt) takes integ_delay1 to 1.345 V and -0.113 V and
integ_late to 1.262 V at tt. The gate-channel capacitance of each 1 um inverter is comparable to its
load, so its input edge reaches its output through the gate-drain capacitance before the inverter
switches. That overshoot is physical and harmless (less than 0.15 V of junction forward bias). The
clock_phases bench deck at reltol = 1e-3 and a 5 ns step limit, without the array and switch loads,
crosses the same edges in the same half-nanosecond steps and ran 20 us at each corner without a stop
(small_tt, small_slow, small_fast). Why Newton fails in the converter even at the minimum step was
not found.

**Wider delay chain, tried and withdrawn.** Every stage of the chain and the integ_off inverter were
made four unit inverters wide (1.2 um / 1 um NMOS, 2.4 um / 1 um PMOS) on a 4.2 um MIM, about 80 fF
a node, with the gate lengths unchanged. In the clock_phases bench (pc0 before, pc1 after, at each
corner) eq_width moved from 3.245 to 3.208 ns at tt, 3.524 to 3.337 ns at slow and 3.077 to 3.095
ns at fast, every other figure it echoes by less than 2 ps, and vdda_ua rose by 0.6 to 0.8 uA. The
steps across the chain's edges fell to at most 0.26 ns at tt, where integ_late fell in four steps
(stop_tt_k4), but one step at slow still moved integ_late from 0.94 to 0.45 V (stop_slowneg_k4). Both
copies ran past their stops (to 8.6 and 15.1 us). With the deck at reltol = 1e-3 the slow converter
ran to the end (tc_k4, made by ``make time-converter``), but the fast converter stopped at 46.97 us
(final_fast) with the same signature, 4 ns after a TRACK request. The change is not a cure and was
reverted. The decks stay at reltol = 5e-4 (Gear, rshunt = 1e12, xtrtol = 7, 5 ns step limit). Lowering
chgtol resolves every small node of the converter and costs more than reltol = 5e-4 (table below).

**Deck time.** The options were compared on the first 3.3 us at slow (reset at 0.3 us and six
cycles after it), each alone in its folder with two to four other runs on the machine. Matrix loading
took 89 % of each run, so the Newton iterations measure the cost.

================================================  ========  ========  ==========  ========
Run and options                                   Accepted  Rejected  Iterations  Time (s)
================================================  ========  ========  ==========  ========
prof_base, reltol = 5e-4 (the deck)               5441      1409      27293       202
prof_r1, reltol = 1e-3                            4454      1029      22772       157
prof_c3, reltol = 1e-3, chgtol = 3e-15            5742      1674      28321       203
prof_c15, reltol = 1e-3, chgtol = 1e-15           7281      2286      34829       255
prof_k4, reltol = 1e-3, wider delay chain         4473      1021      22308       169
prof_k4_m10, as prof_k4 with a 10 ns step limit   4335      1041      22504       165
================================================  ========  ========  ==========  ========

reltol = 1e-3 saves 18 % of the iterations, and the wider chain costs nothing. A 10 ns step limit
saves nothing, because the steps between edges are set by the settling integrators. In prof_k4 a
half slot (31.25 ns) holds 44 points, 70 % of them in the 3 ns after the clk16 edge. Each clk16 edge
is two breakpoints of the clock source (the start and end of its 200 ps ramp) and, where the
controller's outputs move, two more of the output bridges about 340 and 540 ps later. After each
one ngspice restarts at first order with a tenth of the shorter of the last step and the gap to the
next breakpoint, a rule that no option changes, and that costs about ten points an edge. Most of
the other points lie between 0.34 and 2 ns after the edge (46 % of all points), where the logic
buffers, the SAR switches and the comparator switch in 20 to 50 ps steps. The clock reaches only the
controller's input bridge, which samples it at the analog time points, so a clock source without
breakpoints would move the controller's edges by up to a step. No such change was made.

Three full runs at slow record the deck time, none of them alone on the machine. The Gear deck at
reltol = 1e-3 before the merge took 2510 s (recorded above). The deck at reltol = 5e-4 took about an
hour with six converter runs sharing the machine (recorded above). The wider-chain deck at
reltol = 1e-3 took 2554 s of wall time and 2548 s of CPU with the load at 2.2 to 6.0 on 8 cores
(tc_k4, ``make time-converter``, runs/converter_time.txt); two converter runs of this work and the
block benches of the other worktrees ran beside it. That deck did not reach the end at fast, so the
final deck is the reltol = 5e-4 one. The aim of 12 minutes alone at slow is missed. The best figure
on the present circuit is 2554 s on a shared machine, from the deck that was not kept.

**Converter figures.** The final deck is the one before this work (reltol = 5e-4 and the delay chain
of 1 um inverters on 2.1 um MIMs). With it the fast converter (final_fast5) and the inverted slow
converter (final_neg_slow) ran to the end, in 53 and 56 minutes of wall time beside the CI run of
the main tree (load 10 on 8 cores). The tt converter run of this deck (final_tt) was stopped
unfinished to leave the machine to the other two, and the slow converter was not rerun with it. The
wider-chain deck at reltol = 1e-3 (tc_k4) is given for comparison.

=====================  ===============  ===============  =====================
Figure                 fast             slow inverted    slow, wider chain
=====================  ===============  ===============  =====================
coarse_error_lsb       0.7405           0.4993           0.4993
int1_peak_mv           155.5            119.7            122.7
analog_power_uw        161.4            122.4            123.0
sample_margin_ns       1.806            2.80             2.70
boot_stress_v          1.415            1.248            1.324
array_order_ns         0.075            0.154            0.157
trial_order_ns         2.298            3.97             3.866
=====================  ===============  ===============  =====================

Controller
----------

The controller (rtl/zoom_controller.sv) is the RTL that the converter deck runs through d_cosim. Its
comparator and quantiser clocks (cmp_clk, q_clk) pass through zoom_clock_gate
(rtl/zoom_clock_gate.sv), a latch that is open while clk16 is high and an AND with the inverted
clk16, so each gated clock is the low half of clk16 in the slots whose enable is set. The enables
are registered on the rising edge, as before. In the flow the module is replaced by
flow/controller/clock_gate_cells.v, in which sg13g2_lgcp_1 is clocked by a sg13g2_nor2b_1 of clk16
and rst_n. The timer then holds each enable to a clock-gating check against the falling clk16 edge.

**Testbench.** benches/controller_tb.sv drives the unchanged controller with phase-locked clocks
(clk16 at 62.5 ns, clk2 at 500 ns), a comparator model that decides 3 ns after each cmp_clk edge
whether a known input (in LSB, from -2 to 33) lies at or above the trial on the trial pins, and a
quantiser model that returns a listed bit 3 ns after q_clk. A cycle-level reference in the bench
gives every expected output, and every output is compared in each half slot of 406 cycles (80,550
checks). benches/controller_tb.py compiles it with ``iverilog -g2012`` in the run folder, runs vvp
and prints failures and reset_unknowns. A compile error, a vvp error, a log that stops before
``bench done``, or a missing or unreadable figure ends it with a non-zero status.

==========================  ==================================================================
Check                       What is compared
==========================  ==================================================================
Slot sequence               track_req in the second half of s7, integ_req from the middle of
                            s5 to the middle of s7, cmp_clk in the second half of s0 to s4,
                            q_clk in the second half of s3, and exactly one rising edge a cycle
                            of each request and of q_clk, five of cmp_clk
SAR register                trial in s0 to s4 against the bits decided so far, then k, for
                            every code 0 to 31, inputs exactly on the 31 code edges, and inputs
                            below 0 and above 32
Zoom levels                 level at s5 against k - M and k + 1 + M clipped to 0 and 32, every
                            code with both bits at M = 1, 2, 3 and pin code 00 (as M = 1)
Thermometer word            therm against level in every half slot, and every level 0 to 32 seen
Over-range                  15 clipped outward decisions at each end give no OVR, the 16th
                            raises it and a 500 ns int_rst pulse, a run of 36 gives a second
                            pulse at 32, OVR falls at the first decision that is not clipped
Zoom pin while running      m moved in s6 for the next cycle, 12 times, and level never changes
                            away from the s5 edge
Reset                       all 56 output bits read for X or Z with rst_n low and the clocks
                            stopped, after release before the first clock edge, with rst_n low
                            after three cycles, and after its release
==========================  ==================================================================

The bench was tried on seven edits of the RTL (both clip comparisons off by one, OVR after 15 and
after 17, pin code 00 passed as M = 0, q_clk a slot late, and one SAR decision dropped), and each
gave between 146 and 9,279 failures. The planted fault tests/faults/ovr_count_late.patch is the
late over-range count, which gave failures = 146 on a patched copy.

**Flow.** flow/controller/run.py runs the stock flow of ``$FLOW_HOME`` (platform ihp-sg13g2,
sg13g2_stdcell) with flow/controller/config.mk in build/controller_flow, or in ``$SIGNOFF_DIR``
under signoff, and then times 6_final.odb in one openroad session for each corner, with the
Liberty of that corner, the flow's SDC and parasitics from OpenRCX. Both sessions use the
platform's single set of extraction rules. The figures are the worse of the two corners, and the
route violations are the entries of the detailed router's report 5_route_drc.rpt, which must
exist. ``make controller-flow`` runs the same script.

==========================  ==================================================================
Setting                     Value
==========================  ==================================================================
Corners                     CORNERS = slow fast, sg13g2_stdcell_slow_1p08V_125C and
                            sg13g2_stdcell_fast_1p32V_m40C
Floorplan                   CORE_UTILIZATION = 35, PLACE_DENSITY = 0.6
Clock tree                  CTS_CLUSTER_SIZE = 8, CTS_BUF_DISTANCE = 100
Tracks                      0.48 um in x and 0.42 um in y on Metal1 to Metal5
Global routing              layer adjustment 0.3
Fill                        sg13g2_fill_1 and sg13g2_fill_2, no decap cells
Repair                      HOLD_SLACK_MARGIN = 0.1, SETUP_SLACK_MARGIN = 0.1,
                            TNS_END_PERCENT = 100
Seed and threads            OR_SEED = 7, NUM_CORES from the environment (2 by default)
==========================  ==================================================================

The SDC (flow/controller/constraint.sdc) sets clk16 at 62.5 ns and clk2 at 500 ns, a 5% derate
early and late, 10 fF on every output and a 0.2 ns input transition. cmp and qbit arrive 1 to
15 ns after the falling clk16 edge, because the comparator and the quantiser fire on that edge.
m and rst_n arrive 0.5 to 5 ns after the rising edge. Every other output must settle within 20 ns
of the edge that launches it. cmp_clk and q_clk have no output delay, because they are clocks to
the analog comparators, so they are timed only up to the clock-gating check.

The routed controller has 348 cells (4,471 um2, 42% of the core) on a 139 um square die. The
figures below are from ``signoff sim signoff/zoom_adc.toml controller_flow --out
build/sim/controller_flow``, which took 87 s on two threads, and the bench figures are from
``signoff sim signoff/zoom_adc.toml controller_tb --out build/sim/controller_tb``.

=====================  =========  =========  =========
Figure                 slow       fast       Limit
=====================  =========  =========  =========
setup_slack_ns         14.985     15.617     at least 0
hold_slack_ns          0.3569     0.1231     at least 0
route_violations       0                     at most 0
failures               0                     at most 0
reset_unknowns         0                     at most 0
=====================  =========  =========  =========

The worst setup path runs from cmp to the over-range counter. The clock-gating check of each
enable has 30.5 ns of setup slack at slow.

**Unknown gated clocks after reset.** A latch clocked by the inverted clk16 with no reset, as in the
library's clock-gating cell alone, left cmp_clk and q_clk unknown in the reset test (4 unknown bits
over two reads) because clk16 idles low, so the latch never opened before the first edge. The
gate's clock is now the NOR of clk16 and the inverted rst_n, which holds the latch open in reset.

**Latch borrowing hid the slack.** A first gate of a resettable latch (sg13g2_dlhrq_1) open in the
high phase and a sg13g2_nor2b_1 borrowed 0.5 ns at each latch, because the enables change just
after the latch opens, and OpenSTA then reports a setup slack of 0 at both corners. Moving the
enables to the falling edge removed the borrowing but dropped the first comparator clock after
reset (66 failures in the bench). The library's clock-gating cell keeps the rising-edge enables and
is timed as a gating check.

**Wrapper behaviour.** The d_cosim wrapper built before and after the clock gate was run in a
60 us ngspice deck of the wrapper alone (bridges as in zoom_adc, a reset at 40 us, m changed at 20
and 30 us, a comparator and a quantiser pattern), and the 56 output waveforms were equal at every
time point. That deck is not kept in the tree, and the converter deck was not rerun.

Characterisation
----------------

The real-number model takes its parameters from the command bench ``characterise`` in
benches/extra.toml (``signoff sim benches/extra.toml characterise --corner tt``), which runs
``python3 -m zoomadc.characterise``. The same function serves the model's own benches, so every
parameter comes from ngspice runs at the model run's corner and mismatch sample, through that run's
header and netlist. It runs five decks in the run folder, one after the other and each on one thread:

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Deck
     - Circuit and stimulus
     - Parameters
   * - integrators
     - ota1 (extracted) with lumped 2 pF arrays, integrator2 and the quantiser's summing load, clocked
       for 16 cycles from a 3 us reset. The bottom plates step 80 mV apart in the hold of cycle 14.
       AC and noise follow in INTEG with the 1 Gohm holds at the transient's levels.
     - offsets at the end of INTEG of cycle 13, settling of the y1 step and of the y2 step one cycle
       later, DC gains at 10 Hz, ota1's loop crossover, ota1's input noise, Cint1, Cint2 and Cs2
   * - sampling
     - the positive zoom array with its bootstrap switch in TRACK, the boosted gate held at its level
       after a 60 ns transient; an rppd and an rhigh resistor on their own
     - sampled noise variance, the poly resistor noise check
   * - capacitors
     - the cap_cmim units of both zoom arrays and of the SAR CDAC, sized as in the netlist
     - the 32 unit capacitances a side, the SAR weights a side
   * - comparator_trim
     - the production trim search of benches/comparator_trim.py, at 27 C and 1.2 V, then the kept
       code at the corner
     - signed offsets before and after trim
   * - quantizer
     - benches/quantizer_offset.sp with the run's header and netlist
     - trip point referred to w = y1 + 2 y2

The offsets are the differential input of each OTA with its output at zero, v(inp) - v(inn) less
y / A, with the sign of the ota1_offset bench. Each INTEG step then moves y1 by -a1 times ota1's
offset. The comparator and quantiser offsets are the differential inputs at which the decision turns
to 1. The settling time constant is (t99 - t90) / ln 10 of each step, where t90 and t99 are the
crossings of 90 % and 99 % of the step from its level before INTEG to its level at the end.
ota1_unity_hz is the crossover of the return ratio of ota1_loop, at which the integrator's
closed-loop response falls, and agrees with 1 / (2 pi tau) within 7 %.

The noise of ota1 is read with its inputs and outputs on the port sources, as the differential
short-circuit output current through a noiseless current-controlled source, and referred to the
differential input by .noise. A fit of S = W + K / f from 1 kHz to 3 MHz gives the white density
(the square root of W) and the flicker density at 10 kHz (the square root of K / 10 kHz). Above about
5 MHz the input-referred density falls with the amplifier's internal poles and is left out. The
sampled noise is the .noise variance, integrated from 1 kHz to 100 GHz, of the top plate against the
mean of the 32 bottom plates, doubled for the two arrays. The three noise figures are .noise
estimates of a clocked circuit and are labelled so in the result.

The kit has mismatch models for its MIM capacitor and its poly resistors: cap_cmim draws a factor
of 1 % over the square root of its area in um^2 (0.16 % for the 62.5 fF unit), and rppd and rhigh
draw their sheet resistance, width and length through r3_cmc. No documented matching figure is
used, and the label list for one stays empty. ngspice draws in the order in which it expands the instances, so a
parameter belongs to the seed of the run, not to the same device of the converter deck. The ota1
offset happens to agree with the ota1_offset bench, whose instances come in the same order
(1.258 mV here and 1.257 mV there at seed 3, 54 uV and 55 uV at seed 1).

Nominal results, ``signoff sim benches/extra.toml characterise --corner C``, schematic except the
extracted ota1:

================================  ==========  ==========  ==========
Parameter                         tt          slow        fast
================================  ==========  ==========  ==========
ota1_gain                         5949        5337        3782
ota2_gain                         402.3       477.0       365.4
ota1_tau_s (ns)                   10.99       10.40       11.20
ota2_tau_s (ns)                   12.00       12.58       12.08
ota1_unity_hz (MHz)               13.95       15.30       13.31
ota1_white_v_rthz (nV/rtHz)       17.8        14.4        21.1
ota1_flicker_v_rthz_10k (nV)      74.3        65.5        80.4
sampling_noise_v2 (V^2)           4.22e-9     2.98e-9     5.58e-9
cint1_f (pF)                      4.001       4.399       3.602
cs1 unit (fF)                     62.51       68.65       56.38
ngspice CPU (s)                   38.4        42.7        37.1
================================  ==========  ==========  ==========

At tt the integrators deck takes 20 to 25 s of CPU, the comparator search 13 s, the quantiser 2 s
and the rest 2 s. Mismatch samples were run outside signoff with headers that name the kit's
mismatch libraries: seed 3 at tt took 36.4 s and seed 2 at slow 46.4 s of ngspice CPU. The comparator
search instantiates the comparator alone, as the comparator_trim bench does, and gives the same
offsets at the same seed (-0.75 mV before trim at tt, seed 3, in both).

**Reset switches on in the AC runs.** The first gain read 0.7. The operating point of an AC or noise
analysis takes a pwl source at its value at time zero, so the 3 us reset of the first integrator was
on. The deck now alters the reset sources to their levels after the reset before any AC run.

**AC operating points.** With only the 1 Gohm holds and the port sources, Newton, gmin stepping and
source stepping failed for the first AC run of each amplifier, and ngspice fell back to its
transient continuation, which converged. The integrators deck accepts that fallback after its
transient and nowhere else, because the circuit holds no latch and its DC solution is unique. The
gain read this way is 75.5 dB at tt, equal to ota1_ac in run D. The sampling deck is checked the
same way.

**Noise with loaded outputs.** Loads of 10 kohm on ota1's outputs, meant to keep the open loop at its
operating point, left the noise analysis with no operating point. The outputs now stay on their port
sources and the noise is read as their current. A noise analysis also needs ``save all`` after the
transient's save list, or it reports that no data was saved.

**Poly resistor noise.** The sampling deck reads the noise of an rppd and an rhigh resistor on their
own and stops the characterisation unless each lies within 20 % of 4kTR. Both read 1.000 times 4kTR
at tt. No poly resistor lies in the ota1 or sampling noise paths, so the check guards the kit and
not these figures.

**Trim session.** The comparator search runs ngspice in the working folder, where it reads the
kit's .spiceinit, and needs PDK set. The characterisation runs it from the run folder with PDK set to
the kit.

**Datasheet curves.** doc/plots.py draws doc/ota1_loop_gain.png from the ota1_loop runs at tt, slow
and fast (``signoff sim signoff/zoom_adc.toml ota1_loop --corner C``, ota1 extracted and its
neighbours schematic, phase margins 87.4, 87.0 and 83.0 degrees), whose deck writes the INTEG loop
curve to ota1_loop_integ.txt. The same script draws the first integrator's peak swing per corner
from the converter runs of a ``signoff run``. No converter run was made for it, so that figure is not
drawn yet. The script needs matplotlib, listed in doc/requirements.txt and not installed by CI.

Model
-----

rtl/zoom_adc_model.sv is a real-number model of the converter around the unchanged controller RTL.
Its testbench top generates CLK16 and CLK2 and answers the controller's strobes. At the fall of
TRACK the input u is sampled with its noise. At each rise of the comparator clock the SAR decides on
the controller's trial word through both CDAC arrays and the trimmed comparator offset, and at the
rise of the quantiser clock the quantiser decides on w. At the end of INTEG both integrators take
the charge of that cycle, with the thermometer word that the controller holds through INTEG. In
difference form, with the bit from w[n] = y1[n] + 2 y2[n] - Vos,q:

.. math::

   Q[n] = \sum_i C_{p,i} (V_{CM} + u_e/2 - V_{p,i}) - \sum_i C_{n,i} (V_{CM} - u_e/2 - V_{n,i}),
   \quad u_e = u[n] + V_{os,1}

   y_1^\infty = \frac{C_{int1} (1 + 1/A_1)\, y_1[n] + Q[n]}{C_{int1} + (C_{s1} + C_{int1})/A_1},
   \quad y_1[n+1] = y_1[n] + (1 - e^{-t_{int}/\tau_1}) (y_1^\infty - y_1[n])

   y_2^\infty = \frac{C_{int2} (1 + 1/A_2)\, y_2[n] + C_{s2} (y_1[n] + V_{os,2})}{C_{int2} + (C_{s2} + C_{int2})/A_2},
   \quad y_2[n+1] = y_2[n] + (1 - e^{-t_{int}/\tau_2}) (y_2^\infty - y_2[n])

Unit i of the positive array sits on VREFP when thermometer bit i is set, and unit i of the negative
array on VREFN when bit 31 - i is set, as in the modulator netlist. With equal units Q reduces to
Cs1 (u - v) with v = (level - 16) x 52.5 mV, so a1 = Cs1/Cint1 and a2 = Cs2/Cint2. The settled INTEG
time t_int is 120 ns. An OVR reset clears both integrators at the end of that cycle's INTEG. The
output word is the level, and the spectrum is taken of (level - 16) x 52.5 mV.

Noise is added to u once a cycle from one seeded xorshift generator, drawn in a fixed order so that a
run with one source switched off keeps the others' sequences. Every noise figure is a .noise
estimate, because ngspice has no periodic noise analysis and its devices are silent in transient.

==========================  ==================================================================
Source                      Per-cycle value in the model
==========================  ==================================================================
kT/C sampling               Gaussian, variance sampling_noise_v2
ota1 white                  Gaussian, variance e_w^2 (pi/2) f_cl, folded from the closed-loop
                            bandwidth f_cl (ota1_unity_hz)
ota1 flicker                sum of nine first-order sources with corners two a decade from
                            100 Hz to 1 MHz, each of variance K ln(sqrt(10)), for a one-sided
                            density K/f with K = e_f^2 x 10 kHz
==========================  ==================================================================

The flicker noise reaches the input with a gain near 1, because the top plates are reset to VCMX
every cycle and the OTA's low-frequency noise is not sampled away.

Every parameter comes from characterise() at the run's corner and mismatch sample, through the
netlist and header that signoff gives the command bench.

=============================  ===================================================
Model parameter                characterise() key
=============================  ===================================================
Cp,i, Cn,i                     cs1_p_f, cs1_n_f (32 units each)
Cint1, Cs2, Cint2              cint1_f, cs2_f, cint2_f
A1, A2                         ota1_gain, ota2_gain
Vos,1, Vos,2                   ota1_offset_v, ota2_offset_v
tau1, tau2                     ota1_tau_s, ota2_tau_s
SAR units and dummy            sar_weights_p, sar_weights_n
comparator offset              comparator_offset_v (trimmed, at the corner)
Vos,q                          quantizer_offset_v (referred to w)
noise                          sampling_noise_v2, ota1_white_v_rthz,
                               ota1_flicker_v_rthz_10k, ota1_unity_hz
=============================  ===================================================

The model is built with Verilator (``--binary``, one build job). Icarus runs the same source, but
2^20 cycles take about 400 s there against 7 s in Verilator. ``python3 -m zoomadc.model`` runs 2^20
cycles at M = 1 from a JSON file of characterise() keys or from ideal values. With ideal values it
gives dr_db = 120.47 with a y1 peak of 78.8 mV and a y2 peak of 32.8 mV at -60 dBFS, and the test
tests/test_model.py holds it within 2 dB of the same loop written apart in Python. With the
hand-written set tests/cases/model_parameters_typical.json, which is no characterisation, it gives
110.70 dB.

In model_swing the model replays the transistor run: it takes the sampled input of every cycle
from the deck, drives the controller's comparator and quantiser inputs so that the controller
repeats the recorded codes and bits, and starts from the deck's y1 and y2 at the INTEG before the
first sample. Both swings are read at the end of INTEG. A 10 uV shift of every input moves the
replayed y1 swing by less than 1 % (tests/test_model.py).

**Tone bins scaled twice.** The first runs of model_dr read about 1 dB low, because the excluded
tone bins were scaled back to the whole band both in model.py and in band_power. model.py now
leaves that to band_power.

**Replayed y2 drifts.** The first tt run gave y1 within 1.4 % of the transistors but y2 45 % off and
25 cycles whose w had the wrong sign. With the bits held, the loop no longer corrects a constant
error, which y1 integrates once and y2 twice. The replayed y1 fell behind the transistors' by a
steady 40 uV a cycle, which is an input-referred difference of 79 uV, and y2 followed a parabola
to 42 mV at cycle 100. The per-cycle steps agree: a fit of the transistors' records gives
a1 = 0.4976 and a2 = 0.2515, and the model 0.4999 and 0.2493. y1 is still compared as replayed, for
the locked row. y2 and the signs of w are compared on a second replay whose ota1 offset takes up the
fitted y1 drift, which does not depend on y2, so a wrong second integrator stays visible. On the
same records Cs2 halved, doubled or removed gives 51 to 97 % and 100 % y2 error and 8 to 14 flipped
signs, and w = y1 gives 14. A sign mismatch is a cycle whose bit disagrees with w - Vos,q by more
than 5 mV, about the quantiser's offset spread. The transistors' own w disagrees with its bits in no
cycle by that rule.

Results
~~~~~~~

The figures below come from the schematic, except the extracted ota1, with the characterisation of
zoomadc/characterise.py in each run. model_dr's dr_db carries kT/C and ota1 noise that are .noise
estimates. A single 2^20-cycle record estimates the noise of the 100 Hz band with a spread of about
22 % (about 1 dB), so the three samples of a corner differ by up to 2.7 dB in part from the record
alone.

========================  =================  =================  =================
model_dr                  tt                 slow               fast
========================  =================  =================  =================
dr_db, 3 samples          110.40 to 113.12   112.55 to 114.31   110.10 to 112.32
y1 peak (mV), -60 dBFS    116.3 to 129.1     69.3 to 115.5      116.4 to 120.8
========================  =================  =================  =================

All nine come from ``signoff sim signoff/zoom_adc.toml model_dr --corner tt,slow,fast -j 2``. The
tt sample 1 (112.19 dB) splits its in-band noise of 1.93e-12 V^2 into kT/C 4.6e-13, ota1 white
8.6e-13 and ota1 flicker 4.4e-13 V^2, read on each source's own sequence, and gives 4.8e-13 V^2
with every source off. One run, characterisation included, took 66 to 75 s of wall time with two
running beside the converter deck.

The planted fault tests/faults/ota2_cint_cmfb_size.patch gives 55.6 and 61.4 dB on two tt samples
of a patched copy (``signoff sim signoff/zoom_adc.toml model_dr --corner tt --samples 2``), with
y2 peaks of tens of volts. The model has no output limit, so such peaks only say that the loop has
lost its stability.

=====================================  ===========  ============================================
model_swing, tt                        Figure       Note
=====================================  ===========  ============================================
swing_error_pct                        1.40 %       y1 138.9 mV transistors, 140.8 mV model
y2_error_pct                           1.55 %       aligned replay, 41.2 mV and 40.6 mV
sign_mismatches                        0            aligned replay, 5 mV dead band
alignment_offset_uv                    79.2         input-referred
unaligned_y2_error_pct                 45.3 %       for information
free_y1_swing_mv                       134.1        own decisions on the recorded inputs, 3.5 %
=====================================  ===========  ============================================

All come from ``signoff sim signoff/zoom_adc.toml model_swing --corner tt``, whose converter deck
took 43 minutes and the whole run 44 minutes of wall time. Only tt has been run.

``make model-modes`` runs the bench model_modes of benches/extra.toml at tt, nominal, and writes
runs/model_modes.txt. Each dr_db is a 2^20-cycle run at -60 dBFS, and each peak a 2^14-cycle run of
the full-scale 10 kHz sine.

=============================  =========  =========  =========
Mode                           dr_db      y1 peak    y2 peak
=============================  =========  =========  =========
M = 1                          111.18     90.1 mV    30.8 mV
M = 2                          111.56     119.3 mV   46.0 mV
M = 3                          109.70     160.1 mV   78.6 mV
=============================  =========  =========  =========

A 0.85 V peak sine, beyond the 0.84 V range, leaves the range at cycle 44 and comes back at cycle
53. OVR rises at cycle 56, after 16 clipped outward decisions, resets both integrators, and the loop
runs without a clipped decision and within its in-range y1 peak from cycle 61 on, 8 cycles after the
input came back. Against the sampling capacitor, with Cint1 scaled with it so that a1 stays 0.5,
dr_db is 109.47, 110.29, 111.18 and 111.97 dB at 0.5, 1, 2 and 4 pF a side, because ota1's white
and flicker noise, which do not scale with Cs, hold most of the band's noise at 2 pF. Against the
loop order at M = 1, dr_db is 84.77 dB for the first-order loop (w = y1), 111.18 dB for the product's
second order and 112.36 dB for a third order with w = y1 + 1.347 y2 + 0.756 y3 and a3 = 1/4 (ideal third
integrator). The third order gains little, because the band's noise is thermal and flicker rather
than quantisation.

**Replayed y2 drifts at slow and fast.** In the model_swing runs of ``.ci/run`` on commit 049617e
(run I, which was stopped after those runs had ended, so that the two rows could be listed) the
locked swing_error_pct held at every corner (1.40, 0.28 and 6.27 %), but the aligned replay's y2
missed at fast (52.8 %) and its w disagreed with the recorded bit in 9 cycles at slow and 30 at
fast. The saved records (y1 and y2 at the end of INTEG, cycle by cycle) were read again. The
difference in y2 grows steadily, by -0.40 mV a cycle at fast over cycles 1 to 55 (to -19 mV) and by
+0.12 mV a cycle at slow (to +6 mV). Most of it is a2 times a y1 difference that the alignment
leaves nearly constant: the replayed y1 sits 1.03 mV below the transistors' on average over those
cycles at fast and 0.43 mV above at slow, a difference that appears within the first five cycles,
while the alignment fits only a line through zero. That accounts for -0.26 and +0.11 mV a cycle. At
fast the transistors' y1 also moves by 0.38 mV on average between the end of INTEG and the start of
the next, where Cs2 takes it, and the model takes y1 at the end of INTEG. The second integrator's
own step was ruled out: the clocked characterisation deck, with its y2 read one cycle apart and run
once at fast on the same netlist (outside the project, not committed), gives it as -8.8 uV referred
to its input. At slow the y2 swing still agrees (0.03 %), since a drift shifts y2 without widening
it, but w sits 5 to 11 mV above the transistors' in the nine flipped cycles. The transistors' own w
of the previous INTEG agrees with every recorded bit at all three corners, so the records and the
sign rule are sound. The mend, not yet made, is an alignment that also takes the first cycles'
constant y1 difference, and y1 sampled for Cs2 where the circuit samples it. The source of the first
cycles' difference is not yet traced. Both rows stay pending with these figures.

Two mends were then tried on the same records, outside the bench, by running the model binary of
each model_swing run folder again with its replay file and edited parameters (scripts kept outside
the project). Neither is in benches/model_swing.py yet, so the rows stay pending.

================================================  ==============  ==============  ==============
Replay of the run I records                       tt              slow            fast
================================================  ==============  ==============  ==============
as in the bench: y2 error, sign mismatches        1.55 %, 0       0.03 %, 9       52.8 %, 30
fit of a constant and a slope to the y1           1.18 %, 0       0.03 %, 0       24.3 %, 11
difference (start y1 and ota1 offset)
the same, with the mean y1 change from the end    1.10 %, 0       0.31 %, 1       7.07 %, 0
of INTEG to the next INTEG added to ota2's
offset (-0.18, +0.13 and +0.38 mV)
================================================  ==============  ==============  ==============

The constant fitted to the y1 difference is 0.24, 0.65 and -1.37 mV, and the slope corresponds to
86, 37 and -194 uV at the input. Both mends take figures from the transistor run that is replayed,
as the first alignment does, and neither can absorb a mis-weighted second integrator, whose error
follows the pattern of y1 rather than a constant. The y1 change between the end of INTEG and the
Cs2 sample is the circuit's own (OTA1's output moves in HOLD while the summing switches and the
quantiser's stored offset load it) and belongs in the model as a characterised figure rather than as
a fit.
