tune-null datasheet
===================

tune-null is the I channel of a zero-IF receiver front end for IEEE 802.15.4 at 2.44 GHz, on IHP SG13G2 with sg13_lv MOS, cap_cmim and rppd only. An RF current from the LNA is commutated by a double-balanced NMOS switch quad into the virtual grounds of a fully differential transimpedance amplifier (TIA) with R_F = 2.7 kohm and C_F = 39 pF. At start-up a successive-approximation (SAR) search reads the sign of the TIA output with a StrongARM latch and trims a 7-bit signed current DAC at the virtual grounds until the static output offset, LO self-mixing included, is nulled. The code is then frozen and the channel receives. The Q channel is an identical instance driven by the quadrature LO.

Block diagram
-------------

::

              ┌────────┐ rfqp ┌────────────┐ vgp ┌─────────────────────┐ outp
     rfp ─────┤ rf_cap ├──────┤ mixer_quad ├─────┤ tia                 ├───────┬──── outp
     rfn ─────┤        ├──────┤            ├─────┤ ota, cmfb, tia_fb,  ├───────┼──── outn
              └────────┘ rfqn └──▲──────▲──┘ vgn │ lvl_shift           │ outn  │
                                 │      │        └──▲────────────▲─────┘       │
     lop ──[lo_buf]──────────────┘      │           │            │ cal   ┌─────┴─────┐
     lon ──[lo_buf]─────────────────────┘        [idac]          │       │ strongarm │
                                          sign, mag[5:0]         │       └─────┬─────┘
     clk ──[clk_buf]── strobe ─────────────────────────────────────────────────┤
              └─ clk_dly ──► [sar_trim] ─────────────────────────┘             │ cmp
     rst_n ────────────────►  (logic)  ◄───────────────────────────────────────┘
                                 └──► done                   [bias] feeds every block

The quad's switches M1 (rfqp to vgp) and M3 (rfqn to vgn) take lop, M2 and M4 take lon. The CMFB holds the virtual grounds at 0.21 vdd, so the switches have gate drive at the slow corners, and a level-shift current lifts the output common mode to about vdd/2. A V-to-I servo forces a fraction of vdd across an rppd resistor matched to R_F, so the DAC step and the output common mode track vdd alone.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - pin
     - direction
     - description
   * - rfp, rfn
     - in
     - RF current from the LNA, AC-coupled inside by rf_cap
   * - lop, lon
     - in
     - 2.44 GHz differential square LO, 0 to vdd
   * - clk
     - in
     - 20 MHz calibration clock
   * - rst_n
     - in
     - low holds the search in reset with code 0 and the channel in calibration mode; its release starts calibration
   * - outp, outn
     - out
     - baseband output to the channel filter
   * - done
     - out
     - high once the code is frozen; the channel enters receive half a clock period later
   * - vdd, vss
     - supply
     - 1.2 V

Modes
-----

The logic's ``cal`` output sets the mode, and ``done``, high with ``cal`` for the last half clock period of calibration, marks the catch-up slot. Every DC current is the same in both modes, so the offset that the search trims is the offset that the receiver has. Only capacitors and the tracking path of C_F are switched.

.. list-table::
   :header-rows: 1
   :widths: 18 28 27 27

   * - mode
     - C_F
     - OTA
     - TIA loop
   * - calibration (``cal`` high, ``done`` low)
     - its switch at the virtual-ground plate is open, and the open plate tracks the output through R_T
     - part of the compensation capacitance switched out, for a fast loop
     - R_F with C_F2 (1 pF), each trial settles within its clock period
   * - catch-up slot (``cal`` and ``done`` high, half a clock period)
     - its switch still open, and the open plate meets the tracking midpoint through about 160 ohm
     - as in calibration; the switched plates are shorted to each other
     - R_F with C_F2, each output loaded by the catch-up path; the half unit settles here
   * - receive (``cal`` low)
     - in, through its switch
     - compensation in
     - pole of R_F C_F at 1.5 MHz

Calibration sequence
--------------------

The StrongARM strobes on each rising edge of ``clk`` until ``done`` rises, and its SR latch holds the decision. The logic runs on ``clk_dly``, the clock delayed by about 5 ns in clk_buf, so it registers each decision a few nanoseconds after the strobe and applies the next trial at once.

1. ``rst_n`` is released asynchronously. Two synchroniser flops release the search at the second delayed edge, which also registers the sign, compared at code 0.
2. The next edge applies the magnitude MSB trial in that sign. The code never passes through the opposite polarity.
3. Six more edges decide the six magnitude bits, MSB first. On the last the code is final, the standing half LSB is switched on, ``done`` rises and the strobe stops.
4. On the next falling edge of ``clk`` (the catch-up slot, half a period) ``cal`` falls, C_F reconnects and the channel receives.

