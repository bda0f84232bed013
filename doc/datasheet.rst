bounded-zoom datasheet
======================

bounded-zoom is a dynamic zoom ADC for the sense channel of a MEMS gyroscope, built on the sg13_lv
devices, MIM capacitors and poly resistors of IHP SG13G2. It converts the 10 kHz sense carrier at
1.6 Vpp differential full scale, with its noise specified in the band from 9950 to 10050 Hz.

Every modulator cycle a 5-bit SAR finds the coarse code k of the input sample. A second-order 1-bit
CIFF switched-capacitor modulator then converts the residue against references zoomed to k. When the
quantiser bit is 0 the first integrator's 32-unit sampling arrays feed back level k - M, and when it
is 1 level k + 1 + M, clipped to 0 and 32. The applied level is the output word, so the decimated
word stream is the input in coarse LSB (52.5 mV) with no further arithmetic. The SAR and the
modulator sample the same instant, so the zoom always belongs to the sample being integrated.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Function
   * - VDDA, VSSA
     - supply
     - analog supply and ground
   * - VDDD, VSSD
     - supply
     - controller and logic drivers
   * - INP, INN
     - input
     - differential signal input, common mode at VCM
   * - VREFP, VREFN
     - input
     - reference levels of the SAR and the zoom arrays
   * - VCM
     - input
     - input and OTA output common mode
   * - VCMX
     - input
     - top-plate reset level and OTA input common mode
   * - IBIAS
     - input
     - bias current, sunk from the pin
   * - CLK16, CLK2
     - input
     - 16 MHz SAR clock and 2 MHz modulator clock, rising edges aligned
   * - RST_N
     - input
     - reset, active low, which also resets both integrators
   * - M1, M0
     - input
     - zoom over-range M (code 00 acts as M = 1)
   * - TRIM3 to TRIM0
     - input
     - SAR comparator offset trim, 8 is the middle code
   * - LEVEL5 to LEVEL0
     - output
     - output word, the applied feedback level j (0 to 32)
   * - BIT
     - output
     - quantiser bit
   * - K4 to K0
     - output
     - coarse SAR code k
   * - VALID
     - output
     - strobe, high for one slot after LEVEL, BIT and K change
   * - OVR
     - output
     - over-range, high after 16 clipped outward decisions in a row

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDDA, VDDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Input, differential
     - -0.8
     -
     - 0.8
     - V
   * - VREFP
     -
     - 1.02
     -
     - V
   * - VREFN
     -
     - 0.18
     -
     - V
   * - VCM
     -
     - 0.6
     -
     - V
   * - VCMX
     -
     - 0.3
     -
     - V
   * - IBIAS
     -
     - 5
     -
     - uA
   * - CLK16
     -
     - 16
     -
     - MHz
   * - CLK2
     -
     - 2
     -
     - MHz

The figures below were simulated with a 500 ohm source on each input, 50 ohm on each reference and
on VCM and VCMX, 100 Mohm across the bias source, and 20 fF on every logic output. The difference
VREFP - VREFN sets the converter's range to 0.84 V peak, so a full-scale sine (0.8 V peak, 15.24 LSB)
stays 0.76 LSB inside the clipped end levels.

Operation
---------

One modulator cycle is 500 ns and holds eight slots of CLK16 (62.5 ns).

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Slot
     - SAR
     - Modulator
   * - s7, second half
     - TRACK: the unit bottom plates follow the input
     - TRACK: both 32-unit arrays follow the input, top plates at VCMX
   * - s0 rising edge
     - sampling instant, top plates open first, then the bootstrapped switches
     - same instant
   * - s0 to s4
     - a trial at each edge, a decision at mid-slot
     - arrays float, the quantiser decides on w = y1 + 2 y2
   * - s5 rising edge
     - the last decision completes k
     - k and the thermometer word are registered together
   * - s5 mid to s7 mid
     - rails equalised
     - INTEG: arrays to VREFP and VREFN, both integrators settle

The loop equations are y1[n+1] = y1[n] + a1 (u[n] - v[n]) and y2[n+1] = y2[n] + a2 y1[n], with
a1 = 2 pF / 4 pF, a2 = 0.25 pF / 1 pF and v[n] set by the sign of w. Its noise transfer function
is (1 - z^-1)^2.

Output word
~~~~~~~~~~~

LEVEL is the feedback level j of the cycle, whose value is (j - 16) x 52.5 mV differential. K is
the coarse code of the same sample, BIT the quantiser's decision, and VALID rises with them at the
s5 edge and falls one slot later. Decimating LEVEL with a band-pass or low-pass filter gives the
input in coarse LSB. An input beyond the range drives the loop to the clipped level: after 16
clipped outward decisions in a row OVR is raised and both integrators are reset, and OVR falls at
the first cycle that is not clipped outward.

After RST_N rises, the controller waits for a rising edge of CLK2 before which it has seen CLK2
low, tracks in s7 of the cycle that this edge starts, and takes the first sample at the end of that
cycle. The first sample therefore falls at most two cycles after the first CLK2 edge that follows
the release. Both integrators stay reset and VALID stays low until that sample is taken, so the
first VALID word after a release carries the first sample tracked after it.

