soalo LO synthesizer
====================

soalo is the local-oscillator synthesizer of a software-defined radio receiver chip on SKY130. It is a fractional-N charge-pump PLL that locks an LC oscillator at 1.60 to 1.68 GHz to a 100 MHz reference, from one 1.8 V supply (1.71 to 1.89 V) over -40 to 85 °C. The divide ratio N runs from 16.0 to 16.8 with a 24-bit fraction, a channel step of 5.96 Hz.

The divider is a chain of 2/3 cells whose range is extended at the 15/16 boundary by shunting its last cell. A MASH 1-1-1 modulator swings the modulus from 13 to 20, so the divider crosses the boundary on every channel, and the extension makes that switch without a wrong-length period. Every analog block is a hand-written SPICE subcircuit, and the calibration logic, the modulator and the registers are synthesisable SystemVerilog clocked by the reference.

Design
------

.. code-block:: text

   ref ──► PFD ──up/dn──► PUMP ──► FILTER ──vtune──► VCO + coil ──┬──► LO buffer ──► lo_p, lo_n
            ▲              ▲ gain, trim, force                ▲ band │
            │              │                                  │      ▼
            └─ div_out ◄─ RETIME ◄─ EXTEND ◄─ CMOS 2/3 ◄─ CMOS 2/3 ◄─ INTERFACE ◄─ CML 2/3 ◄─ CML 2/3
                                      ▲ word register, loaded on d ahead of the retiming
                                      └── word[4:0] from the MASH, changed on the falling reference edge
    LOGIC (ref clock): registers, sequencer, band search, gain trim, MASH 1-1-1 with LFSR, lock detector
    BIAS: beta multiplier with start-up, mirrored to the VCO, CML cells, interface, LO buffer and pump amplifiers

The reference and the divider output meet in a tristate PFD with a reset delay. Its up and down pulses steer a replica-biased charge pump whose gain code selects 24 to 87 units of 3 µA and whose signed trim code adds binary-weighted up or down units. The pump's unit current is a fraction of vdd across a res_high_po resistor, so the product of pump current and R2 is a resistor ratio. The pump output feeds a third-order passive filter on cap_mim_m3_1 and res_high_po (C1 0.78 pF, R2 20.7 kΩ with C2 50 pF, R3 4.0 kΩ to C3, which with the varactors comes to about 2 pF). During calibration the pump output is forced to one of three taps of a resistor ladder, 0.55, 0.85 and 1.15 V at 1.8 V, scaled with vdd. These taps bound the tuning window.

The oscillator is a class-C pair of nfet_01v8_lvt on a centre-tapped coil of about 3 nH with a Q of 10 (a pi model), with a 6-bit binary MIM bank switched by NMOS devices and six groups of MOS varactors at staggered bias, which keep the gain flat across the window. The tail mirror sits behind a 22 kHz filter, which a self-timed bypass shorts after enable until the tail has settled. The bypass opens 1.1 to 2.1 µs after enable over tt, ss and ff in the start-up transients of the bias block and the oscillator on the schematic at 2d361f2 (*VCO, coil and LO buffer design notes*, Start-up). A CML buffer drives lo_p and lo_n into the quadrature divider that follows soalo.

The first two divider cells are CML 2/3 cells, instances of one drawn cell. An interface converts cell 2's output to the CMOS clock of cells 3 and 4, which are static CMOS 2/3 cells. The extension logic loads the 5-bit word on the divider's own output edge into a two-rank register, so a word loaded on one edge sets the period after the next. It takes the extension bit into cell 4's enable on the rising edge of the selected output and keeps its complement, so cell 4 is held with its output low for the next switch. A multiplexer selects the output of cell 3 or cell 4, and a flop on cell 3's input clock retimes the result. Three CML flops then retime it again, the first on cell 2's input clock and the other two on the tank, and a dc-coupled stage converts it to CMOS, so the delay of div_out does not follow the modulus.

The logic counts divider edges in a Gray counter clocked by div_out, which the reference domain reads on its falling edge. From those counts it selects the band, sets the pump gain code so that Kvco·Icp/N stays at 35 MHz/V times 150 µA over 16.4, and detects lock. The modulator hands each word to the divider on the falling reference edge. In lock div_out lies within the modulator's phase wander of the rising edge, so the word changes 3.8 to 6.2 ns from the divider edge. That is a calculation from half the 10 ns reference period and the early and late wander of 1.21 and 1.20 ns that the divider bench prints (wander_early_ns and wander_late_ns in ``benches/results/crossings.txt``, ``make crossings`` at 1d22560). The row divider_handoff of the results table gives the margin left at the word register.

A beta-multiplier reference with a start-up branch sets 20 µA, which cascoded mirrors copy to the oscillator, the CML cells, the interface, the LO buffer and the pump's amplifiers.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - Output frequency
     - 1.60 to 1.68 GHz (N = 16.0 to 16.8)
   * - Reference
     - 100 MHz, CMOS level
   * - Moduli under dithering
     - 13 to 20, 8 during calibration
   * - Bank
     - 64 bands of a 6-bit binary MIM bank
   * - Tuning window
     - 0.55 to 1.15 V at 1.8 V, scaled with vdd
   * - Loop
     - type 2, fourth order, bandwidth and phase margin held by the gain trim
   * - Supply and temperature
     - 1.8 V ±5%, -40 to 85 °C

