================================================================================
search: sizing search of the op-amp
================================================================================

1. Search
=========

The sizing search in overtrim/search.py refines the op-amp's first cut
(designs/first_cut.toml, README, section 4.2) and writes the design record
designs/opamp.toml. It runs Optuna's TPE sampler (multivariate, seed
20261226) over batch ngspice. Trials are asked in batches of eight and told
once the whole batch is scored. The batch is fixed so that the record does
not depend on the core count of the machine. Each ngspice run takes one
thread, and the runs share a pool of one thread a core (spice.workers). A
progress bar goes to stderr when it is a terminal, and one log line a trial
to stdout.

Every candidate is a complete design record. It is written by
opamp.record_text, read back by opamp.load, checked against the primitives'
plans by opamp.primitive_record and netlisted by opamp.netlist, the writer
of cells/opamp.spice. It is then drawn by ``klayout -zz -r
overtrim/layout/build.py`` and passed through the own layout check
(``python3 -m overtrim.checks.layout``, guard rings and the centroids of the
pair and the bias array). The trim DAC of a candidate is opamp.trim_rule of
its devices. The drive resistor keeps eight segments in every candidate,
because the benches name its inner nodes RD1 to RD7.

Each candidate is scored by the project's loop, loop_cm, slew and supply
benches, set up as signoff sets them up (spice.bench). The supply bench is
run once more at each corner's 27 C and 3.3 V, and the offset drift at a
point is the supply bench's vos_uv there less that reference. The headroom
of M1, M2 and M5 above vdsat is read by the first cut's headroom deck at
VCM 0.2 V and VDD - 1.4 V. The points are the five locked corners, each at
its own supply and temperature and at -40 C and 125 C with 3.0 V and 3.6 V
(21 distinct points), and loop_cm reads both common-mode ends at each.

A candidate is run first at the three worst points of the architecture,
section 2.4 (ss, ss_bcs, and ff at 125 C and 3.0 V), and its layout is drawn
beside these runs. Only a candidate that meets every bound of section 1.2
there is run at the other 18 points. A miss at the three points is a miss of
the whole set, so such a trial is infeasible, and its row of the trial table
gives 3 in the points column.

The study raises the worst DC gain, the least gain_db of loop and loop_cm
over every point run. The gain is kept out of the feasibility test (the
Design review, section 4, R18), so the record written depends on the
objective. That record is the feasible trial of highest objective, the
earliest of equal ones (search.pick). The first cut is enqueued as trial 1.

A run that fails (an ngspice error, a missing figure or a garbled line), or
a bench that reports a false operating point, makes the trial infeasible
with the reason in its log line and its table row. Optuna is then told that
the trial failed (TrialState.FAIL) and is given no value.

1.1 Variables
-------------

The variables are those that the primitives can draw (the Design review,
section 4, R21), and every length lies within the swept range of the gm/ID
tables. The pair's count is even, because its fingers split into A B B A
groups, and M7's count is odd, because an even M7 pulls M5's centroid off
the centre of the bias array. Lengths are sampled on the 10 nm grid. The
table below gives each variable with the first cut's value and the searched
record's.

============  ======================================  ===========  ====  =========  ========
variable      sets                                    range        step  first cut  searched
============  ======================================  ===========  ====  =========  ========
pair_units    M1 and M2 units of 6.85 um              10 to 30     2     20         16
pair_l        M1 and M2 length (um)                   0.4 to 2.0   0.05  1.0        1.05
load_units    M3 and M4 units of 6.25 um              1 to 4       1     2          4
load_l        M3 and M4 length (um)                   0.45 to 5.0  0.05  3.0        3.65
tail_units    M5 units of the bias array              3 to 7       1     5          7
source_units  M7 units of the bias array (odd)        21 to 61     2     57         35
bias_l        M8, M5 and M7 unit length (um)          0.5 to 3.0   0.1   2.0        1.2
driver_units  M6 units of 11.5 um                     2 to 12      1     7          6
driver_l      M6 length (um)                          0.45 to 2.0  0.05  1.0        0.7
cc_units      Cc units of 8/8 um                      8 to 20      2     16         14
rz_l          Rz length of each of two segments (um)  1.0 to 10.0  0.02  3.38       6.38
============  ======================================  ===========  ====  =========  ========

1.2 Feasibility
---------------