Specification
-------------

The table holds every row that signoff judges, with the worst figure at each corner over the
mismatch samples where a row has them, from run X (``.ci/run`` on a fresh clone). Simulated names
what the figure comes from: the real-number model, the schematic, or the schematic with ota1
extracted from its layout. The controller rows come from its RTL in Icarus and from its routed
layout timed at the slow and fast Liberty corners.

.. include:: spec_table.rst

Typical performance
-------------------

Every noise and dynamic range figure of the model rests on kT/C and OTA noise densities from
ngspice .noise runs of the blocks. They are estimates, because ngspice has no periodic noise
analysis and its devices are silent in a transient.

The model's output spectrum at -60 dBFS and at full scale (run Q, nominal tt, 2^20 cycles,
Blackman-Harris window, densities averaged over log-spaced bins) shows the second-order shaping
above the band and a flat floor in it.

.. image:: model_spectrum.png

Signal-to-noise in the band against input level (run Q) crosses 0 dB near -113 dBFS and reaches
109.8 dB at full scale, so the noise floor does not rise with the signal. Below about -60 dBFS the
curve falls short of a unit slope, because zero input is a coarse code edge and the loop's gain for
a small tone about that edge is below one.

.. image:: model_levels.png

The first integrator's peak swing on transistors, the locked int1_swing rows, at each corner and for
both polarities of the full-scale sine (run X):

.. image:: int1_swing.png

The first OTA's loop gain in its integrator during INTEG, extracted and loaded by the second
integrator and the quantiser with their clocks, at tt, slow and fast (the ota1_loop runs of run P):

.. image:: ota1_loop_gain.png

The first OTA's layout, with its common-centroid input pair, Cint1 and the CMFB capacitors:

.. image:: ota1_layout.png

Zoom modes
----------

M sets how far each feedback level lies from the coarse code, and so how much of the residue the
modulator must absorb. M = 1 is the mode that the specification's rows hold. The model run below
used the nominal tt parameters from its own characterisation (run R, ``make model-modes``, recorded
in runs/model_modes.txt), with ten records of a -60 dBFS tone for the dynamic range and a full-scale
sine for the peaks.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - M
     - Dynamic range (dB)
     - y1 peak at full scale (mV)
     - y2 peak at full scale (mV)
   * - 1
     - 110.9
     - 88.8
     - 25.0
   * - 2
     - 110.6
     - 122.2
     - 44.2
   * - 3
     - 109.7
     - 164.9
     - 73.4

A larger M gives the loop more room against a fast input or a coarse-code error, at the cost of a
larger swing in both integrators. Pin code 00 acts as M = 1.

An input of 0.85 V peak, beyond the 0.84 V range, leaves the range at cycle 44 of the same model run
and comes back at cycle 53. OVR rises at cycle 56, after 16 clipped outward decisions, and both
integrators are reset once. The loop runs without a clipped level and with y1 within 1.2 times its
in-range peak from cycle 61, eight cycles after the input's return.

Comparator trim
---------------

The SAR comparator's offset is trimmed in production through TRIM3 to TRIM0: 16 codes of about
2.2 mV, with code 8 in the middle. The search (benches/comparator_trim.py, using zoomadc/trim.py)
sweeps the codes at 27 C and 1.2 V, picks the code whose trip point is nearest zero, and the code is
kept at every other temperature and supply.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Run
   * - offset before trim, sigma of 30 samples at tt
     - 2.29 mV
     - P
   * - offset after trim, worst of 30 samples at tt
     - 1.13 mV
     - P
   * - offset after trim at slow and fast, worst of 10 samples each
     - 2.06 mV
     - P

Reference and input loading
---------------------------

The references, the common-mode levels and the input are sampled onto capacitors, so their drivers
see charge packets at the cycle rate. The table gives the charge that each pin's source delivers in
one 500 ns cycle, over the 98 cycles that follow the first sample of the full-scale 10 kHz sine at
M = 1, tt, 1.2 V and 27 C (benches/reference_charge.sp, run H in runs/reference_charge.txt). A
negative mean is charge that flows into the source. The drivers were 50 ohm sources on the
references and 500 ohm on the inputs.

.. list-table::
   :header-rows: 1
   :widths: 30 25 25 20

   * - Pin
     - Mean per cycle (pC)
     - Largest in one cycle (pC)
     - Mean current (uA)
   * - VREFP
     - 0.870
     - 1.40
     - 1.74
   * - VREFN
     - -0.765
     - 1.44
     - -1.53
   * - VCM
     - 0.002
     - 0.050
     - 0.003
   * - VCMX
     - -0.026
     - 0.39
     - -0.05
   * - INP
     - 0.101
     - 0.33
     - 0.20
   * - INN
     - 0.036
     - 0.25
     - 0.07

The figures hold for the drivers of the benches. A driver with a higher output impedance was not
simulated.

Design choices
--------------

Supply
~~~~~~