Departures from the original technique
---------------------------------------

The divider technique comes from *A 0.1-5GHz Dual-VCO Software-Defined ΣΔ Frequency Synthesizer in 45nm Digital CMOS* (section IV), where a chain of 2/3 cells is extended by shunting its last cell, and the last cell's control bit is complemented and latched by the previous cell's output. soalo keeps that extension, the multiplexer, the retiming by a faster cell and the MASH 1-1-1 with 24-, 16- and 8-bit accumulators and a 22-bit LFSR. It departs from the original in four ways.

**One oscillator.** The original covers 4.3 to 10 GHz with two LC oscillators and selects one through a CML multiplexer (sections II and III). soalo needs only 1.60 to 1.68 GHz, a 5% range. One oscillator with a 6-bit bank covers it at every corner with room for the ±11% spread of the MIM capacitance, so a second oscillator and its multiplexer would add area and a switch in the tank path for nothing.

**A passive filter.** The original feeds its pump into a reconfigurable third-order active RC filter whose resistors set a crossover from 110 to 320 kHz (section II). soalo has one channel plan and one bandwidth, which the gain trim holds by setting the pump current against the measured oscillator gain. A passive network on the kit's MIM capacitors and poly resistors then serves, adds no amplifier noise or offset, and needs no headroom beyond the pump's own at 1.8 V. The pump's force taps precharge the filter and hold vtune during calibration.

**CML in the first two cells only.** The original builds its four fastest cells in CML (section IV), because its oscillator runs up to 10 GHz. In soalo cell 1 sees the tank at up to 2.0 GHz and cell 2 half of that, so two CML cells suffice, and cells 3 and 4, at no more than 500 MHz, are static CMOS cells that draw little power. The drawn CML cell keeps a wide margin over 2.0 GHz at every corner after extraction (row cml_speed).

**A 100 MHz reference, slow enough for synthesised logic.** The original uses a reference of a few tens of MHz, which takes eight cells for moduli 128 to 511 (section IV). soalo takes 100 MHz. The ratio is then 16.0 to 16.8, four cells reach moduli 8 to 31 with the boundary at 15/16, and the modulator's swing of -3 to +4 crosses that boundary on every channel. The in-band noise floor falls as the reference rises and N falls (*Dual Mode Hybrid PLL Based Frequency Synthesizer for Cognitive Multi-radio Applications*, section 4, equation 6). A 10 ns period still leaves the modulator, the counters and the registers as synthesised sky130_fd_sc_hd logic clocked by the reference itself.

Pins
----

The analog top is the subcircuit ``soalo`` of ``spice/soalo.spice``. The logic top is ``soalo_logic`` of ``rtl/soalo_logic.sv``, and its outputs drive the analog top's codes and enables directly.

.. list-table:: Analog top (``soalo``)
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V supply and ground of every analog block
   * - en
     - in
     - bias enable. Low holds the bias block off, empties the oscillator's mirror and restarts its bypass timer
   * - pfd_en
     - in
     - PFD enable. Low holds both PFD flops reset and both pump pulses off
   * - ref
     - in
     - 100 MHz reference, CMOS level
   * - band5 to band0
     - in
     - oscillator band code, 0 lowest frequency
   * - gain5 to gain0
     - in
     - pump gain code, 24 + code units of 3 µA
   * - trim4 to trim0
     - in
     - signed pump trim code
   * - force1, force0
     - in
     - pump output forced to the low (01), middle (10) or high (11) tap, released at 00
   * - word4 to word0
     - in
     - divider word, whose modulus is 16 plus the low four bits when bit 4 is set and 8 plus the low three bits otherwise
   * - div_out
     - out
     - retimed divider output, CMOS level, to the PFD and the logic
   * - lo_p, lo_n
     - out
     - CML LO output, sized for 100 fF a side

.. list-table:: Logic top (``soalo_logic``)
   :header-rows: 1
   :widths: 22 10 10 58

   * - Port
     - Direction
     - Width
     - Function
   * - reference
     - in
     - 1
     - the 100 MHz reference, which clocks every register but the divider counter
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - div_out
     - in
     - 1
     - divider output, clocks the Gray counter only
   * - address, write_data, write_enable
     - in
     - 3, 32, 1
     - register port, synchronous to the reference
   * - read_data
     - out
     - 32
     - registered one cycle after the address
   * - band
     - out
     - 6
     - to band5 to band0
   * - gain
     - out
     - 6
     - to gain5 to gain0
   * - trim
     - out
     - 5
     - to trim4 to trim0, from the trim register
   * - force_select
     - out
     - 2
     - to force1 and force0
   * - pfd_enable, bias_enable
     - out
     - 1, 1
     - to pfd_en and en
   * - word
     - out
     - 5
     - to word4 to word0, changed on the falling reference edge
   * - status
     - out
     - 4
     - gain saturated, calibration failed, loss of lock, locked (bit 0)

Supplies
--------

