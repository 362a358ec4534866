================================================================================
crossings: corner crossings run outside CI
================================================================================

1. Crossings
============

Each locked corner of the op-amp and the TIA sets process, passives, supply
and temperature together. CI runs the op-amp's loop, loop_cm, slew and supply
benches at every supply and temperature end of each corner. It runs the
trim rows at tt, ss and ff, and the TIA's rows at the five locked corners
with each corner's own supply and temperature. The crossings left out
of CI are run once here with ``signoff sim`` on the netlists extracted with
capacitance only (parasitics "c"), two jobs pinned to two cores. A run of
``signoff sim`` is not a sign-off. Its figures are judged below against the
limits of the rows that read them.

The crossings that were run are listed below. A temperature or supply that
differs from the corner's own is set by ``--at``.

========  =======  ========  ======  ======  ======================
corner    process  passives  supply  temp    benches
========  =======  ========  ======  ======  ======================
ss_bcs    ss       bcs       3.0 V   125 C   trim
ff_wcs    ff       wcs       3.6 V   -40 C   trim
ss        ss       wcs       3.0 V   -40 C   tia_step, tia_trim
ff        ff       bcs       3.0 V   125 C   tia_step, tia_trim
ss_bcs    ss       bcs       3.0 V   -40 C   tia_step, tia_trim
ss_bcs    ss       bcs       3.0 V   125 C   tia_step, tia_trim
ff_wcs    ff       wcs       3.6 V   -40 C   tia_step, tia_trim
ff_wcs    ff       wcs       3.6 V   125 C   tia_step, tia_trim
========  =======  ========  ======  ======  ======================

No crossing run here misses a limit, and signoff/pending gains no row from
them.

2. Op-amp trim at ss_bcs and ff_wcs
===================================

The trim bench trims each of 40 mismatch samples once at 27 C and 3.3 V and
reads the held code at the corner and at its four supply and temperature
ends. The rppd corner moves the trim step, because the DAC's drive is taken
across an rppd resistor. The figures below were made by these runs:

.. code-block:: sh

   taskset -c 6,7 signoff sim signoff/opamp.toml trim -j 2 --corner ss_bcs --samples 40 --out build/crossings/trim_ss_bcs
   taskset -c 6,7 signoff sim signoff/opamp.toml trim -j 2 --corner ff_wcs --samples 40 --out build/crossings/trim_ff_wcs

Each took about 2 min. Both read the same extracted netlist as the
post-layout run of the op-amp's datasheet (doc/opamp.rst).

The rows of the trim bench are given below with their limits, each as its
least share or its worst sample, and the figures with no limit as their
spread over the samples.

=============================  =======  ==============  ==============  ======
row or figure                  limit    ss_bcs          ff_wcs          status
=============================  =======  ==============  ==============  ======
trimmed_offset                 >= 0.95  1               1               met
trimmed_offset_ends            >= 0.95  1               1               met
trimmed_offset_value, uV       <= 300   156.1           152.1           met
trimmed_offset_ends_value, uV  <= 300   163.2           191.3           met
trim_step, uV                           171.9 to 186.7  201.5 to 219.7
trim_msb_step, step                     0.829 to 1.140  0.820 to 1.148
untrimmed_offset_sigma, uV              864.5           868.3
code                                    7 to 27         8 to 25
=============================  =======  ==============  ==============  ======

The offset at code 0 lies below zero and the offset at code 31 above zero in
40 of 40 samples at both corners, so the search can reach zero in every
sample. The worst offset over the ends is found at 125 C and 3.6 V in both
runs (sample 22 at ss_bcs, sample 18 at ff_wcs). The step follows the rppd
corner rather than the transistors. At ss_bcs it lies with that of ff
(165.7 to 180.7 uV in doc/opamp.rst, section 5.1), and at ff_wcs with that
of ss (209 to 227 uV). The largest magnitude after trim, 191.3 uV, leaves
109 uV to vos_limit.

3. TIA at the crossings
=======================

The tia_step bench finds the GAIN code at the crossing's own temperature and
supply, as tia_trim does, and steps the photocurrent from 0 to 10 uA into the
10 pF diode model. Overshoot and settling error are taken against the two DC
levels of OUT at that code. The figures below were made by these runs:

.. code-block:: sh

   taskset -c 6,7 signoff sim signoff/tia.toml tia_step tia_trim -j 2 --corner ss --at temp=-40 --at vdd=3.0 --out build/crossings/tia_ss_cold
   taskset -c 6,7 signoff sim signoff/tia.toml tia_step tia_trim -j 2 --corner ff --at temp=125 --at vdd=3.0 --out build/crossings/tia_ff_hot
   taskset -c 6,7 signoff sim signoff/tia.toml tia_step tia_trim -j 2 --corner ss_bcs,ff_wcs --at temp=-40,125 --out build/crossings/tia_passives

They took 3.1, 2.1 and 10.8 min, the 40 mismatch samples of
transimpedance_error_mc included. All three read one extracted netlist of
the TIA. At ss_bcs, 125 C and ff_wcs, -40 C, which are locked corners, the
figures equal those of ``signoff run signoff/tia.toml`` on the same netlist.

The step and trim figures at each crossing are given below. The limits are
10 % for step_overshoot, 1 % for step_settling and 1 % for
transimpedance_trimmed, and every figure is met. The columns are
overshoot_pct, settle_error_pct, zt_error_pct, the worst zt_error_pct of
the 40 mismatch samples, and zt_drift_pct.

================  ====  ============  ==========  ========  =========  ========
crossing          code  overshoot, %  settle, %   zt, %     sample, %  drift, %
================  ====  ============  ==========  ========  =========  ========
ss, -40 C, 3.0 V  5     0             0.128       0.114     0.371      -0.98
ff, 125 C, 3.0 V  26    0             0.007       0.154     0.243      1.80
ss_bcs, -40 C     30    0             0.019       0.007     0.360      -0.78
ss_bcs, 125 C     26    0             0.005       0.099     0.297      1.81
ff_wcs, -40 C     5     0             0.131       0.014     0.383      -1.03
ff_wcs, 125 C     1     0             0.078       0.271     0.308      2.08
================  ====  ============  ==========  ========  =========  ========

The bench sets overshoot_pct to zero when OUT stays below its final level.
A copy of each run's deck that prints the figure before that clamp
(``ngspice -b run.sp`` in build/crossings/peak/) read the peak of OUT at the
last point of the window in all six crossings, so OUT rises without
overshoot and the settling error is its distance still to go. The largest
settling error, 0.131 % at ff_wcs and -40 C, leaves 0.87 % to its limit.

The chosen codes lie near both ends of the range. At ff_wcs and 125 C code 0
read 99.00 kOhm, 1.0 % under 100 kOhm, and at ss_bcs and -40 C code 30 read
100.01 kOhm. Over the 40 mismatch samples the code stayed at 1 at ff_wcs and
125 C, and at 29 or 30 at ss_bcs and -40 C. The code trimmed at 27 C and
3.3 V drifts by up to 2.08 % at ff_wcs and 125 C (transimpedance_drift, a
row with no limit).
