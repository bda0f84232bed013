Design review
=============

The architecture was reviewed before any circuit was drawn, by reviewers who had only the
specification, the plan and the locked limits. The table keeps each finding, the fix taken into the
plan and the test or run that covers it. Findings C1 to C5 come from a second reading of the plan
against the specification; nothing was simulated for them, so each was checked against the circuit
as built. Findings D1 to D7 come from a review of the first transistor-level converter, partly
measured on its runs and partly read from its netlists. Findings E1 to E8 come from a review of the
converter with ota1 drawn and the model in place, measured on its sign-off runs and read from its
benches, model and code. Findings F1 to F4 come from a reading of that converter with the sign-off
fitted to two cores, partly measured on copies of its benches with more probes. Finding G1 comes
from a whole-converter run with reset released at a clock edge, and G2 from a latch-up check of the
ota1 layout outside the sign-off command.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Two free-running 1-bit loops diverge after a 10 uV input difference, so a comparison of the
       model's y1 swing with the transistors' misses 15 % in about half of all draws. The continuous
       y1 also carries the charge-transfer step that a once-a-cycle model lacks.
     - blocks model agreement
     - The model replays the transistor run's sampled inputs, codes and bits, and both swings are
       read at the end of INTEG. The free-running figure is printed beside it.
     - converter at every corner (swing_error_pct, y1 read at the end of INTEG). tests/test_model.py
       shifts the input by 10 uV and holds the replayed y1 swing within 1 %.
   * - R2
     - AC and noise decks leave nodes that only capacitors and gates touch at whatever level gate
       leakage gives, so gain and margins are taken at a bias the clocked circuit never has.
     - blocks the OTA rows
     - Bench-only DC holds of 1 Gohm to the levels that a clocked transient of the same netlist
       settles at. Gain is read at 10 Hz, below the dominant pole and above the holds' corner.
     - ota1_ac, ota1_loop, ota2_loop. The AC gain was compared once with a transient, recorded in
       the design notes.
   * - R3
     - With the trial bits complemented on the negative side and no fixed dummies, every SAR
       threshold sits half an LSB high, so sample 42 of the converter run lands 0.997 LSB from its
       code centre before any other error.
     - blocks coarse_code
     - The positive dummy stays on VREFN and the negative dummy on VREFP, which gives (c - 16) LSB.
     - converter (coarse_code rows); sar_transfer bisects all 31 code edges at every corner, held to
       0.2 LSB by the project row sar_edge_error (0.016 LSB at tt, slow and fast).
   * - R4
     - A 0.8 V reference range leaves no room above full scale, so offsets overload the loop, M = 3
       saturates the second integrator and OVR misses real over-range.
     - blocks int1_swing at the corners, M = 3 and over-range
     - References at 1.02 and 0.18 V, a2 = 1/4 with w = y1 + 2 y2, pin code 00 as M = 1, OVR after
       16 clipped outward decisions.
     - int1_swing rows at every corner. The model runs at M = 1, 2 and 3 and the controller bench
       with over-range sines come with those parts and are listed.
   * - R5
     - The first SAR trial arrives through a shorter path than the advanced top-plate phase, so at
       the slow corner the bottom plates can be pulled to the trial level before the sample is
       frozen.
     - blocks coarse_code
     - The SAR rails reach the references only through a HOLD enable that rises after the
       bootstrapped switches are off.
     - converter prints sample_margin_ns, held above 0 ns at every corner by the project row
       sample_margin (met at tt, slow and fast). The first trial is also gated by HOLD in the
       array, and trial_order holds it behind the fall of ptop at every corner.
   * - R6
     - At the start of TRACK a bootstrapped gate rises to about Vin + VDDA while a drain still sits
       at VREFN, up to 2.1 V across thin oxide.
     - degrades lifetime
     - Unit switches on a shared bootstrapped gate, and both rails of every array shorted in the gap
       before TRACK.
     - converter prints boot_stress_v, held to 1.5 V at every corner by the project row
       boot_stress (met at tt, slow and fast).
   * - R7
     - Transmission gates that pass the input in TRACK hardly conduct at 0.6 V, 1.08 V and -40 C.
     - risk to coarse_code and dynamic range
     - Steering by one PMOS and one NMOS to rails that carry only reference levels; the input passes
       through bootstrapped NMOS switches.
     - converter and converter_negative at the slow corner (met).
       make crossings runs each block's shortest bench at slow, 1.08 V and -40 C and at the other
       crossings (runs/crossings.txt).
   * - R8
     - Six runs of the 100-cycle deck in CI take 58 to 82 minutes at the plan's 20 minutes a deck.
     - risks the CI time limit
     - Deck time recorded by a make target at the slow corner; start-up without the SAR and arrays'
       logic; one ngspice session a trim sample; faults only on short benches.
     - make time-converter, whose record is runs/converter_time.txt. The Gear deck misses the
       aim: the converter bench took 45.7 CPU minutes at slow, and the plain deck 43.2 before it
       (D1, E1). Run P (.ci/run of commit d838fff) took 66 minutes of wall time and 369 CPU
       minutes on 8 cores, listed as ci_time in signoff/pending.
   * - R9
     - A bench that holds characterisation, the whole deck and the model meets signoff's 30-minute
       run limit first.
     - blocks model agreement on a slow day
     - Run time-outs of minutes = 100 on converter, which holds the deck, the characterisation and
       the replay, and on converter_negative, because the Gear deck at reltol = 5e-4 took about an
       hour a corner with six runs sharing the machine.
     - signoff/zoom_adc.toml.
   * - R10
     - The noise rule counted OTA flicker noise with a gain of 3.3 and white noise folded 10.9
       times.
     - degrades the stretch margin
     - Allowance stated at 85 C with Cs 10 % low: white at most 50 nV/rtHz folded, flicker at most
       100 nV/rtHz at 10 kHz with gain 1.
     - model_dr prints the .noise densities that it used (ota1_white_nv_rthz,
       ota1_flicker_nv_rthz_10k) and the in-band noise of each source, at every corner and sample.
   * - R11
     - No configuration of kind analog was planned, so the drawn OTA1 would escape DRC, LVS and
       extraction.
     - requirement unchecked
     - signoff/ota1.toml of kind analog, with the locked corners and rows.
     - signoff run signoff/ota1.toml: DRC, LVS, extraction and the OTA rows on the extracted
       netlist.
   * - C1
     - With y2 left off the quantiser (w = y1) the loop is first order, yet every row passes,
       because the swing comparison replays the transistors' bits and the DR run uses the model's own
       loop. Real DR would be near 92 dB.
     - hides a wrong second integrator
     - The replay also compares y2 with the transistors' y2, and the model's sign of w with each
       recorded bit outside a 5 mV dead band. Both are read on a second replay whose ota1 offset
       takes up the fitted y1 drift, because with the bits held a constant input error is integrated
       twice into y2.
     - Project rows model_y2_agreement and model_sign_agreement at every corner, listed as unmet
       (E4), and the step rows that replaced them as the guard (E4).
   * - C2
     - The first OTA's phase margin is judged on the schematic only, so layout capacitance that costs
       a few degrees goes unseen.
     - requirement unchecked
     - signoff/ota1.toml carries the DC gain row and both ota1_loop phase margin rows at every
       locked corner.
     - signoff run signoff/ota1.toml, on the extracted netlist.
   * - C3
     - A run from the rising zero crossing covers only the positive half of the range, so a steering
       fault on the low units would pass every row.
     - hides half of the feedback DAC
     - A project row runs the same deck with the input inverted.
     - converter_negative, with its project rows at every corner.
   * - C4
     - A trim code searched again at every corner hides the drift of a code that production sets
       once.
     - hides trim drift
     - comparator_trim searches at 27 C and 1.2 V, keeps the code, and reports the offset at the
       corner's temperature and supply.
     - The locked row runs its samples at tt alone, where the two conditions are the same, so the
       project row comparator_offset_trimmed_corners runs 10 samples at slow and fast.
   * - C5
     - OTA1 stability is checked only in INTEG, while HOLD has the larger feedback factor and the
       faster loop.
     - hides a low margin
     - ota1_loop and ota2_loop run in both phases with each phase's switch states and loads and
       print the lower margins.
     - ota1_loop and ota2_loop at every corner.
   * - D1
     - The converter runs stopped with a time step too small at slow (22.78 us), fast (16.97 us) and
       fast inverted (11.97 us). Newton failed at every step size after trapezoidal ringing: every
       kit MIM capacitor has 55 mohm in series, a femtosecond RC that the trapezoidal rule never
       damps.
     - blocks coarse_code and int1_swing at slow and fast
     - Gear integration, one set of options for every corner and both polarities, reltol 1e-3.
     - converter and converter_negative at every corner. On the merged circuit the decks also
       needed reltol = 5e-4, for the cause at the end of the eq pulse that E2 records.
   * - D2
     - The bootstrap switch released its bottom-plate pull-down 0.3 ns after the gate started to
       rise, so the input device conducted from the signal input to ground every cycle (43 to 106 fC
       in the first 3 ns of TRACK).
     - loads the sensor's input every cycle
     - The pull-down turns off first; a second inverter then enables the top switch and lifts the
       gate from VDDA, so the bottom plate does not dive below ground. The same path at the end of
       TRACK (up to 59 fC) is closed too: the pull-down comes on only once the gate has fallen.
     - bootstrap_track (1.0 to 1.8 fC at the start of TRACK; below 0.01 fC at the end, held to 2 fC
       at every corner by the project row boot_turn_off_path); boot_stress at every corner.
   * - D3
     - OTA1's folding nodes sat at 0.33 V at slow, so with the outputs 300 mV apart and the 90 mV
       common-mode kick of INTEG the gain fell to 34 dB. ota1_ac read the gain only at the quiescent
       point.
     - risks int1_swing and the loop gain at slow
     - Booster widened to 10 um and cascodes to 20 um; folding nodes at 0.29 V at slow.
     - ota1_ac prints dc_gain_swing_db, held to 50 dB at every corner by the project row
       ota1_swing_gain.
   * - D4
     - The comparator's trim code, stored at 27 C and 1.2 V, was read back only at tt, where the
       conditions are the same, so the drift of a kept code was never exercised.
     - hides trim drift
     - A project row on 10 samples at slow and fast.
     - comparator_offset_trimmed_corners.
   * - D5
     - Six block decks (phases_clock, phases_logic_buffer, phases_quantizer, phases_zoom_dac,
       sar_adc_codes, sar_comparator_speed) ran in neither CI nor make.
     - nothing kept them working
     - Benches of benches/extra.toml, run at the corner crossings by make crossings; sar_adc_codes
       grew into the 31-edge sar_transfer bench of CI.
     - make crossings (runs/crossings.txt); sar_edge_error.
   * - D6
     - Each zoom array's VREFP rail switch opened one inverter delay before the top-plate switches,
       so 17 to 22 fC of its channel charge could land on rail_p while the top plates still led to
       the virtual grounds (read from the netlists, up to 0.03 LSB).
     - DAC error every cycle
     - integ_b follows integ, and each array drives its own rail gates one and two stages later.
     - converter prints array_order_ns, held above 0 ns by the project rows array_order and
       array_order_negative.
   * - D7
     - The SAR's first trial reached its steering gates three or four gate delays before ptop fell,
       so near the negative peak the 16-unit group shared about 2 fC with the input (read from the
       netlists). sample_margin timed the reference enable, not the trial.
     - coarse error near the negative peak
     - Every steering gate of sar_cdac is gated by HOLD.
     - converter prints trial_order_ns, held above 0 ns by the project rows trial_order and
       trial_order_negative.
   * - E1
     - Nine 100-cycle transistor decks (converter, converter_negative and model_swing at three
       corners) made .ci/run 493 CPU minutes (run J). A 2-core machine needs over 4 hours against
       CI's 120 minutes, and model_swing repeated the converter deck that the converter bench had
       already run.
     - nothing lands on a small machine
     - One command bench, converter, runs the deck once a corner, characterises and replays it, and
       prints the converter's and the replay's figures. The deck was profiled and three cuts were
       tried: clocks fed without breakpoints, reltol = 1e-3, and maxord and itl4. None was adopted
       (design notes, Converter deck).
     - Run P: 66 minutes of wall time and 369 CPU minutes on 8 cores, of which the six converter
       runs took 269, against an aim of 60 and 200. Not met, and listed as ci_time in
       signoff/pending.
   * - E2
     - At reltol = 1e-3 a Newton attempt across the end of the eq pulse diverges through a
       bootstrap switch's floating boot-capacitor loop to NaN, and ngspice 45 retries from the NaN
       iterate, so the run stops with a time step too small.
     - stops the converter; forces reltol = 5e-4
     - Cause recorded. Every floating node of the bootstrap switches and the clocked arrays has its
       estimated capacitance to ground. The six converter decks at reltol = 1e-3 did not all reach
       the end (slow stopped at 16.474 us), so the decks keep 5e-4.
     - converter and converter_negative at every corner.
   * - E3
     - Characterisation and the OTA benches loaded y1 and y2 with 0.30 and 0.60 pF to VCM in every
       phase, where the modulator connects the quantiser's units and Cs2 only in some. tau2 read
       12.0 ns against 4.9 ns, unity1 13.95 against 16.2 MHz, the OTA noise per cycle 16 % low.
     - model and margins at a load the circuit does not have
     - The netlist's quantiser and second integrator with their clocks in every characterisation
       deck and in ota1_ac, ota1_loop, ota1_offset, ota2_loop and startup, with the netlists' wire
       loads.
     - The OTA, offset and start-up rows at every corner, read again on the new benches.
   * - E4
     - The open-loop replay turns a constant input difference e into a y2 error of a1 a2 e n^2 / 2,
       about 15 % of the swing for e = 10 uV, and peak-to-peak is blind to a shift. The mends fitted
       constants to the judged record.
     - the y2 and sign rows cannot be met honestly
     - A step replay starts every cycle from the transistors' y1 and y2. Project rows hold each
       integrator's step to 15 % and the signs of w to 2 cycles. The open-loop rows stay printed and
       listed, and nothing more is fitted to them.
     - model_step_y1_agreement, model_step_y2_agreement and model_step_sign_agreement at every
       corner. make model-slips (runs/model_slips.txt): Cs2 halved fails the y2 row and w = y1 the
       sign row.
   * - E5
     - FULL_SCALE_POWER = 0.8 ** 2 (3 dB optimistic) and a kT/C sigma of sqrt(2 x sampling_noise_v2)
       each passed every model test.
     - the dynamic range's scale is unpinned
     - A kT/C-only model run at sigma = 1 mV must give sigma^2 x 1e-4 of in-band noise within 25 %
       and dr_db within 1 dB, and the ideal run must follow the reference loop cycle by cycle.
     - tests/test_model.py. Each slip applied to a copy fails it (design notes, Model).
   * - E6
     - The quantiser's y2 weight, the INTEG width and the references were typed into the model, and
       y1's movement between the end of INTEG and Cs2's sample at the end of HOLD was left out.
     - the model is partly assumed
     - characterise() measures weight_y2, integ_width_s, the references from spice/references.param,
       and a gain and offset of y1 in HOLD at the run's corner and sample, and the model uses them
       with no default.
     - model_dr and converter at every corner. The HOLD deck does not reproduce the 0.38 mV that
       the fast converter showed between INTEGs (design notes, Characterisation).
   * - E7
     - model_dr read one record a sample with the same noise seeds at every corner, so the worst of
       three sat about 1 dB under the expected figure through the same records, and it printed no
       tone level (0.88 to 0.97 of the amplitude where the 15 to 16 transition falls in the tone).
     - corner comparison confounded, a gain error unseen
     - Ten records a sample with seeds from the corner, the sample and the record, and the tone
       level printed in dBFS beside dr_db.
     - dynamic_range at every corner. make model-dr-spread (runs/model_dr_spread.txt): groups of
       ten spread by 0.25 dB.
   * - E8
     - Two in-band noise computations, a reader that nothing called, four copies of one number
       parser, two copies of the two-port AC blocks, and the untrimmed comparator offset left blank
       in the specification table.
     - maintenance, a reported figure missing
     - One in-band noise function (spectrum.inband_powers), the reader removed, one number reader
       (zoomadc/reading.py), one generated AC block per amplifier, and the statistic rows shown
       with their statistic.
     - tests/test_spectrum.py, tests/test_characterise.py, tests/test_spec_table.py.
   * - F1
     - OTA1's output common mode moved by 136 mV every cycle, from +51 mV in TRACK to -87 mV at the
       start of INTEG at fast, and the startup row read it only at the end of TRACK.
       ota1_swing_gain held its 300 mV about the settled level alone.
     - range lost, unseen by any row
     - Each OTA precharges its refresh capacitors from its own replica of the vbn branch, not the
       shared vbn line, and the zoom rails follow rails_b, which drives the bottom plates before
       the summing switches close. startup prints the largest error of each integrator over a
       whole cycle, and ota1_swing_gain reads the gain with the common mode moved 80 mV either way.
     - project row int1_cm_cycle (80 mV, derived in the design notes, OTAs and bias) and
       ota1_swing_gain, at every corner.
   * - F2
     - The phase nets had no wire load, and array_order read every edge at half the supply, about
       5 ps from where the switches turn off at fast, of the order of an unmodelled RC delay.
     - charge error if the order reverses
     - Wire loads on every phase net from its estimated length, rails_b from an AOI gate that rises
       only after integ falls, and the order read on replicas of the switches at 100 nA x W/L.
     - array_order and array_order_negative at every corner. The margin at fast and the estimate
       of unmodelled wiring are in the design notes (Clocks, arrays and quantiser).
   * - F3
     - sar_transfer drove its phases from ideal sources with 0.1 ns edges, printed the midpoint of
       a 1/32 LSB bisection interval, which floored the figure at 0.015625 LSB, and ran no
       mismatch sample.
     - row blind below its resolution, mismatch unchecked
     - The phases come from clock_phases and the bits from logic_buffer copies through 100 ohm and
       200 ps edges. All 31 codes run as conversions in one transient, each edge is interpolated
       in its own bracket against one comparator threshold, and the bracket and resolution are
       printed beside the figure.
     - sar_edge_error at every corner and project row sar_edge_error_mismatch, three samples at tt.
   * - F4
     - OTA1's channel router laid one half's tracks first and the other's last, so the mirrored
       nets coupled unequally, up to 15.7 fF apart, a path from the differential signal into the
       common mode and cmfb.
     - systematic common-mode path
     - Each channel runs a pair's two tracks side by side between shield tracks, and the right half
       of each group is drawn mirrored. The largest difference is 0.43 fF.
     - runs/ota1_coupling.txt (make ota1-coupling), and signoff/ota1.toml at every corner.
   * - G1
     - After a reset release the first, untracked cycle was strobed and integrated (40 events in
       the controller bench).
     - wrong first word
     - VALID and int_rst wait for the first track, alignment for a real clk2 edge.
     - controller_release; coarse_code_release and release_untracked_words, every corner.
   * - G2
     - The middle sink units of ota1 lay up to 22.88 um from a substrate tie, over the 20 um of LU.b.
       The kit's deck flags an active area only when no part of it is in reach, and passed them.
     - latch-up
     - A substrate tie between the halves of the sink group; the layout scripts measure every part
       of every active area against its ties.
     - make layout stops on a miss (LU.a and LU.b); tests/test_latchup.py.