soalo has one supply pin pair. Its analog blocks are specified at the three corners below, and their supply power in lock is the row power of the results. The logic's power is a figure of the routed logic and is listed there as well.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Corner
     - tt
     - ss
     - ff
   * - vdd (V)
     - 1.80
     - 1.71
     - 1.89
   * - temperature (°C)
     - 27
     - 85
     - -40
   * - resistors and capacitors
     - typical
     - high
     - low

Supply pushing and supply noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The oscillator's varactor taps and the pair's gate bias come from a reference inside the oscillator (two stacked diodes on a copy of the bias current and a resistor string from vss), so the frequency follows vdd only through the device capacitances and a small designed supply term. The row vco_pushing holds the frequency's change per volt of vdd at the middle of the tuning window, in the band nearest 1.64 GHz, within ±5 MHz/V at every corner (vco bench, schematic; figures in Results).

The jitter figure assumes a quiet supply, because the noise budget holds no supply term. The figures of this paragraph are calculations from the rows' bounds, not runs, with the phase noise L = 10·log10((K·v_n/f)²/2) and a spur of 20·log10(K·a/(2·f_m)). At the pushing row's bound of 5 MHz/V, white noise of 60 nV/√Hz on vdd gives -133.5 dBc/Hz at 1 MHz offset, about 12 dB under the oscillator's own noise at tt in the results table (row vco_phase_noise). Above the bandwidth row's lower bound of 0.7 MHz, where the loop no longer suppresses it, it adds about 0.035 ps rms up to 50 MHz. A tone of 1 mV at 1 MHz on vdd gives a spur of about -52 dBc. The supply that feeds soalo must therefore stay at or below 60 nV/√Hz from 10 kHz to 50 MHz for the jitter figure to hold.

Registers
---------

The register port is synchronous to the reference on a 32-bit bus with a 3-bit address. Read data is registered one cycle after the address.

.. list-table::
   :header-rows: 1
   :widths: 8 12 60 20

   * - Address
     - Name
     - Bits
     - Reset
   * - 0
     - control
     - 0 enable, 1 restart on loss of lock, 2 dither, 3 MASH 1-1 mode, 4 manual band, 5 manual gain
     - 0x06
   * - 1
     - channel
     - 28:24 integer part, 23:0 fraction (a completed write restarts calibration)
     - 16.0
   * - 2
     - trim
     - 4:0 signed pump trim, set per chip to the code at which the divider lag at zero net pump charge, with the pump output at the middle force tap, lies nearest zero, as the pump bench's search finds it for each mismatch sample; code 0, or one code for every chip, does not hold static_phase_error
     - 0
   * - 3
     - manual
     - 5:0 band, 13:8 gain code
     - band 32, gain 26
   * - 4
     - lock
     - 3:0 equal windows to lock (0 reads as 1)
     - 4
   * - 5
     - status
     - 0 locked, 1 loss of lock (sticky, write 1 to clear), 2 calibration failed, 3 gain saturated, 7:4 state, 13:8 band, 21:16 gain code
     - 0

Start-up and calibration
------------------------

Setting the enable bit starts the sequencer of ``rtl/sequencer.sv``. Each state below is read in status bits 7:4. The divider runs at modulus 8 until the loop closes, because the modulator is held in reset with its word at 8, and its reset is released on a falling reference edge so that the word still changes only there.