A release just after a delayed edge is the worst case, nine periods to ``done``. The diagram shows it, with one column of characters for about 8 ns.

::

    clk_dly edge    0     1     2     3     4     5     6     7     8     9
    clk (rising)    _____|_____|_____|_____|_____|_____|_____|_____|_____|_____|__________
    strobe          _____|_____|_____|_____|_____|_____|_____|_____|_____|________________
    rst_n           __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    sign, mag       === 0 ======Xsign=XMSB==Xm4===Xm3===Xm2===Xm1===Xm0===Xfinal==========
    done            ______________________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    cal             ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________

The label in each slot of ``sign, mag`` is the trial applied there. The calibration time, the catch-up slot and the offset 500 ns after release are in the electrical characteristics. The search has no redundancy, so each trial must settle before the next strobe.

The code holds for the supply at which it was found. The DAC step scales with vdd and a self-mixing offset does not, so a later change of supply leaves part of a trimmed self-mixing offset at the output, and with a large one the residual fails 25 mV. After a change of supply the channel is calibrated again through ``rst_n``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - condition
     - value
   * - supply
     - 1.2 V, 1.08 to 1.32 V
   * - temperature
     - -40 to 85 C
   * - LO
     - 2.44 GHz differential square wave, 0 to vdd, each phase through 50 ohm with 30 ps edges
   * - clock
     - 20 MHz square wave, 0 to vdd, through 50 ohm with 30 ps edges
   * - reset
     - ``rst_n`` through 50 ohm; released asynchronously
   * - RF source
     - 200 ohm differential, terminated during calibration
   * - load
     - 1 pF from each output to ground and 20 kohm differential, the channel filter's input

Every figure below holds at four corners of the kit.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - supply
     - temperature
     - resistors, capacitors
   * - typ
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - slow_hot
     - ss
     - 1.08 V
     - 85 C
     - worst case
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - worst case
   * - fast_cold
     - ff
     - 1.32 V
     - -40 C
     - best case

Electrical characteristics
--------------------------

The tables are written by ``make datasheet`` from one whole run of ``signoff run signoff/tune_null.toml``, the CI run on ed16d0f, whose name also stands in the first line of the generated tables and at the foot of each plot. Minimum and maximum are taken over the four corners, or over 10 fixed-seed mismatch samples at typ where the conditions say so, and typical is the typ corner. "Extracted core" means that mixer_quad, ota and cmfb are simulated on their extracted netlists (capacitance only) and every other cell on its schematic with estimated wire loads. "Model" rows come from the behavioural model, whose parameters are block simulations of the same run at the same corner. A limit marked "(project)" is a row that the design adds to the specification's.

.. include:: datasheet_tables.rst
   :start-after: .. start characteristics
   :end-before: .. end characteristics

Two rows are not met. The project's row on the MSB trial error misses 2.5 mV at slow_hot and stays on the pending list with three recorded attempts; the residual offset, which it feeds, meets its limit at every corner and in every sample. The output noise misses the stretch goal of 0.3 mVrms. It is an estimate from ``.noise`` with the switches biased on, because ngspice has no periodic noise analysis.

Integration
-----------

The figures that an integrator needs beside the characteristics come from three short benches of their own (``signoff/integration/integration.toml``), which ``make integration`` runs at the four corners outside CI and ``make datasheet`` runs before it writes the tables. The three benches take about 2 CPU-minutes a corner, two thirds of it in rf_pins. The output common mode comes from the calibrate runs of the sign-off run above.

.. include:: datasheet_tables.rst
   :start-after: .. start integration
   :end-before: .. end integration

**RF input.** The rf_pins bench drives rfp and rfn in receive, with the LO running and code 0, from the 200 ohm differential source with a 10 mV tone at 2.44 GHz. The pin voltage and the current through each source resistor are transformed at the LO frequency over the last 40 whole LO periods of a 40 ns run. At slow_cold a window that ends 10 ns earlier reads the impedance 1.3 % higher, so the figures hold to about 1 %. A tone exactly at the LO frequency falls on its own image, so the pin voltage is a direct term in the current plus an image term in its conjugate. The bench runs the tone at two phases 90 deg apart, and ``meas.pins`` solves for both. The direct term is the impedance that a signal a little off the LO frequency sees, and the table gives it as a magnitude and angle and as a series resistance and capacitance. The image term is given for a tone that sits exactly on the LO. The figures are for one channel, and rf_cap's 3 pF on each side is most of the capacitance.

**LO and clock pins.** Each pin is driven as in the operating conditions, through 50 ohm with 30 ps edges. The load is given as the capacitance at the fundamental (the fundamental of the pin current over that of the pin voltage) and as the charge drawn from the source in one period. The LO figures come from the rf_pins runs and hold for either mode, because each LO pin drives only its lo_buf. The clk_pin bench drives clk_buf with the StrongArm as the strobe's load, once with the strobe running, as during the search, and once with it stopped, as after ``done``.