A candidate is feasible when it meets every bound in the table below at
every point it was run at. Each bound is told to Optuna as a named
constraint (Trial.set_constraint), with the shortfall as a share of the
bound. The crossing, margin and slew bounds keep room for extraction above
the specification's limits of 20 MHz, 55 deg and 15 V/us, and the drift
bound is the trim budget of the architecture, section 2.4. The area and
supply-current bounds are targets set below the first cut's 84,036 um2 and
0.644 mA.

==============  ==============================  ===================================================
figure          bound                           read from
==============  ==============================  ===================================================
loop crossing   at least 23 MHz                 loop, and loop_cm at both common-mode ends
phase margin    at least 62 deg (60 deg in      loop, and loop_cm at both common-mode ends
                attempt 1)
slew rate       at least 18 V/us                slew, rising and falling edge
offset drift    at most 60 uV in magnitude      supply, vos_uv less the corner's at 27 C, 3.3 V
headroom        at least 0.1 V above vdsat      M1, M2 and M5 at VCM 0.2 V and VDD - 1.4 V
supply current  at most 0.50 mA                 supply
drawn area      at most 70,000 um2              bounding box of the drawn layout
side ratio      at most 2:1                     sides of the drawn layout
==============  ==============================  ===================================================

The area is the bounding box of the layout that the generator draws for the
candidate (overtrim.picture.outline), so it is the drawn area and not an
estimate. tests/test_search.py holds it within 10 % of signoff's own area
figure for the committed layout.

1.3 Settings
------------

Two settings are built, and they are listed in the table below. ``make
search`` runs the full one. The reduced one is the setting that CI can
afford, and it serves the objective_sign fault and its tests (section 4).

===============  ==================================  ==================================
setting          full                                reduced
===============  ==================================  ==================================
variables        all 11                              pair_l, bias_l, driver_units,
                                                     driver_l
trials           240                                 8
start-up trials  8, the first cut among them         2, the start record among them
batch            8                                   1
points           21, behind the three-point screen   the three worst points
trial 1          the first cut (--start              the record given by --start
                 designs/first_cut.toml)             (designs/opamp.toml for the fault)
===============  ==================================  ==================================

2. Run
======

``make search`` runs the full setting from the first cut and then plots the
trial table.

.. code-block:: sh

   python3 -m overtrim.search --start designs/first_cut.toml --out designs/opamp.toml \
       --table doc/search.csv --work build/search
   python3 -m overtrim.search --plot doc/search.csv doc/search.svg

The search was first run on 2026-12-26 with the same options but with
--out, --table and --work in a scratch folder, and made 240 trials with the
seed 20261226 in 35 min 50 s on eight cores, outside CI. ``make search`` then
ran it again (37 min 29 s, beside other runs on the same cores) and wrote
the same record and a trial table whose rows equal the first run's, so the
committed designs/opamp.toml and doc/search.csv come from ``make search``. doc/search.csv holds one row a trial with the
following: its state, the count of points run, the objective, each worst
figure with its point, the drawn area and sides, every variable and the
reason of a miss.

Of the 240 trials, 214 missed at the three screen points and 25 were run at
all 21 points. One (trial 2) has no score, because the slew bench at ss
reported a false operating point (OUT at 0.559 V instead of 0.5 V). Twelve
trials were feasible, and the first of them is trial 166, which was written.

2.1 Worst gain against area
---------------------------

The plot below gives the worst DC gain against the drawn area for each of
the 12 feasible trials of that run, with the written trial ringed. ``make
search`` writes it from doc/search.csv.

.. image:: search.svg
   :alt: worst DC gain against drawn area of the feasible trials of make search

Every feasible trial is drawn in 68,084 um2 to 69,989 um2, within 3 % of the
70,000 um2 bound, and its worst gain lies between 76.65 dB and 82.17 dB,
each at ff, 125 C, 3.0 V, VCM 0.2 V (doc/search.csv of the same run).

3. Attempts
===========

The search was run twice on 2026-12-26 with the same code and seed, first
with the phase-margin bound at 60 deg, as the architecture, section 2.5,
gives it, and then at 62 deg. The table below gives the trial that each
attempt wrote, its sizes and its worst figures over the 21 points on the
schematic, as the search read them. Both records have their least gain at
ff, 125 C, 3.0 V, VCM 0.2 V and their least phase margin at ss_bcs, VCM
0.2 V.

