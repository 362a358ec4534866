================================================================================
Design review findings
================================================================================

1. Findings on the plan
=======================

The findings R1 to R11 are those of the Design review of the architecture
(section 1), made on the plan before design work, R12 to R14 come from
its review of the change (section 3), and R22 from its review of the
layout, search and guard changes (section 4). Each is listed below with
the fix taken into the plan, the test or run that must cover it and where
that stands now. A finding whose part is not built yet points at its row of
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 18 14

   * - id
     - finding
     - severity
     - fix
     - covering test or run
     - status
   * - R1
     - A load mirror of 44/6 um puts 1.5 pF on the mirror node and its pole
       at 15 MHz, which costs the gbw row at ss and the phase margin at ff.
     - high
     - M3 and M4 at 12.5/3 um, mirror pole kept above three times the loop
       crossing, first cut models every pole and zero below 5 GBW.
     - loop bench at all corners and crossings, before and after layout;
       first-cut model against the loop bench
     - mirror_n is drawn at 12.5/3 um. The first cut models the loop
       nodally on every node (tail, mirror, first-stage output, Rz, OUT),
       so the mirror pole is among its poles
       (tests/test_sizing.py, test_load_mirror_pole_is_in_the_model). On
       the schematic the loop crosses at 23.4 MHz or more and keeps
       61.9 deg or more at every corner and crossing (``make
       datasheet``). On the extracted op-amp it crosses at 22.8 MHz or
       more and keeps 58.4 deg or more at every corner and crossing
       (``signoff run signoff/opamp.toml`` on 2026-12-25).
   * - R2
     - The budget took GBW as gm1/(2 pi Cc), but the row judges the loop's
       unity crossing, about 0.7 of it.
     - high
     - gm1 raised by a quarter, loop crossing budgeted at 23 MHz or more at
       ss.
     - loop and supply benches; untrimmed_offset_sigma row
     - The first cut raises gm1 until the model crosses at 23.9 MHz at ss
       (a 4 % allowance over 23 MHz, because the model read the crossing
       1 % to 9 % high). The loop bench reads 23.4 MHz at ss and 31.97 MHz
       at tt (``python3 -m overtrim.sizing --compare``). The
       untrimmed_offset_sigma row waits for the trim bench.
   * - R3
     - The worst phase margin lies at ff, 125 C, 3.0 V and with transistors
       against bcs passives, not at the ff sign-off corner.
     - high
     - The search scores every candidate at the corners and the crossings.
     - crossing study on the extracted netlist
     - On the first cut's schematic the least phase margin lies at
       ss_bcs, 125 C, 3.0 V (61.9 deg), and at ff, 125 C, 3.0 V it is
       62.3 deg. The search and the extracted netlist are not built
       (unbuilt:flow:search, unbuilt:study:crossings).
   * - R4
     - Rz from (CL + Cc)/(gm6 Cc) puts the zero well above the non-dominant
       pole and costs about 6 deg at ff.
     - medium
     - Rz = (Cc + CL)(Cc + C1)/(gm6 Cc^2), C1 from the extracted netlist.
     - first-cut Rz against a pole-zero fit of the loop bench
     - The first cut takes Rz from this formula with C1 from the tables
       (1598 Ohm at tt, two segments of 1/3.04 um). ``python3 -m
       overtrim.rz designs/opamp.toml build/extracted/opamp.spice
       --poles`` adds the extracted X1 wiring (118 fF, coupling counted
       as to ground) to the 268 fF of devices and asks 1702 Ohm, which the
       drawn segments measure with their end terms, so the record stays.
       A vector fit of the extracted loop gain at tt (order 8) puts the
       Rz zero at 64.2 MHz, 8 % below a complex pair of poles at
       69.9 MHz; the zero sits on the pole at 1430 Ohm, and the phase
       margin grows with Rz over 2.43 um to 3.80 um. tests/test_rz.py
       holds the fit to known poles and zeros within 1 % and tells a
       zero on the pole from one at twice it.
   * - R5
     - A trim unit sigma of Iu/4 leaves a quarter of dies non-monotonic at
       the code 15 to 16 transition.
     - medium
     - Unit sigma at most Iu/(3 sqrt(31)); the trim bench prints msb_step.
     - trim_msb_step row; mirror_ratio_sigma row of the DAC unit
     - not built (unbuilt:cell:trim-dac)
   * - R6
     - Trimming again at every corner hides that a fixed trim current loses
       track of gm1 at 125 C.
     - high
     - Trim once at 27 C and 3.3 V and judge at the corner; the trim step
       tracks gm1 within 5 %.
     - trimmed_offset row at tt, ss and ff; trim-step tracking test
     - not built (unbuilt:flow:trim-search)
   * - R7
     - CMRR measured open loop at its own DC point reads the offset, not
       the CMRR.
     - medium
     - DC loop closed through a large inductor, AC open.
     - cmrr bench with a 1 mV offset sample
     - Built. benches/cmrr.sp closes the DC loop through 1 GH and holds
       INN to the AC source through 1 F. With 1 mV and -1 mV of offset
       at INP the bench reads 110.54 dB and 110.60 dB against 110.57 dB
       at tt, and a copy without the DC loop moves by 38 dB
       (tests/test_opamp_benches.py, test_cmrr_with_input_offset). The
       cmrr row reads at least 99.9 dB (ss_bcs) on the schematic, and
       96.1 dB over 40 samples at tt.
   * - R8
     - LVS does not compare resistor bodies, so a wrong Rz or TIA string
       passes.
     - medium
     - Own resistor check of every rppd against the design record; fault
       rppd_length.
     - overtrim/checks/resistors.py in ``make check-resistors``;
       tests/test_check_resistors.py; faults rppd_length and
       rppd_dummy_length
     - Built. ``make check-resistors`` finds the 4 rppd of rz_array (2
       segments, 2 dummies) equal to the record. Its tests pass a segment
       0.9 % off the record and fail one 1.1 % off, in w and l and both
       ways. The finding does not hold for the LVS that signoff runs, which
       refused rppd_length ("XR1 is rppd W=1 L=3.4 in the schematic and
       W=1 L=3.74 in the layout"), and signoff extract then writes no
       netlist, so that fault is caught by lvs:rz_array. LVS drops the
       shorted dummies, and rppd_dummy_length (a dummy drawn 10 % long) is
       caught by the own check alone ("rppd X2 between VSS and VSS: l =
       3.74 um, record 3.4 um"). On the op-amp, ``make check-resistors``
       also reads the netlist of ``signoff extract signoff/opamp.toml
       opamp`` and finds its 4 rppd (X1 to RZ1, RZ1 to CZ and 2 dummies)
       equal to designs/opamp.toml, and the planted fault rz_open (the wire
       from Rz to Cc left out) is caught by lvs:opamp in ``signoff run signoff/opamp.toml`` on 2026-12-25.
   * - R9
     - A pair drawn A A B B in every row cancels its own centroid error
       once the rows are mirrored, so a centroid check passes it.
     - medium
     - Each row of pair_p is drawn A B B A (the odd row B A A B), so a row's
       A and B centroids coincide on their own and an exchange of one A and
       one B unit in a single row moves that row's centroids. The check
       compares centroids per row and over the pair.
     - overtrim/checks/layout.py in ``make check-layout``;
       tests/test_check_layout.py (a two-row pair placed in the test with
       its centroids worked out there, the same pair with one exchange in
       one row, 1 and 2 dbu offsets); fault centroid_off
     - Built. ``make check-layout`` passes pair_p with A and B 0 dbu apart
       over the pair and in each row. The fault centroid_off exchanges the
       first A and B of row 0 in the layout only, LVS still passes, and the
       check fails it with 456 dbu in row 0 and 228 dbu over the pair. The
       same check fails pair_p drawn without its n-well ring (fault
       guard_ring_removed).
   * - R10
     - The slew step of 1.0 V to 2.0 V leaves the input common-mode range
       at ss and -40 C.
     - medium
     - Every bench holds 1.2 V of common mode; the slew step runs from
       0.5 V to 1.5 V.
     - slew bench at the crossings
     - Built on the schematic. The slew rows read at least 23.7 V/us
       rising (ff_wcs, -40 C, 3.0 V) and 27.2 V/us falling (ss, 125 C,
       3.0 V) over the five corners and their 20 supply and temperature
       ends. The bench test holds each edge within 35 % of I5/Cc and
       (I7 - I5)/CL from the operating point, at 5 pF and at 30 pF where
       M7 sets the rise. The extracted op-amp is not drawn yet.
   * - R11
     - A voltage-only loop probe reads the phase margin about 2.5 deg high.
     - high
     - Tian's two-injection probe in the loop bench; 60 deg kept before
       layout.
     - loop bench against a second method at one point; phase_margin row
       after layout
     - Built on the schematic. At tt the loop bench reads a crossing
       0.8 % and a phase margin 1.1 deg away from the loop opened through
       1 GH (tests/test_opamp_benches.py, test_loop_against_opened_loop,
       which holds them within 3 % and 2 deg). The least phase margin is
       61.9 deg (ss_bcs, 125 C, 3.0 V). The rows after layout are open
       (the op-amp layout is not drawn).
   * - R12
     - The first cut's offset, unbalanced (M6 165/0.8 um at 380 uA),
       drifts by 160 uV from 27 C, 3.3 V to 125 C, 3.6 V, which one trim
       at 27 C cannot follow.
     - medium
     - The second stage is balanced against the load mirror,
       (W/L)6/(W/L)4 = 2 (W/L)7/(W/L)5, and the offset drift is held
       within 60 uV.
     - tests/test_sizing.py: predicted against simulated offset at tt,
       simulated drift to 125 C, 3.6 V and to -40 C, 3.0 V of tt, ss and
       ff; trimmed_offset_ends row
     - Built for the first cut. M6 is 8 units of 11.04/1 um and M7 53
       units of 26/2 um, so both ratios are 21.2. M6 at L 0.8 um was
       rejected with 59.7 uV of drift, above the 50 uV the flow aims at.
       At L 1 um the offset at tt is 28.7 uV in ngspice (32.9 uV
       predicted), and its largest drift from 27 C, 3.3 V is 45.6 uV (ff,
       125 C, 3.6 V) over the four ends of tt, ss and ff (``make size``).
       The trim rows are not built (unbuilt:cell:trim-dac).
   * - R13
     - The offset change over the common mode was printed signed against
       a lone max, so every negative shift passed.
     - medium
     - vos_shift_uv is a magnitude, printed by the loop_cm bench at each
       end.
     - offset_shift_cm_ends row; a bench test with a negative shift
     - Built. tests/test_opamp_benches.py draws one unit of M1, or one of
       M2, at twice its length, which moves the offset between 1.2 V and
       0.2 V one way or the other (at least 10 uV, signs opposite). The
       bench prints the magnitude of either within 0.5 uV of an
       operating-point deck solved at reltol 1e-5. The row reads at most
       20.4 uV (ss_bcs, 125 C, 3.0 V, 0.2 V) on the schematic.
   * - R14
     - The headroom rule had the effect of M3's length on VGS3 the wrong
       way round.
     - low
     - The rule reads "a narrower or longer M3", and the first cut checks
       the source-drain voltage above saturation of M1, M2 and M5.
     - loop_cm rows; headroom of the first cut in tests/test_sizing.py
     - The first cut keeps at least 0.1 V above vdsat on M1, M2 and M5 at
       VCM 0.2 V and VDD - 1.4 V over the five corners and their supply
       and temperature ends (21 points per device and end, ngspice
       operating points). The least are 339 mV (M1, ss, 0.2 V), 322 mV
       (M2, ss, 0.2 V) and 228 mV (M5, ss, -40 C, 3.0 V, VDD - 1.4 V).
   * - R22
     - With the primitive cells drawn at the op-amp's sizes, a single Rz
       segment leaves the resistor bench no ratio to read, and the 1:5:53
       mirror leaves the mirror bench no node for M7.
     - low
     - Rz drawn as at least two series segments; the mirror bench reads
       every output of the array.
     - resistor_ratio_sigma and mirror rows in the primitives sign-off
     - designs/primitives.toml is written from designs/opamp.toml by
       ``python3 -m overtrim.opamp designs/opamp.toml --primitives
       designs/primitives.toml``, and the first cut takes two segments at
       least (two of 1/3.04 um). ``signoff run signoff/primitives.toml``
       ended in SIGNOFF PASS with the pair at 20 fingers of 6.8/1 um a
       device, the bias mirror 1:5:53 in five rows and rz_array as two
       segments: resistor_ratio_sigma 1.42 %, mirror_ratio_sigma 0.670 %
       (the output further from its ratio in each sample), and
       mirror_ratio_error at most 6.6e-9 % over D1 and D2.

2. Cases from a second reading
==============================

A second reading of the plan and the specification, without simulation,
raised the two cases below. Both concern the op-amp, whose schematic is
built and signed off row by row before layout, while its layout is not
drawn yet. The first stage that the primitives already form was simulated
for S1 as well.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - case
     - failing case
     - rule taken into the plan
     - status
   * - S1
     - The pin table promises an input common mode of 0.2 V to VDD - 1.4 V,
       but every bench and the search work at 1.2 V. At 0.2 V the load
       mirror's gate voltage can exceed the input pair's source-gate
       voltage, leaving M1 with almost no drain-source voltage, so an
       op-amp that fails at the low end would pass every row.
     - Loop gain and offset at VCM = 0.2 V and VDD - 1.4 V with OUT held at
       mid-supply, at every corner and crossing, in the search and again
       after layout.
     - The first stage alone does not show the failure. The bench
       first_stage (pair_p on mirror_n with its tail from mirror_p) ran on
       the extracted cells in ``signoff sim signoff/primitives.toml
       first_stage`` at tt, ss and ff, each at 3.0 V and 3.6 V and at -40 C
       and 125 C. At 0.2 V the pair keeps 0.49 V to 0.70 V of source-drain
       voltage, because the HV PMOS needs about 1.35 V of source-gate
       voltage against 0.86 V to 1.02 V on the load mirror's gate. At
       VDD - 1.4 V the tail keeps 0.40 V to 0.61 V and its current stays
       within 49.7 uA to 50.3 uA. The first cut of the op-amp checks the
       same headroom on its schematic (row R14). The loop_cm bench reads
       at least 86.2 dB, 23.3 MHz and 61.7 deg at the two ends of the five
       corners at their own supply and temperature, and an offset shift of
       at most 20.4 uV (``python3 -m overtrim.sizing --compare``). In
       ``signoff run signoff/opamp.toml`` the rows dc_gain_cm_ends,
       gbw_cm_ends and phase_margin_cm_ends hold on the schematic at both
       ends of the five corners at -40 C and 125 C, 3.0 V and 3.6 V (40
       values each), with at least 85.9 dB (ff_wcs, 125 C, 3.0 V, 0.2 V),
       23.3 MHz (ss, 125 C, 3.0 V, VDD - 1.4 V) and 61.7 deg (ss_bcs,
       125 C, 3.0 V, 0.2 V). On the extracted op-amp (``signoff run signoff/opamp.toml`` on 2026-12-25)
       they hold with at least 85.8 dB (ff_wcs, 125 C, 3.0 V), 22.7 MHz
       (ss, 125 C, 3.0 V, VDD - 1.4 V) and 58.3 deg (ss_bcs, 125 C,
       3.0 V).
   * - S2
     - The crossing study runs only the shortest bench of each block, which
       for the op-amp is the supply bench, so the phase margin and the
       trimmed offset are never looked at after extraction inside the
       stated supply and temperature range.
     - The loop, slew and trim benches run on the extracted op-amp at every
       crossing, outside CI, and every miss is mended or listed before a
       release.
     - The crossing rows run in ``signoff run signoff/opamp.toml`` on the
       schematic at every corner's -40 C and 125 C, 3.0 V and 3.6 V (20
       values each). The least are 87.5 dB of gain (ff_wcs, 125 C,
       3.6 V), 23.4 MHz (ss, 125 C, 3.0 V), 61.9 deg (ss_bcs, 125 C,
       3.0 V), 23.7 V/us rising and 27.2 V/us falling, and the greatest
       supply current 0.594 mA. Since the layout exists they are judged
       on the extracted netlist in every CI run; ``signoff run signoff/opamp.toml`` on 2026-12-25 read
       at least 87.3 dB (ff_wcs, 125 C, 3.6 V), 22.8 MHz (ss, 125 C,
       3.0 V), 58.4 deg (ss_bcs, 125 C, 3.0 V), 22.7 V/us rising and
       25.9 V/us falling (ss, 125 C, 3.0 V), and at most 0.597 mA (ff,
       -40 C, 3.6 V). The trim bench is not built, so its crossings stay
       open (unbuilt:study:crossings).