.. list-table::
   :header-rows: 1
   :widths: 8 16 14 62

   * - State
     - Name
     - Length
     - Action
   * - 0
     - idle
     - 
     - bias off, pfd off, pump released
   * - 1
     - bias wait
     - 1 µs
     - bias enabled, and the oscillator's tail settles within 1% in 0.28 to 0.50 µs over tt, ss and ff (start-up transients on the schematic at 2d361f2, *VCO, coil and LO buffer design notes*, Start-up)
   * - 2
     - precharge
     - 2 µs
     - pump output forced to the middle tap
   * - 3
     - restart
     - 1 cycle
     - entry point after a channel write
   * - 4
     - band search
     - 7 counts of 512 cycles
     - six successive-approximation counts and one count of the neighbouring band, each of divider edges at modulus 8 over 5.12 µs (1.56 MHz a count), with the middle tap forced
   * - 5
     - gain trim
     - 2 counts of 2048 cycles
     - a count at the low tap and one at the high tap, each after 5 µs on its tap (0.39 MHz a count), whose difference gives the gain code by restoring division
   * - 6
     - settle
     - 3 µs
     - middle tap forced with the chosen band and gain code
   * - 7
     - lock wait
     - 
     - pump released, PFD and modulator enabled, and the lock detector counts divider edges in 256-cycle windows
   * - 8
     - locked
     - 
     - entered after four equal windows (the lock register's count). A running edge difference of two sets loss of lock
   * - 9
     - failed
     - 
     - entered when the band search ends at band 0 or 63 more than three counts (4.7 MHz) from the channel. The middle tap stays forced and locked is never asserted

The gain code is the number of pump units that holds Kvco·Icp/N at 35 MHz/V times 150 µA over 16.4, less the 24 units of code 0. Kvco is the count difference across the 0.6 V chord, and one unit is taken as 3 µA times 0.80, a constant of ``rtl/gain_trim.sv`` set from the pump's charge per cycle over its DC current at tt. The table of bench figures gives that share at tt, ss and ff in the results table's run. A code beyond 0 or 63 is clamped and flagged in status bit 3, and the loop still closes.

A completed write of the channel register restarts from band search in every state from band search on. On a loss of lock the sequencer restarts from the precharge when bit 1 of the control register is set, and otherwise returns to lock wait with the sticky status flag set. With manual band or manual gain set, the sequencer skips the band search or the gain trim and uses the manual register's code.

A cold start from the channel write to locked takes the same time on N = 16.0, 16.4 and 16.8 (row cold_start), because every count has a fixed length and lock is declared at a window boundary.

Results
-------

The table holds every row of the specification (``signoff/soalo.limits.toml`` and ``signoff/cml_div23.limits.toml``) and the project's own rows of ``signoff/soalo.toml``, from the reports of one whole sign-off run, written by ``make results`` with the run's commit and date above it. A schematic figure comes from the blocks' schematics with the extracted netlist of the CML cell, which every transistor bench simulates, an extracted figure from the drawn cell alone, and a model figure from the real-number model fitted at the corner or from the noise budget. The corners are those of the supplies table, and a dash marks a corner at which the row's bench does not give the figure. A second table, written by the same command from the same run, gives figures of the benches and of the cell's checks that no row judges but that describe the blocks.

.. begin results table

The table below is generated by ``make results`` from the reports of ``signoff run`` on both configurations at 0f0cbf7 on 2026-12-23 (soalo OPEN, cml_div23 PASS).

.. list-table::
   :header-rows: 1
   :widths: 30 16 12 12 12 18

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source
   * - lock_typical
     - ≤ 0
     - 0
     - —
     - —
     - settling and transistor runs
   * - lock_typical_offset
     - ±100 ps
     - -22.86
     - —
     - —
     - settling run, fitted oscillator and divider
   * - lock
     - ≤ 0
     - 0
     - 0
     - 0
     - settling and transistor runs
   * - lock_offset
     - ±100 ps
     - -22.86
     - -26.19
     - -23.52
     - settling run, fitted oscillator and divider
   * - power
     - ≤ 50 mW
     - 17.77
     - —
     - —
     - transistor run
   * - model_step_level
     - ±20 %
     - -7.246
     - -1.984
     - -7.432
     - model against settling run
   * - model_step_time
     - ±20 %
     - 7.958
     - 2.22
     - 8.208
     - model against settling run
   * - divider_periods
     - ≤ 0
     - 0
     - 0
     - 0
     - schematic
   * - divider_pairs
     - ≥ 64
     - 64
     - 64
     - 64
     - schematic
   * - divider_mismatch (5 samples)
     - ≤ 0
     - —
     - 0 to 0
     - —
     - schematic
   * - bandwidth
     - 0.7 to 1.4 MHz
     - 0.9899
     - 1.01
     - 1.002
     - model
   * - phase_margin
     - ≥ 50 deg
     - 60.03
     - 57.72
     - 60.63
     - model
   * - jitter (unmet)
     - ≤ 2.0 ps
     - 2.398
     - —
     - —
     - model
   * - cold_start
     - ≤ 120 us
     - 106.2
     - 106.2
     - 106.2
     - model
   * - vco_phase_noise (stretch)
     - ≤ -114 dBc/Hz
     - -121.5
     - —
     - —
     - model
   * - bank_low
     - ≤ 1.6 GHz
     - 1.465
     - 1.386
     - 1.552
     - schematic
   * - bank_high
     - ≥ 1.68 GHz
     - 1.794
     - 1.703
     - 1.893
     - schematic
   * - band_overlap
     - ≥ 25 %
     - 271.5
     - 210.5
     - 307.6
     - schematic
   * - reference_spur
     - ≤ -40 dBc
     - -77.26
     - -80.52
     - -74.13
     - schematic
   * - static_phase_error (10 samples)
     - ±25 ps
     - -2.251 to 2.642
     - -2.574 to 6.254
     - -2.072 to 4.405
     - schematic
   * - static_phase_error_untrimmed (10 samples, stretch)
     - ±25 ps
     - -31.82 to 52.34
     - -46.93 to 67.5
     - -31.33 to 42.47
     - schematic
   * - logic_bench
     - ≤ 0
     - 0
     - —
     - —
     - RTL and model
   * - logic_cases
     - ≥ 8
     - 15
     - —
     - —
     - RTL and model
   * - logic_reset
     - ≤ 0
     - 0
     - —
     - —
     - RTL and model
   * - logic_setup_slack
     - ≥ 0 ns
     - 0.1727
     - —
     - —
     - routed logic
   * - logic_hold_slack
     - ≥ 0 ns
     - 0.1119
     - —
     - —
     - routed logic
   * - logic_routed
     - ≤ 0
     - 0
     - —
     - —
     - routed logic
   * - logic_power
     - ≤ 50 mW
     - 5.215
     - —
     - —
     - routed logic
   * - divider_handoff
     - ≥ 0.5 ns
     - 1.855
     - 1.95
     - 1.771
     - schematic
   * - vco_pushing
     - ±5 MHz/V
     - 2.102
     - 2.889
     - 1.631
     - schematic
   * - quad_phase_error (unmet)
     - ±0.5 deg
     - no figure
     - no figure
     - no figure
     - schematic
   * - quad_phase_mismatch (10 samples, unmet)
     - ±2.0 deg
     - no figure
     - no figure
     - —
     - schematic
   * - quad_duty (unmet)
     - ±1.0 %
     - no figure
     - no figure
     - no figure
     - schematic
   * - quad_edge (unmet)
     - ≤ 100 ps
     - no figure
     - no figure
     - no figure
     - schematic
   * - quad_highest (unmet)
     - ≥ 2.0 GHz
     - no figure
     - no figure
     - no figure
     - schematic
   * - quad_lowest (unmet)
     - ≤ 1.4 GHz
     - no figure
     - no figure
     - no figure
     - schematic
   * - quad_power (unmet)
     - ≤ 6 mW
     - no figure
     - —
     - —
     - schematic
   * - quad_off_current (unmet)
     - ≤ 10 uA
     - no figure
     - no figure
     - no figure
     - schematic
   * - quad_wake (unmet)
     - ≤ 20
     - no figure
     - no figure
     - no figure
     - schematic
   * - quad_noise_floor (stretch)
     - ≤ -150 dBc/Hz
     - no figure
     - —
     - —
     - schematic
   * - jitter_one_ps (stretch)
     - ≤ 1.0 ps
     - 2.398
     - —
     - —
     - model
   * - divider_delay_spread
     - ≤ 2 ps
     - 0.5271
     - 0.7855
     - 0.2387
     - schematic
   * - divider_retime_margin
     - ≥ 100 ps
     - 188.5
     - 143.8
     - 200.6
     - schematic
   * - vco_pair_drain_source
     - ≤ 1.95 V
     - 1.621
     - 1.523
     - 1.704
     - schematic
   * - vco_pair_gate_drain
     - ≤ 1.95 V
     - 1.5
     - 1.246
     - 1.727
     - schematic
   * - vco_switch_gate_drain
     - ≤ 1.95 V
     - 1.821
     - 1.731
     - 1.91
     - schematic
   * - vco_switch_junction
     - ≤ 1.95 V
     - 1.378
     - 1.245
     - 1.502
     - schematic
   * - vco_varactor
     - ≤ 2.0 V
     - 1.633
     - 1.534
     - 1.805
     - schematic
   * - divider_delay_spread_cold (-40 °C)
     - ≤ 2 ps
     - —
     - 1.361
     - —
     - schematic
   * - divider_retime_margin_cold (-40 °C)
     - ≥ 100 ps
     - —
     - 147.5
     - —
     - schematic
   * - vco_pair_gate_drain_hot (85 °C, 1.71 V)
     - ≤ 1.95 V
     - —
     - —
     - 1.88
     - schematic
   * - vco_pair_drain_source_hot (85 °C, 1.71 V)
     - ≤ 1.95 V
     - —
     - —
     - 1.745
     - schematic
   * - vco_varactor_hot (85 °C, 1.71 V)
     - ≤ 2.0 V
     - —
     - —
     - 1.873
     - schematic
   * - bank_low_hot (85 °C, 1.71 V)
     - ≤ 1.6 GHz
     - —
     - —
     - 1.548
     - schematic
   * - bank_high_hot (85 °C, 1.71 V)
     - ≥ 1.68 GHz
     - —
     - —
     - 1.883
     - schematic
   * - total_power_mw (goal)
     - ≤ 50
     - 22.99
     - —
     - —
     - transistor run and routed logic
   * - cml_speed
     - ≥ 2.0 GHz
     - 4.75
     - 3.75
     - 5.5
     - extracted layout

.. end results table

The rows marked unmet stand in ``signoff/pending`` (see Unmet rows and parts not built): jitter at tt, and the rows of the quadrature chain, which is not built. vco_varactor is met at every corner with the varactor taps taken from the oscillator's own reference, and at the six crossings of the ranges the largest voltage across a varactor is 1.89 V (``benches/results/crossings.txt``, written by ``make crossings`` at 1d22560, schematic with the extracted CML cell).

The loop bench's transistor runs take the default solver in place of klu. With klu, a Newton iterate far outside the circuit's range reached a varactor's cosh at ff and stopped the run (*Loop bench notes*, Varactor iterate at ff with the pair's gate at 1.35 V). The ten transistor cycles start in lock, with the modulator in the state that the settling run reaches before its step, and every divider period and every pump correction in them is judged. A period whose length differs from its word, or a correction that moves the pump node the wrong way, counts as a slip in the rows lock and lock_typical. The table of bench figures below gives the counts at each corner. The model's step starts as the settling run starts, and the two step figures, the rise rate and the rise time, depend on the pump current and R2. The untrimmed static phase error is a stretch row, printed and not judged; *Unmet rows and parts not built* says how the trim code is set.