==================  ==========================  ==========================
figure              attempt 1 (60 deg)          attempt 2 (62 deg)
==================  ==========================  ==========================
trial written       230                         166
M1, M2              10 units of 6.85/0.95 um    16 units of 6.85/1.05 um
M3, M4              4 units of 6.25/3.4 um      4 units of 6.25/3.65 um
M5                  7 units                     7 units (70 uA)
M7                  31 units                    35 units (350 uA)
bias unit           26/1.1 um                   26/1.2 um, 2 fingers
M6                  6 units of 11.5/1.0 um      6 units of 11.5/0.7 um
Cc                  14 units of 8/8 um          14 units of 8/8 um
Rz                  2 segments of 1/6.2 um      2 segments of 1/6.38 um
worst gain          82.92 dB                    82.17 dB
least crossing      28.30 MHz                   34.98 MHz
least phase margin  60.51 deg                   63.64 deg
least slew rate     32.94 V/us                  35.47 V/us
largest drift       24.4 uV                     26.9 uV
least headroom      0.207 V                     0.223 V
supply current      0.4080 mA                   0.4480 mA
drawn area          69,424 um2                  69,989 um2
drawn sides         359.67 by 193.02 um         362.30 by 193.18 um
==================  ==========================  ==========================

3.1 Attempt 1, phase margin of 60 deg
-------------------------------------

Attempt 1 ran with MARGIN_LEAST at 60 in overtrim/search.py and wrote its
record and table under build/explore4.

.. code-block:: sh

   python3 -m overtrim.search --trials 240 --work build/explore4/work \
       --out build/explore4/opamp.toml --table build/explore4/trials.csv

It made 240 trials in 33 min 42 s. A run of the same code with 96 trials
had found no feasible candidate, and its trials are the first 96 of this
run row for row, so the count was raised to 240. The first feasible trial
was 155, 33 trials were feasible, and trial 230 was written.

``signoff run signoff/opamp.toml --only drc,lvs,pex,spec`` on that record,
with capacitance-only extraction, passed drc, lvs and pex and met 21 of the
23 binding rows. The three phase-margin rows missed the 55 deg limit.
phase_margin read 54.57 deg at ss_bcs, phase_margin_cm_ends 54.60 deg
(ss_bcs, 125 C, 3.0 V) and phase_margin_crossings 54.57 deg. Extraction
took 5.9 deg from the schematic's 60.51 deg, so the bound was raised to
62 deg.

3.2 Attempt 2, the committed record
-----------------------------------

Attempt 2 is the run of ``make search`` in section 2, and its trial 166 is
designs/opamp.toml. Its trim DAC is the rule's for its devices: 62 aux units
of 4.19/6.69 um (31 on each side), 31 tails and a bias copy of 2 units, all
of 2.18/2.4 um, a drive diode of 6.25/3.65 um and a drive resistor of 8 rppd
segments of 1/11.24 um.

``signoff run signoff/opamp.toml --only drc,lvs,pex,spec`` on 2026-12-26, on
the netlist extracted with capacitance only, passed drc, lvs and pex and met
all 23 binding rows. trimmed_offset and trimmed_offset_ends read 1 in every
sample at tt, ss and ff. The worst values of the other binding rows are
given in the table below, each with its point in brackets where the run
named one. Extraction took 4.96 deg of phase margin (63.64 deg to
58.68 deg).

====================  =======  ================  =========================  =========================  ==========
row                   limit    corners           common-mode ends           crossings                  40 samples
====================  =======  ================  =========================  =========================  ==========
dc_gain (dB)          75 min   84.42 (ss_bcs)    82.17 (ff, 125 C, 3.0 V)   83.45 (ff, 125 C, 3.6 V)   85.15
gbw (MHz)             20 min   32.83 (ss_bcs)    32.68 (ss_bcs, 125 C,      32.83                      46.21
                                                 3.0 V)
phase_margin (deg)    55 min   58.71 (ss_bcs)    58.68 (ss_bcs, 125 C,      58.71                      64.49
                                                 3.0 V)
slew_rise (V/us)      15 min   34.85 (ss)                                   34.85                      37.19
slew_fall (V/us)      15 min   45.07 (ss)                                   45.07                      51.49
supply_current (mA)   0.8 max  0.4474 (ff)                                  0.4480 (ff, 125 C, 3.6 V)  0.4513
====================  =======  ================  =========================  =========================  ==========

