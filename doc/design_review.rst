Design review
=============

The architecture was reviewed before any circuit was drawn, by reviewers who had only the
specification, the plan and the locked limits. The table keeps each finding, the fix taken into the
plan and the test or run that covers it. Findings C1 to C5 come from a second reading of the plan
against the specification; nothing was simulated for them, so each was checked against the circuit
as built.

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
     - Comes with the model (model_swing); listed in signoff/pending.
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
     - converter (coarse_code rows); sar_adc_codes checks ten input and trial-code pairs near and
       far from their thresholds. The full 31-edge transfer run is not yet made and is listed.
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
     - converter at the slow corner (met); the inverted run still stops at slow and is listed.
       The crossing runs at slow, 1.08 V and -40 C are listed.
   * - R8
     - Six runs of the 100-cycle deck in CI take 58 to 82 minutes at the plan's 20 minutes a deck.
     - risks the CI time limit
     - Deck time recorded by a make target at the slow corner; start-up without the SAR and arrays'
       logic; one ngspice session a trim sample; faults only on short benches.
     - make time-converter, whose record is runs/converter_time.txt.
   * - R9
     - model_swing would meet signoff's 30-minute run limit first.
     - blocks model agreement on a slow day
     - minutes = 45 on converter and 60 on model_swing.
     - signoff/zoom_adc.toml (converter now; model_swing with the model).
   * - R10
     - The noise rule counted OTA flicker noise with a gain of 3.3 and white noise folded 10.9
       times.
     - degrades the stretch margin
     - Allowance stated at 85 C with Cs 10 % low: white at most 50 nV/rtHz folded, flicker at most
       100 nV/rtHz at 10 kHz with gain 1.
     - Comes with the model (model_dr prints its densities); listed.
   * - R11
     - No configuration of kind analog was planned, so the drawn OTA1 would escape DRC, LVS and
       extraction.
     - requirement unchecked
     - signoff/ota1.toml of kind analog once ota1 is drawn.
     - Comes with the layout; listed.
   * - C1
     - With y2 left off the quantiser (w = y1) the loop is first order, yet every row passes,
       because the swing comparison replays the transistors' bits and the DR run uses the model's own
       loop. Real DR would be near 92 dB.
     - hides a wrong second integrator
     - The replay will also compare y2 with the transistors' y2, and the model's sign of w with
       each recorded bit outside a small dead band, as project rows at every corner.
     - Comes with the model; the rule is written into its pending row.
   * - C2
     - The first OTA's phase margin is judged on the schematic only, so layout capacitance that costs
       a few degrees goes unseen.
     - requirement unchecked
     - signoff/ota1.toml will carry both the DC gain row and the ota1_loop phase margin row at every
       locked corner.
     - Comes with the layout; the rule is written into its pending row.
   * - C3
     - A run from the rising zero crossing covers only the positive half of the range, so a steering
       fault on the low units would pass every row.
     - hides half of the feedback DAC
     - A project row runs the same deck with the input inverted.
     - converter_negative (see signoff/pending for its state).
   * - C4
     - A trim code searched again at every corner hides the drift of a code that production sets
       once.
     - hides trim drift
     - comparator_trim searches at 27 C and 1.2 V, keeps the code, and reports the offset at the
       corner's temperature and supply.
     - comparator_trim at every corner and sample.
   * - C5
     - OTA1 stability is checked only in INTEG, while HOLD has the larger feedback factor and the
       faster loop.
     - hides a low margin
     - ota1_loop and ota2_loop run in both phases with each phase's switch states and loads and
       print the lower margins.
     - ota1_loop and ota2_loop at every corner.