The jitter's shares at tt by source are given in the table of bench figures below. They are the model bench's figures at tt in the run of the results table, and each is an estimate. The modulator, divider and folded terms come from one sequence and add as one, and the other shares add in root sum of squares.

.. begin bench figures

The figures below describe the blocks, and no row judges them. They are generated by ``make results`` from the benches' printouts and the reports of the same run, at 0f0cbf7 on 2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 34 22 10 10 10 14

   * - Quantity
     - Figure
     - tt
     - ss
     - ff
     - Source
   * - div_out delay at 2.0 GHz, mean over the moduli 13 to 20 (ps)
     - mean of divider.delay_13_ps to divider.delay_20_ps
     - 3004
     - 3079
     - 2951
     - schematic
   * - PFD reset pulse (ps)
     - pump.reset_pulse_ps
     - 231.4
     - 302.2
     - 178.5
     - schematic
   * - pump charge per cycle over its DC current (%)
     - pump.charge_share_pct
     - 80.27
     - 80.47
     - 79.28
     - schematic
   * - ten transistor cycles: divider periods judged
     - loop.judged_periods
     - 12
     - 10
     - 12
     - transistor run
   * - ten transistor cycles: wrong periods
     - loop.wrong_periods
     - 0
     - 0
     - 0
     - transistor run
   * - ten transistor cycles: right corrections
     - loop.right_corrections
     - 11
     - 6
     - 11
     - transistor run
   * - ten transistor cycles: wrong corrections
     - loop.wrong_corrections
     - 0
     - 0
     - 0
     - transistor run
   * - ten transistor cycles: vtune drift (mV)
     - loop.locked_drift_mv
     - -9.422
     - -6.468
     - -9.43
     - transistor run
   * - routed logic: cells
     - flow.cells
     - 4344
     - —
     - —
     - routed logic
   * - routed logic: cell area (µm²)
     - flow.area_um2
     - 38806
     - —
     - —
     - routed logic
   * - jitter share: MASH quantisation (ps)
     - model.share_mash_ps
     - 1.486
     - —
     - —
     - model
   * - jitter share: MASH noise folded by the pump's charge curve (ps)
     - model.share_folded_ps
     - 1.694
     - —
     - —
     - model
   * - jitter share: oscillator (ps)
     - model.share_vco_ps
     - 0.2096
     - —
     - —
     - model
   * - jitter share: pump (ps)
     - model.share_pump_ps
     - 0.7387
     - —
     - —
     - model
   * - jitter share: filter (ps)
     - model.share_filter_ps
     - 0.08623
     - —
     - —
     - model
   * - jitter share: PFD (ps)
     - model.share_pfd_ps
     - 0.08077
     - —
     - —
     - model
   * - jitter share: divider's delay spread (ps)
     - model.share_divider_ps
     - 0.03174
     - —
     - —
     - model
   * - jitter share: bias (ps)
     - model.share_bias_ps
     - 0.008077
     - —
     - —
     - model
   * - CML cell area (µm²)
     - cml_div23.area_um2
     - 5325
     - —
     - —
     - layout
   * - CML cell extracted wiring (fF)
     - cml_div23.wiring_fF
     - 396.8
     - —
     - —
     - extracted layout