The stretch rows and the trim figures of the same run are given in the
table below.

=========================  ===========  ==================================================
row                        limit        figure
=========================  ===========  ==================================================
cmrr                       80 dB min    85.47 dB (ss)
cmrr_mc                    80 dB min    84.01 dB
psrr_1mhz                  40 dB min    67.38 dB (ff_wcs)
noise_1mhz                 20 max       14.85 nV/rtHz (ss)
offset_shift_cm_ends       100 uV max   103.9 uV (ss), missed
area                       30000 max    69,989 um2, missed
trimmed_offset_value       300 uV max   190.8 uV (ss, sample 18)
trimmed_offset_ends_value  300 uV max   198.1 uV
trim_msb_step              none         0.824 to 1.144 steps
untrimmed_offset_sigma     none         866.0 uV
trim_step                  none         202.2 uV (tt, sample 1), 165.7 uV to 227.0 uV
                                        over 120 samples
trim_range_low             none         -5285 uV to -1107 uV
trim_range_high            none         644 uV to 5075 uV
=========================  ===========  ==================================================

3.3 First cut and searched record
---------------------------------

The table below sets the first cut beside the searched record, before
layout on the schematic and after layout on the netlist extracted with
capacitance only. Each figure is the worst over the corners, their supply
and temperature ends and both common-mode ends. The last row is the least
crossing times CL (5 pF) over the largest supply current.

==================================  ==========  ==========  ==========  ==========
figure                              first cut   first cut   searched    searched
                                    schematic   extracted   schematic   extracted
==================================  ==========  ==========  ==========  ==========
drawn area (um2)                    84,036      84,036      69,989      69,989
supply current (mA)                 0.643       0.6442      0.4480      0.4480
worst DC gain (dB)                  84.93       84.93       82.17       82.17
least crossing (MHz)                23.52       22.39       34.98       32.68
least phase margin (deg)            62.57       57.40       63.64       58.68
GBW x CL / supply current           182.9       173.8       390.4       364.7
(MHz pF/mA)
==================================  ==========  ==========  ==========  ==========

The runs behind each column are the following.

* First cut, schematic: trial 1 of ``make search`` on 2026-12-26, which ran
  the first cut at the three worst points only, because it missed the area
  and current bounds there (0.643 mA at ff, 125 C, 3.0 V).
* First cut, extracted: ``signoff run signoff/opamp.toml`` on 2026-12-25,
  when designs/opamp.toml held the first cut.
* Searched, schematic: trial 166 of ``make search`` on 2026-12-26, at all
  21 points.
* Searched, extracted: ``signoff run signoff/opamp.toml --only
  drc,lvs,pex,spec`` on 2026-12-26.

The GBW x CL / supply current of the schematic columns is worked from the
two rows above it. After layout the searched record takes 0.833 of the
first cut's area and 0.695 of its supply current, and gives 2.10 times its
GBW x CL per supply current, for 82.17 dB of worst gain against 84.93 dB.

4. Reduced setting and the objective_sign fault
===============================================

The fault objective_sign (tests/faults/objective_sign.patch) flips the sign
of the search's objective, so the study raises the negative worst gain. Its
build runs the reduced search from the committed record and then writes the
netlist and the layout again, and it is meant to fail the dc_gain row on the
extracted op-amp.

.. code-block:: sh

   python3 -m overtrim.search --reduced --start designs/opamp.toml --out designs/opamp.toml \
       --work build/search_reduced && make cells/opamp.spice build/gds/opamp.gds

The fault is not caught. In ``signoff run signoff/opamp.toml`` on
2026-12-26 the flipped build wrote trial 3 below, and the dc_gain row of its
extracted netlist read 81.09 dB at ss_bcs, so no item went from pass to
fail. The reduced run from the committed record on
2026-12-26 wrote the committed record itself (trial 1, 82.17 dB at the three
worst points) unpatched, and trial 3 with the objective flipped (pair_l
1.0 um, bias_l 1.2 um, M6 5 units of 11.5/0.5 um), at 78.44 dB. Five of the
flipped run's trials were infeasible, on the phase margin, the drift or the
area. The flip therefore changes the record written, as the architecture,
section 2.5, intends, but the record it writes stays above 75 dB.
tests/test_search.py runs the same command in copies of the project, and
holds the unpatched record at 75 dB or more (test_reduced_run_keeps_75_db)
and the flipped one below 75 dB (test_flipped_objective_writes_below_75_db).
The second case is the listed miss miss:search:objective-sign, and the
fault is the row opamp:faults:objective_sign of signoff/pending.

