================================================================================
Design review findings
================================================================================

1. Findings on the plan
=======================

The findings R1 to R11 are those of the Design review, section 1 (Findings),
made on the plan before design work. R12 to R14, R16 and R17 come from its
section 3 (Cases from a second reading, and the review of the change), where
R16 and R17 came from reading the trim budget against the supply ends. R18
to R24 come from its section 4 (Review of the layout, search and guard
changes), where R23 concerns the TIA's feedback capacitor and R24 came from
reading the first-cut model against an injection measured on X1. R25 comes
from its section 5 (Review of the TIA, area and CI changes). The other
findings of those sections (R15 and R26) concern the limits file and an
area lever of the trim DAC, and are not listed here. Each finding is
listed below with the fix taken into the plan, the test or run
that must cover it and where that stands now. A finding whose part is not
built yet points at its row of signoff/pending.

Unless a row says otherwise, the figures are of the first cut,
designs/first_cut.toml, written by ``make size`` on 2026-12-25 with the
5-bit trim DAC (M1 and M2 20 units of 6.85/1 um, M6 7 units of 11.5/1 um,
M7 57 units of 26/2 um, Rz two segments of 1/3.38 um, trim unit pairs 62
units of 4.8/5.84 um). It was designs/opamp.toml until the sizing search
replaced that record on 2026-12-26, so a command of 2026-12-25 below that
names designs/opamp.toml ran on the first cut. Rows R3, R11, R18, R19 and
R21 also give the figures of the searched record, designs/opamp.toml as
written by ``make search`` on 2026-12-26 (M1 and M2 16 units of
6.85/1.05 um, M6 6 units of 11.5/0.7 um, M7 35 units of 26/1.2 um, Cc 14
units, Rz two segments of 1/6.38 um, doc/search.rst). Each figure names
the run that made it. A figure marked as of the earlier record was made on
M1 and M2 at 20 units of 6.8/1 um, M6 at 8 units of 11.04/1 um, M7 at 53
units and Rz at two segments of 1/3.04 um, without the trim DAC. "Extracted"
means the op-amp extracted with capacitance only (parasitics "c"), on which
CI signs off. The run with wire resistance (``signoff run
signoff/opamp.toml -D parasitics=rc``) stands outside CI as the row
tool:ngspice:rc-extraction of signoff/pending, and no figure below comes
from it. Its run on the first cut on 2026-12-25 met all 23 binding rows,
with the least phase margin at 57.30 deg and the least loop crossing at
22.52 MHz, and its run on the searched record on 2026-12-26 met them too,
at 57.29 deg and 32.61 MHz (README, section 2).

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
     - mirror_n is drawn at 12.5/3 um (two units of 6.25/3 um). The first
       cut models the loop nodally on every node (tail, mirror, first-stage
       output, Rz, OUT), so the mirror pole is among its poles
       (tests/test_sizing.py, test_load_mirror_pole_is_in_the_model). On
       the schematic the loop crosses at 23.66 MHz or more (ss, 125 C,
       3.0 V) and keeps 62.72 deg or more (ss_bcs, 125 C, 3.0 V) at every
       corner and crossing (``python3 -m overtrim.sizing --compare`` on
       2026-12-25). On the extracted op-amp it crosses at 22.52 MHz or
       more and keeps 57.53 deg or more at the same points (``signoff run
       signoff/opamp.toml`` on 2026-12-25).
   * - R2
     - The budget took GBW as gm1/(2 pi Cc), but the row judges the loop's
       unity crossing, about 0.7 of it.
     - high
     - gm1 raised by a quarter, loop crossing budgeted at 23 MHz or more at
       ss.
     - loop and supply benches; untrimmed_offset_sigma row
     - The first cut raises gm1 until the model's least crossing reaches
       23 MHz, and stops within 3 % above it. The record takes gm1 at
       269 uS, where the model's least crossing is 23.05 MHz (ss, 125 C,
       3.0 V, VCM 0.2 V) (``make size`` on 2026-12-25). The loop bench
       reads 23.66 MHz at ss and 32.62 MHz at tt, and the model reads the
       crossing 3.4 % below to 4.9 % above the bench over the 63 points
       (``python3 -m overtrim.sizing --compare`` on 2026-12-25). On the
       extracted op-amp the gbw row reads 22.52 MHz at ss and 30.84 MHz at
       tt (``signoff run signoff/opamp.toml`` on 2026-12-25), above the
       20 MHz limit but below the 23 MHz budget. The untrimmed_offset_sigma
       row reads 917 uV at tt over 40 samples on the extracted op-amp (the
       same run). The trim bench reads 1157 uV over 40 samples on the
       schematic (``signoff sim signoff/opamp.toml trim --schematic
       --corner tt --samples 40`` on 2026-12-25), where the samples are
       drawn on another netlist. Every extracted sample trims to within
       0.3 mV at tt, ss and ff (row R6).
   * - R3
     - The worst phase margin lies at ff, 125 C, 3.0 V and with transistors
       against bcs passives, not at the ff sign-off corner.
     - high
     - The search scores every candidate at the corners and the crossings.
     - crossing study on the extracted netlist
     - On the first cut's schematic the least phase margin lies at
       ss_bcs, 125 C, 3.0 V (62.72 deg), and at ff, 125 C, 3.0 V it is
       63.40 deg (``python3 -m overtrim.sizing --compare`` on 2026-12-25).
       On the extracted op-amp the same two points read 57.53 deg and
       58.39 deg, against 62.93 deg at the ff corner itself (-40 C, 3.6 V)
       (``signoff run signoff/opamp.toml`` on 2026-12-25). The crossing
       rows judge every corner's four supply and temperature ends on the
       extracted op-amp in CI. The search scores every candidate at the
       five corners, each at its own supply and temperature and at its four
       ends, with both common-mode ends (21 points), behind a screen at the
       three worst points (ss, ss_bcs, and ff at 125 C, 3.0 V). The
       searched record's least phase margin on the schematic is 63.64 deg
       (ss_bcs, 125 C, 3.0 V, VCM 0.2 V) in ``make search`` on 2026-12-26.
       On the extracted op-amp it reads 58.71 deg at ss_bcs and 58.68 deg
       at ss_bcs, 125 C, 3.0 V over the common-mode ends (``signoff run
       signoff/opamp.toml --only drc,lvs,pex,spec`` on 2026-12-26). The
       record of the search's first attempt, kept at 60 deg, read
       54.57 deg at ss_bcs in the same command and missed the phase_margin
       row (doc/search.rst, section 3.1).
   * - R4
     - Rz from (CL + Cc)/(gm6 Cc) puts the zero well above the non-dominant
       pole and costs about 6 deg at ff.
     - medium
     - Rz = (Cc + CL)(Cc + C1)/(gm6 Cc^2), C1 from the extracted netlist.
     - first-cut Rz against a pole-zero fit of the loop bench
     - The first cut takes Rz from this formula at tt, with C1 the model's
       transistor capacitance on X1 (trim DAC included) and the drawn X1
       wiring (X1_WIRING in overtrim/sizing.py, 188.25 fF). That gives
       1879 Ohm, drawn as two segments of 1/3.38 um. ``python3 -m
       overtrim.rz designs/opamp.toml build/extracted/opamp.spice`` on
       2026-12-25 reads 188.25 fF of X1 wiring on the extracted op-amp
       (coupling counted as to ground) beside 405.31 fF of devices. With
       both it asks 1879 Ohm (1714 Ohm with the devices alone), and the
       drawn segments measure 1877 Ohm with their end terms, 0.11 % apart,
       so the record stays. The layout places an empty track slot on each
       side of X1's tracks, which lowered the X1 wiring that the same
       command reads from 280 fF to 188 fF (both readings on 2026-12-25).
       The vector fit is of the
       earlier record (``python3 -m overtrim.rz designs/opamp.toml
       build/extracted/opamp.spice --poles`` on 2026-12-25, Rz 1598 Ohm
       in two segments of 1/3.04 um). At tt (order 8) it put the Rz zero
       at 64.2 MHz, 8 % below a complex pair of poles at 69.9 MHz, the
       zero on the pole at 1430 Ohm, and the phase margin growing with Rz
       over 2.43 um to 3.80 um. On the first cut the same command
       with --poles (2026-12-25, capacitance-only extraction) puts the Rz
       zero at 59.1 MHz against a pole at 51.5 MHz at the drawn 3.38 um,
       and the zero on the pole at 2.86 um (1610 Ohm), where a run reads
       69.5 MHz against 79.2 MHz. Its three readings pick poles of
       70.9 MHz, 51.5 MHz and 56.3 MHz at 2.70, 3.38 and 4.22 um, so the
       fit follows different poles from one length to the next, and the
       record keeps the formula's Rz.
       tests/test_rz.py holds the fit to known poles and zeros within 1 %
       and tells a zero on the pole from one at twice it.
   * - R5
     - A trim unit sigma of Iu/4 leaves a quarter of dies non-monotonic at
       the code 15 to 16 transition.
     - medium
     - Unit sigma at most Iu/(3 sqrt(31)); the trim bench prints msb_step.
     - trim_msb_step row over 40 samples; mirror_ratio_sigma row of the
       DAC unit
     - Built. On the schematic the code 15 to 16 step, in units of the
       sample's own mean step at 27 C and 3.3 V, reads 0.906 to 1.132 at
       tt (sigma 0.058), 0.908 to 1.129 at ss (sigma 0.057) and 0.903 to
       1.135 at ff (sigma 0.060) over 40 samples (``signoff sim
       signoff/opamp.toml trim --schematic --corner tt --samples 40`` on
       2026-12-25, and the same at ss and ff). That transition adds the
       errors of 31 units, so the unit sigma is about 1 % of a step against
       the 6 % of the fix. On the extracted op-amp the trim_msb_step row
       reads 0.903 to 1.092 over 40 samples at tt (``signoff run
       signoff/opamp.toml`` on 2026-12-25). The row carries no limit, so
       it shows a non-monotonic DAC but cannot fail it. The DAC unit has no
       mirror_ratio_sigma row in the primitives' sign-off, and
       signoff/pending holds no row for it.
   * - R6
     - Trimming again at every corner hides that a fixed trim current loses
       track of gm1 at 125 C.
     - high
     - Trim once at 27 C and 3.3 V and judge at the corner; the trim step
       tracks gm1 within 5 %.
     - trimmed_offset row at tt, ss and ff; trim-step tracking test
     - Built. The trim bench trims each sample once at 27 C and 3.3 V and
       reads it at the corner and at the four supply and temperature ends
       of its process in the same run. On the extracted op-amp
       trimmed_offset and trimmed_offset_ends read 1 (every one of 40
       samples) at tt, ss and ff. The largest trimmed offset is 165.4 uV
       at the corner (ss sample 2) and 208.3 uV at the ends (ss sample 1,
       -40 C, 3.0 V). The untrimmed offset sigma is 917 uV at tt, and the
       mean step at 27 C and 3.3 V lies between 194 uV and 251 uV over the
       three corners (``signoff run signoff/opamp.toml`` on 2026-12-25).
       In the same run the fault trim_bits_reversed fails trimmed_offset,
       with at most 0.125 of the samples within 0.3 mV at tt, ss and ff.
       On the schematic trimmed_offset reads 1 at tt, ss and ff (at most
       106.7 uV, 190.3 uV and 159.7 uV at the corner), and
       trimmed_offset_ends reads 1, 1 and 0.975 (at most 236.7 uV,
       194.3 uV and 308.8 uV), with a mean step of 218.3 uV to 229.1 uV at
       tt, 240.4 uV to 252.0 uV at ss and 195.8 uV to 205.7 uV at ff
       (``signoff sim signoff/opamp.toml trim --schematic --corner tt
       --samples 40`` on 2026-12-25, and the same at ss and ff). The one
       sample outside has 3.36 mV of raw offset, beyond the trim range at
       ff, where code 0 still leaves 270 uV at 27 C and 3.3 V and 309 uV
       at 125 C, 3.6 V. tests/test_trim_dac.py,
       test_step_tracks_temperature_and_supply, holds the follower's step
       at -40 C and 125 C, 3.0 V and 3.6 V within 5 % of its value at 27 C
       and 3.3 V at tt, ss and ff. It prints changes of +0.43 % to
       +1.19 %, the largest at ff, 125 C, 3.0 V (201.49 uV against
       199.12 uV) (``python3 -m pytest -q -s tests/test_trim_dac.py -k
       tracks`` on 2026-12-25). On the searched record both trim rows read
       1 in every extracted sample at tt, ss and ff, with at most 190.8 uV
       after trim at the corner and 198.1 uV at the ends (ss, sample 18),
       and an untrimmed sigma of 866 uV at tt (``signoff run
       signoff/opamp.toml`` on 2026-12-26). The same tracking test on it
       reads -3.01 % to +5.34 %, the largest at ff, 125 C, 3.0 V
       (182.31 uV against 173.08 uV), over the 5 % that the test holds, so
       the case is the listed miss miss:trim:step-tracking (the same
       command on 2026-12-26).
   * - R7
     - CMRR measured open loop at its own DC point reads the offset, not
       the CMRR.
     - medium
     - DC loop closed through a large inductor, AC open.
     - cmrr bench with a 1 mV offset sample
     - Built. benches/cmrr.sp closes the DC loop through 1 GH and holds
       INN to the AC source through 1 F. tests/test_opamp_benches.py,
       test_cmrr_with_input_offset, holds the figure with 1 mV and -1 mV
       of offset at INP within 3 dB of the figure without, and requires a
       copy without the DC loop to move by more. On the earlier record
       (the test's benches on 2026-12-25, before the trim DAC) they read
       110.54 dB and 110.60 dB against 110.57 dB at tt, and the copy moved
       by 38 dB. On the extracted op-amp the cmrr row reads
       at least 102.3 dB (ss_bcs), and cmrr_mc at least 96.8 dB over 40
       samples at tt (``signoff run signoff/opamp.toml`` on 2026-12-25).
   * - R8
     - LVS does not compare resistor bodies, so a wrong Rz or TIA string
       passes.
     - medium
     - Own resistor check of every rppd against the design record; fault
       rppd_length.
     - overtrim/checks/resistors.py in ``make check-resistors``;
       tests/test_check_resistors.py; faults rppd_length and
       rppd_dummy_length
     - Built. Its tests pass a segment 0.9 % off the record and fail one
       1.1 % off, in w and l and both ways. In ``signoff run
       signoff/primitives.toml`` on 2026-12-25, ``make check-resistors``
       finds the 4 rppd of rz_array (2 segments, 2 dummies) equal to the
       record. The finding does not hold for the LVS that signoff runs,
       which refused rppd_length ("XR1 is rppd W=1 L=3.38 in the schematic
       and W=1 L=3.72 in the layout"), and signoff extract then writes no
       netlist, so that fault is caught by lvs:rz_array. LVS drops the
       shorted dummies, and rppd_dummy_length (a dummy drawn 10 % long) is
       caught by the own check alone ("rppd X2 between VSS and VSS: l =
       3.72 um, record 3.38 um (+10.06 %)"). On the op-amp the same run's
       ``make check-resistors`` reads the netlist of ``signoff extract
       signoff/opamp.toml opamp`` and finds its 14 rppd (Rz and the trim
       drive resistor, dummies included) equal to the record. The
       planted fault rz_open (the wire from Rz to Cc left out) fails
       lvs:opamp ("38 nets in the layout, 37 in the schematic") in the
       fault runs of ``signoff run signoff/opamp.toml`` on 2026-12-25.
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
     - Built. In ``signoff run signoff/primitives.toml`` on 2026-12-25,
       ``make check-layout`` passes pair_p with A and B 0 dbu apart over
       the pair and in each row, and INN and INP of the op-amp 0 dbu
       apart. The fault centroid_off exchanges the first A and B of row 0
       in the layout only, LVS still passes, and the check fails it with
       1140 dbu in row 0 and 228 dbu over the pair. The same check fails
       pair_p drawn without its n-well ring (fault guard_ring_removed).
   * - R10
     - The slew step of 1.0 V to 2.0 V leaves the input common-mode range
       at ss and -40 C.
     - medium
     - Every bench holds 1.2 V of common mode; the slew step runs from
       0.5 V to 1.5 V.
     - slew bench at the crossings
     - Built. On the schematic the slew rows read at least 23.79 V/us
       rising and 26.94 V/us falling (ss, 125 C, 3.0 V) over the five
       corners and their 20 supply and temperature ends (``python3 -m
       overtrim.sizing --compare`` on 2026-12-25). On the extracted
       op-amp they read at least 22.91 V/us and 25.81 V/us at the same
       point (``signoff run signoff/opamp.toml`` on 2026-12-25). The bench
       test holds each edge within 35 % of I5/Cc and (I7 - I5)/CL from the
       operating point, at 5 pF and at 30 pF where M7 sets the rise.
   * - R11
     - A voltage-only loop probe reads the phase margin about 2.5 deg high.
     - high
     - Tian's two-injection probe in the loop bench; 60 deg kept before
       layout.
     - loop bench against a second method at one point; phase_margin row
       after layout
     - Built. tests/test_opamp_benches.py, test_loop_against_opened_loop,
       holds the loop bench at tt within 3 % in crossing and 2 deg in
       margin of the loop opened through 1 GH. On the earlier record (the
       test's two benches on 2026-12-25, before the trim DAC) they differed
       by 0.8 % and 1.1 deg. The first cut's least phase margin on the
       schematic is 62.72 deg (ss_bcs, 125 C, 3.0 V), above the 60 deg
       kept before layout (``python3 -m overtrim.sizing --compare`` on
       2026-12-25). The phase_margin row after layout reads 57.53 deg at
       the same point on the extracted op-amp (``signoff run
       signoff/opamp.toml`` on 2026-12-25). The search keeps 62 deg before
       layout, because its first attempt at 60 deg wrote a record of
       60.51 deg on the schematic that read 54.57 deg at ss_bcs after
       extraction, below the 55 deg limit (row R3). The searched record
       keeps 63.64 deg on the schematic and 58.68 deg after extraction
       (the runs of row R3).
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
     - Built. With the trim DAC, M4 carries half the DAC's tail current
       (IT) as well as half of I5, so the first cut balances
       (W/L)6/(W/L)4 = 2 I7/(I5 + IT) (design_from in overtrim/sizing.py).
       M6 is 7 units of 11.5/1 um and M7 57 units of 26/2 um, so
       (W/L)6/(W/L)4 is 19.3 against 22.8 for 2 (W/L)7/(W/L)5. M6 at
       L 0.8 um was rejected with 67.2 uV of drift, above the 50 uV the
       flow aims at, and at L 1 um the largest drift from 27 C, 3.3 V is
       48.7 uV (ff, 125 C, 3.6 V) over the four ends of tt, ss and ff
       (``make size`` on 2026-12-25). The offset at tt, at the benches'
       code 16, half a step above the DAC's zero, is 135.5 uV in ngspice
       and 149.2 uV predicted (``python3 -m overtrim.sizing --compare`` on
       2026-12-25). The trimmed_offset_ends row reads 1 at tt, ss and ff
       on the extracted op-amp (row R6).
   * - R13
     - The offset change over the common mode was printed signed against
       a lone max, so every negative shift passed.
     - medium
     - vos_shift_uv is a magnitude, printed by the loop_cm bench at each
       end.
     - offset_shift_cm_ends row; a bench test with a negative shift
     - Built. tests/test_opamp_benches.py draws two units of M1, or two
       of M2, at twice their length, which moves the offset between 1.2 V
       and 0.2 V one way or the other (at least 10 uV, signs opposite).
       Two units are drawn because the trim DAC's own current in the load
       mirror leaves little shift from one unit of M2. The bench prints the
       magnitude of either within 0.5 uV of an operating-point deck solved
       at reltol 1e-5. The row reads at most 20.4 uV (ss_bcs, 125 C,
       3.0 V, 0.2 V) on the extracted op-amp (``signoff run
       signoff/opamp.toml`` on 2026-12-25). The schematic reads the same
       at that point, and at most 22.0 uV (ff, 125 C, 3.0 V, 0.2 V) over
       the supply and temperature ends as well, which the row does not
       judge (``python3 -m overtrim.sizing --compare`` on 2026-12-25).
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
       operating points). The least is 229 mV (M5, ss, -40 C, 3.0 V,
       VDD - 1.4 V) (``make size`` on 2026-12-25), which prints the least
       of the three devices only. The least of M1 (339 mV) and M2
       (322 mV), both at ss and 0.2 V, are of the earlier record (``make
       size`` on 2026-12-25, before the trim DAC).
   * - R16
     - A trim drive divided from VDD moves every trim step by 9 % from
       3.3 V to 3.0 V, so a 2 mV correction shifts by 180 uV at the supply
       ends.
     - medium
     - The drive is taken across an rppd resistor that carries a copy of
       the bias current, and the step tracks within 5 % over supply as well
       as temperature.
     - trim-step tracking test at 3.0 V and 3.6 V as well as at -40 C and
       125 C; trimmed_offset_ends row
     - Built. The drive is taken across 8 rppd segments of 1/10.48 um in
       series, which carry a copy of the bias current through 3 tail units
       (designs/first_cut.toml). The tracking test of row R6 covers 3.0 V
       and 3.6 V at -40 C and 125 C. At each process and temperature the step
       at 3.0 V lies 0.5 % to 0.6 % above the step at 3.6 V, against the
       9 % of a divided drive, and no end moves by more than 1.19 % from
       27 C and 3.3 V (``python3 -m pytest -q -s tests/test_trim_dac.py -k
       tracks`` on 2026-12-25). trimmed_offset_ends reads 1 at tt, ss and
       ff on the extracted op-amp (row R6). The drive follows the rppd
       corner while the offset does not. At ss the schematic's mean step
       reads 240.4 uV to 252.0 uV with wcs passives and 197.9 uV to
       207.5 uV with bcs passives, with the same raw offsets (sigma
       1153 uV at both), and the trimmed offset reaches 259.2 uV at the
       corner and 264.7 uV at the ends at ss_bcs, against 190.3 uV and
       194.3 uV at ss (``signoff sim signoff/opamp.toml trim --schematic
       --corner ss --samples 40`` on 2026-12-25, and the same at ss_bcs).
       The sign-off runs the trim rows at tt, ss and ff only, on the
       reason that the passives corners do not move the offset, so ss_bcs
       and ff_wcs are not judged for the trim there.
   * - R17
     - With a 20 mV drive and trim pairs drawn at M1's density and length
       (LSB 1.1/1 um), each step carries the pair's own offset, so the
       step error is about 30 % and the code 15 to 16 transition has a
       sigma of 1.7 steps.
     - medium
     - Unit pair devices of about 28 um2 at M1's current density, whose
       gm/ID tracks M1's over temperature.
     - trim_msb_step row over 40 samples; trim-step tracking test
     - Built. The unit pair device is 4.8/5.84 um (28.0 um2), 62 units for
       the 31 pairs, at M1's current density (trim_rule in
       overtrim/opamp.py, held by tests/test_trim_dac.py). The code 15 to
       16 transition has a sigma of 0.057 to 0.060 steps at tt, ss and ff
       on the schematic (row R5). tests/test_trim_dac.py,
       test_step_against_hand_calculation, holds the follower's step at tt
       within 2 % of twice the unit's gm times the drive over gm1, and the
       step tracks over temperature and supply within 1.19 % (row R6).
   * - R18
     - The search was to write the feasible candidate of least area, with
       the 75 dB gain inside feasibility. A flipped objective then still
       writes a record of 75 dB or more, or none, so objective_sign could
       never fail dc_gain.
     - high
     - The objective is the worst DC gain, raised and kept out of
       feasibility. Area and supply current are bounds inside feasibility,
       and the record written is the feasible candidate of highest worst
       gain.
     - objective_sign fault on spec:dc_gain
     - Built. search.objective is the worst DC gain, the least gain_db of
       loop and loop_cm over every point run, and search.missed leaves it
       out (tests/test_search.py, test_gain_is_left_out_of_feasibility).
       The picker is search.pick, the feasible trial of highest objective
       and the earliest of equal ones. tests/test_search.py holds it in
       either order of the trials, for the highest and for equal
       objectives, and requires it to fail when no trial is feasible.
       ``make search`` on 2026-12-26 wrote trial 166 at 82.17 dB (ff,
       125 C, 3.0 V, VCM 0.2 V), the highest of its 12 feasible trials,
       which lie between 76.65 dB and 82.17 dB (doc/search.csv). The
       objective_sign fault is not caught yet (row R19).
   * - R19
     - A full search takes about 178 s of one core a candidate, so a rerun
       inside CI holds about nine candidates, which TPE draws at random
       whatever the sign of the objective.
     - high
     - The fault runs the same search code in a reduced setting (a few
       variables, about eight candidates with two random start-up trials,
       the three worst points), where selection by the objective makes the
       flipped run write another record. A test shows 75 dB or more
       unpatched and below 75 dB flipped.
     - a search test of the reduced run in both signs; the CI time pinned
       to 2 cores
     - Built, fault not caught. The reduced setting varies pair_l, bias_l,
       driver_units and driver_l over 8 trials (2 random start-up trials,
       batches of 1) at the three worst points, with the committed record
       enqueued as trial 1. From the committed record it writes that
       record itself, 82.17 dB at its worst point, unpatched, and trial 3
       at 78.44 dB with the objective flipped (``python3 -m overtrim.search
       --reduced --start designs/opamp.toml`` on 2026-12-26).
       tests/test_search.py, test_reduced_run_keeps_75_db, asks 75 dB or
       more of the first, and test_flipped_objective_writes_below_75_db
       asks below 75 dB of the second, so that case is the listed miss
       miss:search:objective-sign. Three other choices of variables,
       flipped from the same record, wrote 82.17 dB twice and 76.94 dB
       once. The drift budget keeps every feasible
       candidate that eight trials reach near the record's gain, and the
       dc_gain row, judged at VCM 1.2 V, would need about 72 dB at the
       search's worst point to fail (doc/search.rst, section 4). The fault
       stays open as opamp:faults:objective_sign on signoff/pending. The
       reduced run's time on two cores is not recorded here.
   * - R20
     - The trim DAC's drains add about 69 fF to the 373 fF on X1, which
       lowers the least crossing from 23.26 MHz to 22.90 MHz and the least
       phase margin from 61.73 deg to 59.71 deg on the first cut.
     - medium
     - The first cut and the search carry the DAC's devices and currents,
       Rz takes them into C1, and the margins kept for extraction stay.
     - loop and loop_cm rows with the DAC, before and after extraction
     - The first cut carries the DAC's devices and currents in its loop
       model, and Rz takes the DAC's drains on X1 and the drawn X1 wiring
       into C1 (1879 Ohm by the formula at tt, two segments of 1/3.38 um,
       row R4). On the schematic with the DAC the loop crosses at
       23.66 MHz or more (ss, 125 C, 3.0 V) and keeps 62.72 deg or more
       (ss_bcs, 125 C, 3.0 V) over the five corners and their supply and
       temperature ends, and at least 23.52 MHz (ss, 125 C, 3.0 V,
       VDD - 1.4 V) and 62.57 deg (ss_bcs, 125 C, 3.0 V, 0.2 V) at the
       common-mode ends (``python3 -m overtrim.sizing --compare`` on
       2026-12-25). On the extracted op-amp the least crossing is
       22.52 MHz (ss, 125 C, 3.0 V) and the least phase margin 57.53 deg
       (ss_bcs, 125 C, 3.0 V) over the corners and crossings, and
       22.39 MHz (ss, 125 C, 3.0 V, VDD - 1.4 V) and 57.40 deg (ss_bcs,
       125 C, 3.0 V, 0.2 V) at the common-mode ends (``signoff run
       signoff/opamp.toml`` on 2026-12-25). Extraction takes about 5.2 deg,
       so 2.4 deg remain above the 55 deg limit at the least point. The
       search scores every candidate with the trim DAC that
       opamp.trim_rule gives for its devices (doc/search.rst, section 1).
   * - R21
     - The search varied every device alone, so a candidate could pair M7
       at 26/1.5 um with M8 at 26/2 um, or 20 units of M1 with 21 of M2,
       which no primitive can draw.
     - low
     - One count and length for M1 and M2, one for M3 and M4, and one unit
       length for the M8, M5 and M7 array.
     - the search's record passes the primitives' plan checks
     - Built. The 11 variables of the search are those that the primitives
       draw: one count (even) and length for M1 and M2, one for M3 and M4,
       the units of M5 and of M7 (odd) with one unit length for the bias
       array, M6's units and length, the Cc unit count and the Rz segment
       length. Each candidate's record passes opamp.primitive_record, the
       primitives' plan checks, before it is netlisted, and is drawn and
       passed by the own layout check (guard rings, pair and bias-array
       centroids), or else its trial is infeasible with the reason.
       tests/test_search.py holds a candidate's record against the
       primitive plans and an undrawable candidate to its reason. The
       searched record of ``make search`` on 2026-12-26 then passed drc
       and lvs in ``signoff run signoff/opamp.toml --only
       drc,lvs,pex,spec`` on 2026-12-26.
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
       least (two of 1/3.38 um). ``signoff run signoff/primitives.toml``
       on 2026-12-25, after that day's ``make size``, ended with the
       verdict PASS with the pair at 20 fingers of 6.85/1 um a device, the
       bias mirror 1:5:57 in five rows and rz_array as two segments. It
       read resistor_ratio_sigma 1.35 %, mirror_ratio_sigma 0.665 % (the
       output further from its ratio in each sample), and
       mirror_ratio_error at most 8.5e-9 % over D1 and D2 at tt, ss and
       ff.
   * - R23
     - With a feedback capacitor near 1 pF the photocurrent step overshoots
       by 9.6 % at ss and 6.6 % at ss_bcs against the 10 % row, before the
       MIM's wcs corner and the switches' capacitance are counted.
     - medium
     - Cf of about 1.5 pF, 16 cap_cmim units of 8/8 um (the Cc array's
       unit).
     - step_overshoot row of the TIA at the five corners, after extraction
     - Built. designs/tia.toml draws Cf as 16 units of 8/8 um. On the
       extracted TIA the step_overshoot row reads 0 % at tt, ss, ff,
       ss_bcs and ff_wcs, each at the code that the bench's own search
       finds (15, 1, 30, 26 and 5). The bench prints 0 for a response that
       stays below its final level, and the step_settling row reads at
       most 0.131 % (ff_wcs) 1 us after the step (``signoff sim
       signoff/tia.toml tia_supply tia_trim tia_step --out
       build/datasheet_tia_extracted`` on 2026-12-26). The schematic reads
       0 % at the same five corners and at most 0.121 % of settling error
       (the same command with ``--schematic --out build/datasheet_tia`` on
       2026-12-26). Both runs are those of doc/tia.rst.
   * - R24
     - The model built C1 from M6's Cgg and a junction estimate (268 fF at
       tt against 373 fF measured on X1), which put the third pole too
       high and Rz too short and read the phase margin several degrees
       high.
     - medium
     - Node capacitances from the device models' operating-point
       capacitances (gate-drain, gate-source, junction).
     - first-cut phase margin against the loop bench within 2 deg at every
       corner
     - Built. The model takes every node's capacitance from the kit models'
       operating-point charges, overlaps and junction capacitances in the
       gm/ID tables, the trim DAC's devices included, and counts 405.31 fF
       of devices on X1 at tt (``python3 -m overtrim.rz designs/opamp.toml
       build/extracted/opamp.spice`` on 2026-12-25). Model less loop
       bench, the phase margin differs by -0.12 deg at tt, +0.39 deg at
       ss, -0.82 deg at ff, +0.31 deg at ss_bcs and -0.68 deg at ff_wcs,
       and by 0.91 deg at most over all 63 points of the five corners,
       their supply and temperature ends and both common-mode ends
       (ss_bcs, -40 C, 3.6 V, 0.2 V). The crossing differs by -3.4 % to
       +4.9 % (``python3 -m overtrim.sizing --compare`` on 2026-12-25).
       tests/test_sizing.py,
       test_phase_margin_of_the_record_against_the_loop_bench, holds 2 deg
       and 5 % at the five corners.
   * - R25
     - gain_bits_reversed was to fail the stretch row transimpedance_error,
       but under a planted fault signoff simulates only binding rows, so
       the fault could never be caught, although by the review's reading
       the reversed table leaves Zt about 6 % low at tt.
     - high
     - A binding row of the project's own in signoff/tia.toml,
       transimpedance_trimmed (tia_trim.zt_error_pct at most 1 % at the five
       locked corners, without samples), which the fault must fail. The
       locked stretch rows stay as they are.
     - gain_bits_reversed caught by spec:transimpedance_trimmed
     - Built. With the fault planted, transimpedance_trimmed reads
       2.47207 % at ss_bcs, and 2 of the 5 corners lie outside 1 %, so the
       fault is caught. These figures are those of the fault run of
       ``signoff run signoff/tia.toml --only faults`` and were not repeated
       for this document. Unpatched, the row reads at most 0.309 % (tt) on
       the extracted TIA, and at most 0.0993 % (ss_bcs) at the other four
       corners (``signoff sim signoff/tia.toml tia_supply tia_trim
       tia_step --out build/datasheet_tia_extracted`` on 2026-12-26).

2. Cases from a second reading
==============================

A second reading of the plan and the specification, without simulation,
raised the two cases below. Both concern the op-amp, which is now drawn and
signed off on its extracted netlist in CI. The first stage that the
primitives form was simulated for S1 as well.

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
       first_stage (pair_p on mirror_n with its tail from mirror_p) runs on
       the extracted cells at tt, ss and ff, each at 3.0 V and 3.6 V and at
       -40 C and 125 C. In ``signoff run signoff/primitives.toml`` on
       2026-12-25 at the first cut's sizes, the pair keeps 0.51 V to 0.71 V of
       source-drain voltage at 0.2 V, and at VDD - 1.4 V the tail keeps
       0.39 V to 0.59 V while its current stays within 49.7 uA to 50.3 uA.
       The pair keeps that headroom because the HV PMOS needs about 1.35 V
       of source-gate voltage against 0.86 V to 1.02 V on the load
       mirror's gate (earlier record, ``signoff sim
       signoff/primitives.toml first_stage`` on 2026-12-25). The first cut
       of the op-amp checks the same headroom on its schematic (row R14).
       At the two ends of the five corners at their own supply and
       temperature, the loop_cm bench reads at least 85.1 dB (ss and
       ss_bcs, 125 C, 3.0 V, 0.2 V), 23.52 MHz (ss, 125 C, 3.0 V,
       VDD - 1.4 V) and 62.57 deg (ss_bcs, 125 C, 3.0 V, 0.2 V), and an
       offset shift of at most 20.4 uV (ss_bcs, 125 C, 3.0 V, 0.2 V). Over
       the supply and temperature ends as well it reads at least 84.93 dB
       (ff, 125 C, 3.0 V, 0.2 V) (``python3 -m overtrim.sizing --compare``
       on 2026-12-25). On the extracted op-amp the rows dc_gain_cm_ends,
       gbw_cm_ends and phase_margin_cm_ends hold at both ends of the five
       corners at -40 C and 125 C, 3.0 V and 3.6 V (40 values each), with
       at least 84.93 dB (ff, 125 C, 3.0 V, 0.2 V), 22.39 MHz (ss, 125 C,
       3.0 V, VDD - 1.4 V) and 57.40 deg (ss_bcs, 125 C, 3.0 V, 0.2 V)
       (``signoff run signoff/opamp.toml`` on 2026-12-25).
   * - S2
     - The crossing study runs only the shortest bench of each block, which
       for the op-amp is the supply bench, so the phase margin and the
       trimmed offset are never looked at after extraction inside the
       stated supply and temperature range.
     - The loop, slew and trim benches run on the extracted op-amp at every
       crossing, outside CI, and every miss is mended or listed before a
       release.
     - The crossing rows run in ``signoff run signoff/opamp.toml`` at
       every corner's -40 C and 125 C, 3.0 V and 3.6 V (20 values each),
       and are judged on the extracted op-amp in every CI run. On
       2026-12-25 they read at least 86.55 dB of gain (ff, 125 C, 3.6 V),
       22.52 MHz (ss, 125 C, 3.0 V), 57.53 deg (ss_bcs, 125 C, 3.0 V),
       22.91 V/us rising and 25.81 V/us falling (ss, 125 C, 3.0 V), and at
       most 0.644 mA of supply current (ff, 125 C, 3.6 V). The same points
       on the schematic read at least 86.55 dB, 23.66 MHz, 62.72 deg,
       23.79 V/us and 26.94 V/us, and at most 0.644 mA (``python3 -m
       overtrim.sizing --compare`` on 2026-12-25). The trim bench runs
       inside the sign-off too. The trimmed_offset_ends row trims each of
       40 samples once at 27 C and 3.3 V and judges it at the four supply
       and temperature ends of tt, ss and ff, and it read 1 at each on the
       extracted op-amp in that run (row R6). The passives corners ss_bcs
       and ff_wcs are not judged for the trim (row R16). That run ended in
       SIGNOFF FAIL on its spec check alone, with its 5 faults caught. The
       spec check failed only on the pending rows opamp:spec:trimmed_offset
       and opamp:spec:trimmed_offset_ends, because nothing failed under
       them.
       Both rows were met, and the two pending rows have since been taken
       off signoff/pending. CI extracts capacitance only, and the run with
       wire resistance stands outside CI (tool:ngspice:rc-extraction).