.. end bench figures

The CML cell's area is the LVS figure of the drawn cell, and its wiring is the capacitance of the wiring in its extracted netlist, both from ``signoff run signoff/cml_div23.toml``. The routed logic's cells and area come from the flow bench and count the standard cells without fill, taps and diodes. The divider bench prints div_out's delay at 2.0 GHz for each modulus, and ``make results`` gives their mean.

Tuning curves
-------------

.. image:: plots/vco_tuning.png
   :alt: frequency against vtune for every band at tt, ss and ff

The plot gives the frequency of the bands around the channels at five tuning voltages evenly spread across the window (the three force taps and the points halfway between them) at tt, ss and ff, and below them the whole bank between the window's ends. The bench behind it, vco_tuning in ``doc/plots/vco_tuning.toml``, includes the sign-off configuration, so each corner's models and the extracted CML cell come in as in sign-off. It calls the vco bench's own characterisation (``benches/vco_char.py``) on the schematics of the bias block, the oscillator, the coil and the LO buffer, with the tank's whole load. It ran as ``make vco-tuning`` at 0e801a8, whose circuits are those of the results table's run, 960 points in 10472 CPU-seconds (2707, 4306 and 3459 at tt, ss and ff, on a machine shared with other runs). ``doc/plots/vco_tuning.txt`` holds the frequencies.

.. list-table:: Bank from the tuning curves
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss
     - ff
   * - bands whose window overlaps 1.60 to 1.68 GHz
     - 29 to 47
     - 46 to 62
     - 8 to 30
   * - chord gain of those bands (MHz/V)
     - 32.5 to 37.6
     - 30.1 to 34.5
     - 34.4 to 40.4
   * - largest departure of a segment's gain from its band's chord, on those bands (%)
     - 5.8
     - 7.4
     - 7.0
   * - band step at the window's low end, whole bank (MHz)
     - 3.42 to 6.30
     - 3.59 to 6.33
     - 3.47 to 6.83
   * - least overlap of adjacent bands, whole bank (% of a step)
     - 272
     - 211
     - 308

The frequency rises with the band code at every voltage and corner, and the bank's ends agree with the vco bench's figures in the results table's run to the last digit printed (1.46502 to 1.79354, 1.38584 to 1.70345 and 1.55196 to 1.8928 GHz at tt, ss and ff). The tightest end is at ss, where band 63 ends 23 MHz above 1.68 GHz.

Phase noise
-----------

.. image:: plots/phase_noise.png
   :alt: output phase noise by source at tt, model estimate