Three other choices of the reduced variables were run flipped from the same
record on 2026-12-26. The committed setting keeps the first choice of the
table below, which gives the record that each choice wrote.

==========================================  ==========================================  ==========
variables                                   record written, flipped                     worst gain
==========================================  ==========================================  ==========
pair_l, bias_l, driver_units, driver_l      trial 3, pair_l 1.0 um, bias_l 1.2 um,      78.44 dB
                                            M6 5 units of 11.5/0.5 um
pair_l, load_l, bias_l, driver_l            the committed record, no other feasible     82.17 dB
                                            trial
load_units, load_l, driver_units, driver_l  the committed record, no other feasible     82.17 dB
                                            trial
bias_l, driver_units, driver_l              bias_l 0.9 um, M6 5 units of 11.5/0.45 um   76.94 dB
==========================================  ==========================================  ==========

The drift budget holds the gain up. The systematic offset is the first
stage's imbalance (X1 against DA) over its gain, so shortening the pair or
the load, which lowers the gain, raises the drift against its 60 uV bound.
Feasible designs of low gain do exist, but only in a small corner of the
box. Probes of single
candidates from the attempt-1 record on 2026-12-26 read the figures in the
table below.

==================================================  ==========  ==============
change from the attempt-1 record                    worst gain  drift
==================================================  ==========  ==============
pair_l 0.5 um, bias_l 0.5 um, M6 5 units of         67.96 dB    45.2 uV
11.5/0.45 um
pair_l 0.45 um, bias_l 0.5 um, M6 6 units of        68.70 dB    3.7 uV
11.5/0.6 um
M3, M4 and M6 at 0.45 um, one unit of M3 against    60.70 dB    10.3 uV
four of M6
load_l 1.0 um to 1.5 um, the load mirror alone                  181 to 348 uV
==================================================  ==========  ==============

Such corners hold well under 1 % of the reduced box, and eight trials with
two random start-up trials do not reach them. Note also that the dc_gain row
is judged at the five corners at VCM 1.2 V, where the gain is 2 dB to 3 dB
above the search's worst point (ff, 125 C, 3.0 V, VCM 0.2 V). A record must
therefore reach about 72 dB at that point to fail the row.

5. Other weaknesses of the searched record
==========================================

The searched record carries the misses below besides objective_sign. Each
listed miss has its row on signoff/pending, and the trim rows still hold in
every sample.

=====================================  ==================================================================
miss                                   finding
=====================================  ==================================================================
miss:trim:step-tracking                At ff the trim step moves by 5.3 % from 27 C, 3.3 V to 125 C,
                                       3.0 V (182.3 uV against 173.1 uV), against the 5 % of the
                                       architecture, section 3.1 (tests/test_trim_dac.py,
                                       test_step_tracks_temperature_and_supply, 2026-12-26).
miss:trim:step-size                    The follower case reads a step of 195.4 uV at tt, 19 % under the
                                       rule's 0.24 mV (tests/test_trim_dac.py, test_step_near_the_rule,
                                       2026-12-26). The tail runs M1 at 35 uA a side.
miss:primitives:cc-halves-centroid     The 14 Cc units lie on two rows of seven, where the two halves of
                                       cc_array cannot share a centroid (tests/test_primitives.py,
                                       test_cap_halves_share_centroid). In the op-amp both halves are CZ.
miss:sizing:model-on-searched-record   On the searched record, whose lengths lie between the tables'
                                       lengths, the first-cut model reads the phase margin 3.2 deg off at
                                       tt (67.70 deg against 70.91 deg), the crossing 5.7 % off
                                       (53.01 MHz against 50.15 MHz), the slew rate at 51.7 V/us against
                                       38.2 V/us and M1's Cgg 3.6 % off (tests/test_sizing.py, the
                                       searched cases, 2026-12-26). The search does not use the model.
=====================================  ==================================================================

The stretch row offset_shift_cm_ends reads 103.9 uV at ss against its
100 uV (``signoff run signoff/opamp.toml --only drc,lvs,pex,spec`` on
2026-12-26), where the first cut read 20.39 uV at most (``signoff run
signoff/opamp.toml`` on 2026-12-25). The stretch row area is missed by both
records.