**Output.** The baseband bench holds the switches on in one phase, in receive at code 0, and drives a differential current into the virtual grounds. The transimpedance and the receive bandwidth come from an AC sweep with the channel filter's input as the load, and the output impedance from a test current at the outputs with the load removed. The largest output swing is the differential swing at which the third harmonic of the static transfer (a DC sweep of the same current) reaches the HD3 limit of the characteristics. It is a static figure, so it leaves out the loop gain that the TIA loses toward 1 MHz, where the HD3 bench reads far below the limit at 600 mVpp. The output common mode is the mean of outp and outn over the last 40 LO periods of each calibrate run, in receive after calibration with the LO running.

**Clock.** The search has been simulated with a 20 MHz clock only, in every run so far. No other clock frequency has been run, so none is given.

**Power-down.** This revision has no power-down. The channel draws its supply current whenever vdd is present, and ``rst_n`` held low keeps it in calibration mode, not off.

**Q channel.** The Q channel shares nothing with the I channel. It is an identical instance with its own bias, clock buffer, trim DAC and search logic, driven by the quadrature LO.

Curves
------

.. figure:: datasheet_calibration.png

   Calibration at typ, reset released just after a delayed clock edge (the dashed line), extracted core. The upper plot holds the differential output's average over an LO period and, faint on top of it, the raw output. The LO ripple of about a millivolt cannot be seen at this scale, so the inset shows both over the last ten LO periods. The lower plot holds the signed code and ``done``.

.. figure:: datasheet_gain_hd3.png

   DC conversion gain and HD3 at 600 mVpp over the corners, extracted core, with the model's gain beside the transistors'. Dashed lines are the limits.

.. figure:: datasheet_loop.png

   Loop gain of the TIA in receive (solid), calibration (dashed) and the catch-up slot (dotted) at the four corners, extracted core, with the switches on and the source capacitive through rf_cap. The legend gives each phase margin.

.. figure:: datasheet_model.png

   Residual offset after trim in the model's 200 fixed-seed draws at each corner, against the limit of 25 mV.

Logic
-----

The search logic ``sar_trim`` is synthesisable SystemVerilog. In the channel's benches it runs in ngspice through d_cosim, with kit buffer cells between it and the analog pins. Its own checks are a self-checking bench in Verilator over every untrimmed offset from -700 to +700 mV in quarter-LSB steps, a reset test in Icarus, and the kit's stock OpenROAD flow on sg13g2_stdcell at 50 ns.

.. include:: datasheet_tables.rst
   :start-after: .. start logic
   :end-before: .. end logic

Supply current
--------------

The supply current by block is the average over the last 40 LO periods of one more run of the calibrate bench at typ, in which each block's vdd pin has its own 0 V source. ``make datasheet`` makes it from the calibrate run folder of the CI run on ed16d0f, with the same netlists and stimulus. The logic's current is its power from the flow at the tools' default switching activity, divided by 1.2 V, because d_cosim draws no current.

rf_cap and mixer_quad have no supply pin. lvl_shift sinks its current from the virtual grounds, so that current is drawn through R_F from the OTA's output stage and counts in the OTA's figure. The StrongARM draws only leakage once the strobe has stopped, and sar_logic's figure is that of its kit buffer cells.

.. include:: datasheet_tables.rst
   :start-after: .. start supply
   :end-before: .. end supply

Area
----

mixer_quad, ota and cmfb are drawn, and their areas are the cell boundaries that ``signoff`` measured in the CI run on ed16d0f. The logic's area is its standard-cell area after the flow. Every other cell is not drawn yet, and its area is an estimate. The active area of its MOS devices and the bodies of its resistors are scaled by the ratio of drawn area (less MIM) to the same device area in each of the three drawn cells, which spans about 4.8 to 11.2 over the three, so each estimate is a range from the lowest ratio to the highest. Its MIM plates are added as squares of the kit's largest MIM device with their Metal5 enclosure. Estimates and the total are rounded to two significant digits. The last column gives each cell's figures.

.. include:: datasheet_tables.rst
   :start-after: .. start area
   :end-before: .. end area

.. figure:: layout_mixer_quad.png

   mixer_quad: one row of eight half-switches, m1 m2 m3 m4 m4 m3 m2 m1, between dummies.

.. figure:: layout_ota.png

   ota: the input pair ABBA three times between dummies, loads and second stage interdigitated, one tap ring to a row.

.. figure:: layout_cmfb.png

   cmfb: each pair common-centroid, with the two tails about the reference.

The pictures are rendered by ``make layout-png`` from the GDS that ``make gds`` draws.