The plot gives the output phase noise on N = 16.4 at tt, in total and by source, with the free-running oscillator dashed. Every curve is an estimate of the noise budget, from simulated sensitivities and device noise, averaged over twentieths of a decade. It was drawn by ``make phase-noise`` at 0e801a8, which runs the model bench at tt (``signoff sim signoff/soalo.toml model --corner tt --samples 0``, blocks on their schematics with the extracted CML cell) on the circuits of the results table's run. ``doc/plots/phase_noise.txt`` holds the table, and its columns integrate from 10 kHz to 50 MHz to that run's jitter and shares within the binning (2.39 ps against 2.40 ps in all).

In that table, up to about 3.3 MHz the total follows the modulator's noise folded by the pump's charge curve, near -89 to -92 dBc/Hz up to 70 kHz and -98 to -102 dBc/Hz from 100 kHz to 1 MHz. Above 3.3 MHz the modulator's own quantisation sets it, at -111 to -117 dBc/Hz up to 30 MHz. The pump comes within 5.4 dB of the total near 240 kHz, and the oscillator inside the loop stays at least 14 dB below it. Below the crossover the loop holds the oscillator far under its free-running curve, and above a few MHz the two curves meet.

Lock transient
--------------

.. image:: plots/lock_transient.png
   :alt: vtune and divider time error against time in the settling run at tt

The plot was drawn by ``make loop`` at 0e801a8, whose circuits are those of the results table's run. The upper panels show the loop bench's settling run at tt, with the PFD, pump, filter and bias as transistors and an event-driven oscillator and divider fitted to the corner. The PFD starts with the divider about 1 ns late, and the dashed line marks the step of N from 16.4 to 16.5 that the model repeats. The bands of points in the second panel are the modulator's own phase wander. The lower panel shows the ten-cycle run of the whole transistor loop in lock at tt, with the divider edge against the reference at each reference edge and vtune beside it. ``doc/plots/lock_transient.py`` draws it from the two runs' waveform tables.

.. image:: plots/loop_whole.png
   :alt: vtune and divider time error against time in the single transistor run through settling at tt

The single run of the whole transistor loop through settling and the lock window at tt, drawn above, is too long for sign-off, so the loop bench runs the settling run and the ten transistor cycles in its place, as the specification allows. ``make loop-whole`` ran it at 0e801a8, on the circuits of the results table's run: 2.865 µs in 5261 CPU-seconds, 1.84 CPU-seconds a simulated nanosecond, with no slip, a mean phase error of 10.8 ps in the lock window and 17.74 mW from the analog supply (``benches/results/loop_whole_tt.txt``). It starts with the divider 1 ns late, as the settling run does, and holds N = 16.4 throughout.

CML cell layout
---------------

.. image:: plots/cml_div23_layout.png
   :alt: layout of the CML 2/3 cell

The CML 2/3 cell is drawn by ``layout/cml_div23.py`` with klayout.db and measures 96.7 by 55.1 µm, the 5325 µm² of the cell's area in the results table. The picture is drawn by ``make layout-plot`` from the cell that ``make layout`` writes, and carries the commit that drew it. Its switching devices stand in one row above a row of five tails, and every pair is drawn a b b a around a common centroid. ``doc/notes/layout.md`` describes the floorplan, the wiring channels and what the extraction moved.

Crossings of the ranges
-----------------------

The sign-off corners pair the slow process with low supply, 85 °C and high passives, and the fast process with high supply, -40 °C and low passives. Each block's shortest bench also runs once at six other combinations inside the ranges, outside sign-off. ``crossings/soalo.toml`` and ``crossings/cml_div23.toml`` add them as corners, and ``make crossings`` runs the divider, vco, pump and cml benches and then the model bench at each, with the crossing's own supply and temperature, and records every run in ``benches/results/crossings.txt``.

.. begin crossings table

.. list-table::
   :header-rows: 1
   :widths: 16 16 14 16 38

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (°C)
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.71
     - -40
     - high
   * - ff_hot
     - ff
     - 1.71
     - 85
     - low
   * - tt_high
     - tt
     - 1.8
     - 27
     - high
   * - tt_low
     - tt
     - 1.8
     - 27
     - low
   * - ss_low
     - ss
     - 1.71
     - 85
     - low
   * - ff_high
     - ff
     - 1.89
     - -40
     - high

The figures below are generated by ``make results`` from ``benches/results/crossings.txt``, which ``make crossings`` wrote from runs at 1d22560.