The converter runs from 1.2 V, the nominal supply of the kit's sg13_lv devices, and works from
1.08 to 1.32 V. The two ends of the range bound it from both sides. At 1.32 V and 85 C on fast
devices the worst gate-to-source or gate-to-drain voltage of a bootstrapped switch reaches 1.34 V
(boot_stress, run X) against the 1.5 V that the devices' thin oxide allows, so a higher supply
would need a different bootstrap circuit. At 1.08 V and 85 C on fast devices the first OTA's gain
with its outputs held 300 mV apart falls to 56.8 dB (ota1_ac at hot_low, run F) against the 50 dB
that the first integrator needs, so a lower supply would leave no room for the output swing. At
1.2 V and 27 C the analog supply draws 150 uW (run X).

First OTA
~~~~~~~~~

Each integrator is built on a folded-cascode OTA with a PMOS input pair and a switched-capacitor
common-mode loop. An inverter amplifier, the usual low-power alternative, was simulated on the same
devices (benches/inverter_amp.sp, NMOS 4/1 um and PMOS 12/1 um, run G in runs/inverter_amp.txt).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - slow
     - fast
     - hot_low
   * - inverter gain at its trip point (dB)
     - 32.8
     - 33.8
     - 31.6
     - 31.6
   * - inverter current at its trip point (uA)
     - 53
     - 21
     - 91
     - 50
   * - inverter trip point (V)
     - 0.52
     - 0.47
     - 0.58
     - 0.47
   * - ota1 DC gain, extracted (dB)
     - 75.5
     - 74.6
     - 71.5
     - 68.8

A single inverter stage stays near 33 dB, 17 dB short of the 50 dB that the first integrator needs,
and its current and its input level follow the process corner by a factor of four and 110 mV. The
folded cascode holds 68.8 dB or more with a current set by IBIAS, and its output common mode is
set by its own loop. The ota1 figures are from run X (tt, slow, fast) and run F (hot_low).

Loop order
~~~~~~~~~~

The model was run with the same blocks as a first-, second- and third-order loop (run R, a -60 dBFS
tone for the dynamic range, a full-scale sine for the y1 peak). The third-order loop adds an
integrator of a3 = 0.25 and quantiser weights of 1.347 and 0.756.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Order
     - Dynamic range (dB)
     - y1 peak at full scale (mV)
   * - 1
     - 81.6
     - 51.7
   * - 2
     - 110.9
     - 88.8
   * - 3
     - 112.0
     - 72.6

A first-order loop leaves the noise 18 dB above the 100 dB that the band needs. With ideal blocks
the second-order loop reaches 120.5 dB (``python3 -m zoomadc.model`` without a parameter file), so
its quantisation noise lies 10 dB under the thermal noise of the real blocks, and a third integrator
gains only 1.1 dB at the cost of another OTA, its area and current, and the stability limits of a
third-order 1-bit loop.

Sampling capacitor
~~~~~~~~~~~~~~~~~~

Each side of the first integrator samples on 2 pF, 32 units of 62.5 fF. The model was run with both
arrays and Cint1 scaled together, so that a1 stays 1/2 and only the kT/C noise changes (run R).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Cs a side (pF)
     - Dynamic range (dB)
   * - 0.5
     - 109.7
   * - 1
     - 110.8
   * - 2
     - 110.9
   * - 4
     - 111.3

The dynamic range moves by only 1.6 dB over a factor of eight, because the first OTA's noise, not
kT/C, sets most of the in-band noise. In the tt sample 1 run of model_dr (run P, ten records) the
in-band noise of 2.26e-12 V^2 splits into 4.1e-13 V^2 of kT/C, 7.8e-13 V^2 of OTA white noise and
5.6e-13 V^2 of OTA flicker noise, with 2.8e-13 V^2 left with every source off. At 2 pF the kT/C share stays below the OTA's, and each unit keeps the kit's
matching figure for a 62.5 fF MIM capacitor (0.16 %), which sets the accuracy of the zoom levels.

Runs
----

Every figure above names the run that made it. Run X is the whole sign-off run of this circuit.
Runs P, Q and R were made at commit d838fff, before the fixes of the design review's findings F1 to
F4, G1 and G2. Runs F, G and H were made on an earlier circuit still, before the parasitic capacitances
of the bootstrap switches and arrays were added and before the benches held the quantiser. None of
them was repeated.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Run
     - Command
     - Record
   * - F
     - ``make crossings`` at commit 80e0d08
     - runs/crossings.txt
   * - G
     - ``signoff sim benches/extra.toml inverter_amp --corner tt,slow,fast,hot_low``
     - runs/inverter_amp.txt
   * - H
     - ``signoff sim benches/extra.toml reference_charge --corner tt``
     - runs/reference_charge.txt
   * - P
     - ``.ci/run`` on a fresh clone of commit d838fff
     - ota1_loop_gain.png
   * - Q
     - ``make model-curves`` at commit d838fff
     - runs/model_curves.txt; model_spectrum.png and model_levels.png
   * - R
     - ``make model-modes`` at commit d838fff
     - runs/model_modes.txt
   * - X
     - ``.ci/run`` on a fresh clone of commit 0dd5bce
     - spec_table.rst, generated from its values; int1_swing.png