.. list-table::
   :header-rows: 1
   :widths: 26 10 10 10 10 10 10 14

   * - Figure
     - ss_cold
     - ff_hot
     - tt_high
     - tt_low
     - ss_low
     - ff_high
     - Source
   * - bank at the window ends (GHz)
     - 1.387 to 1.705
     - 1.548 to 1.883
     - 1.384 to 1.706
     - 1.555 to 1.888
     - 1.558 to 1.883
     - 1.381 to 1.708
     - schematic
   * - least band overlap (% of a step)
     - 212.1
     - 277.5
     - 265
     - 250
     - 194.1
     - 317.2
     - schematic
   * - pair gate-drain, drain-source (V)
     - 0.9641, 1.407
     - 1.88, 1.745
     - 1.257, 1.534
     - 1.875, 1.776
     - 1.851, 1.818
     - 1.223, 1.531
     - schematic
   * - switch gate-drain, varactor (V)
     - 1.722, 1.507
     - 1.741, 1.873
     - 1.817, 1.469
     - 1.827, 1.892
     - 1.74, 1.866
     - 1.902, 1.467
     - schematic
   * - wrong divider periods, modulus pairs
     - 0, 64
     - 0, 64
     - 0, 64
     - 0, 64
     - 0, 64
     - 0, 64
     - schematic
   * - delay spread over the moduli (ps)
     - 1.417
     - 0.3305
     - 0.5551
     - 0.4463
     - 0.292
     - 0.2979
     - schematic
   * - least retiming margin (ps)
     - 147.5
     - 196.4
     - 165.6
     - 196
     - 190.5
     - 186.7
     - schematic
   * - static phase error after trim, nominal (ps)
     - -2.045
     - -0.6736
     - 2.196
     - 2.087
     - -2.681
     - 0.3752
     - schematic
   * - reference spur (dBc)
     - -82.08
     - -72.92
     - -80.37
     - -74.01
     - -73.94
     - -80.18
     - schematic
   * - PFD reset pulse (ps)
     - 315.5
     - 212.1
     - 228.6
     - 231.3
     - 304.6
     - 176.6
     - schematic
   * - CML cell, highest input frequency (GHz)
     - 4
     - 5.25
     - 4
     - 5.5
     - 5.25
     - 4
     - extracted layout
   * - bandwidth, worst channel (MHz)
     - 1.04
     - 0.9819
     - 0.9747
     - 1.018
     - 1.025
     - 0.9044
     - model
   * - phase margin, worst channel (deg)
     - 57.6
     - 60.69
     - 57.77
     - 61.27
     - 61.91
     - 57.23
     - model
   * - cold start (us)
     - 106.2
     - 106.2
     - 106.2
     - 106.2
     - 106.2
     - 106.2
     - model

.. end crossings table

The divider, vco and pump figures come from the blocks' schematics with the extracted CML cell, the CML cell's own from its extracted layout, and the loop's from the model fitted at each crossing. Every row that these runs judge is met at every crossing. Some rows are not judged there. The mismatch rows need samples, so the static phase error above is that of the nominal run. The jitter, vco_phase_noise and jitter_one_ps rows stand at tt alone, so the model bench reports them as not measured and exits with 1. The loop bench does not run at the crossings.

Two crossings are also rows of the sign-off configuration, judged in every sign-off run: the divider's delay spread and retiming margin at ss with -40 °C (ss_cold), and the pair's voltages, the varactor and the bank's ends at ff with 85 °C and 1.71 V (ff_hot). The other four crossings put the passives of one sign-off corner with the process of another, which a row's conditions cannot set, so only ``make crossings`` covers them. The misses that the first runs of the crossings found, and how the circuits were mended, are described in *Crossing runs*.

Unmet rows and parts not built
------------------------------

``signoff/pending`` lists every row that is not met and every part that is not built, each with its reason. The results table marks such a row unmet, or stretch when it is a stretch row, which is printed and not judged.

The jitter row is unmet. Its figure in the results table is the model bench's noise budget at tt, an estimate, and it stands above the row's 2.0 ps. The table of bench figures splits it by source. Its largest share is the modulator's timing error folded by the pump's charge curve, whose slopes beyond 0.2 ns differ between the up and the down side at the trim code that the pump's own search chooses. A lower bandwidth shrinks the modulator's own term but not the folded one, and a trim that adds up current splits the slopes again. Three attempts on the pump and the PFD are recorded with their runs in *Noise budget notes*, Jitter row. The row needs a pump whose down side delivers the same share of its DC current as its up side, or a trim that acts on the charge of the reset pulse. The stretch row jitter_one_ps reads the same figure against 1.0 ps and is not met either.

The stretch row static_phase_error_untrimmed holds the static phase error with the trim code at zero, the trim register's reset value, and the results table shows it outside ±25 ps. The row static_phase_error is met with the trim code set per chip: the code at which the divider lag at zero net pump charge, with the pump output at the middle force tap, lies nearest zero, as the pump bench's search finds it for each mismatch sample. Code 0 does not hold static_phase_error, and neither does one code for every chip, because the untrimmed figures of the samples at ss in the results table spread wider than the row's window of ±25 ps.

The quadrature chain that drives the mixers is not built (table below), and nothing prints the quad figures. The nine quad rows therefore stand unmet without a figure, and the stretch row quad_noise_floor is not printed.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - State
   * - quadrature chain
     - quad_div2, quad_driver and the quad bench are not built
   * - trim against the folded noise
     - the trim search chooses its code on the static phase error alone
   * - PFD reset window
     - the shortest PFD pulse should lie within the plan's 150 to 300 ps, but faster stages before the reset cut the short pulse, and it exceeds 300 ps at ss_cold and ss_low in the crossings table (*PFD notes*, Pulse widths)

The CML cell's planted fault with its source and drain strips drawn ten times too wide passes DRC and LVS. It is caught because the patched cell no longer divides at 2.0 GHz at ss, so row cml_speed fails (*Layout of the CML 2/3 cell*, Planted faults). The faults are part of ``signoff run`` on cml_div23, and that configuration passed in the results table's run.
