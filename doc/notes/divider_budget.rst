Divider bench CPU
=================

The divider bench places its three points (lowest, middle near 7.52 GHz at the VCO, highest) from a
survey of short VCO runs. It then runs the VCO, the extracted divider and the buffers at each point with
a 1 ps largest step and takes the duty and quadrature over 16 output cycles. Before this change the
survey cost 104 s and each point about 152 s at tt. A mismatch sample runs the survey and the middle
point, and cost 204 to 296 s. The plan's share is 250 s a corner and 80 s a sample.

Every figure below comes from the extracted divider at tt. The runs are:

- before: ``signoff sim signoff/waimea.toml divider --corner tt -j 2`` on commit a5b69fc (run div_base,
  which also ran the ten samples),
- after: the same with ``--samples 0`` on commit 2665579 (run div_cut3), and with ``--samples 2`` on the
  same commit (run div_cut3_samples),
- the window from 5 ns, tried first: ``--samples 0`` and ``--samples 2`` on commit 459a6b6 (runs div_cut1
  and div_cut1_samples),
- for CPU on the same machine load: ``--samples 0`` on a5b69fc (div_base_repeat) and straight after on
  2665579 (div_cut3_pair), and 2665579 once more (div_cut3_repeat).

Every run was limited to two cores with ``taskset``.

Changes
-------

We made three changes, and kept the time step, the 16-cycle window and every point.

- The survey runs the VCO with the divider as its only load. The buffers load the tank only through the
  divider, and the survey places the middle point without judging it.
- The two halving stages behind the feedback buffer are replaced by 3 fF, as in the VCO bench. They load
  the phases only through the feedback buffer's input pair.
- The window started at 6 ns instead of 10 ns, with the run ending at 11.5 ns. This cut was taken back
  after the CI run at ss, see "The window at ss" below.

The survey frequencies at the VCO, with and without the buffers, are:

============================  ===============  ==================
Point                         With buffers     Divider load only
============================  ===============  ==================
band 15 at 0.35 V             6.8499 GHz       6.8497 GHz
band 15 at 0.8 V              6.9919 GHz       6.9920 GHz
band 7 at 0.35 V              7.3622 GHz       7.3626 GHz
band 7 at 0.8 V               7.5323 GHz       7.5332 GHz
============================  ===============  ==================

The first column is from the survey files of div_base, the second from the survey lines of div_cut1.
The middle point moves from 0.767 V to 0.765 V in band 7, about 1 MHz at the VCO. Over the whole range
(640 MHz at the outputs) the duty moves by 0.5 %, so this shift is worth less than 0.001 %. The end
points do not move.

Settling
--------

The window start was measured on the middle point's deck of div_base, run again by ngspice with the
waveforms kept from 0 s. The duty of each phase and the quadrature error over 16 cycles from each start
are compared with a window from 10.5 ns:

===========  =======================  ==============
Start        Largest duty departure   Quadrature
===========  =======================  ==============
3.0 ns       0.180 %                  0.782 deg
4.0 ns       0.066 %                  0.538 deg
5.0 ns       0.030 %                  0.501 deg
6.0 ns       0.030 %                  0.494 deg
10.0 ns      0.003 %                  0.482 deg
10.5 ns      0                        0.482 deg
===========  =======================  ==============

The duty settles with the buffers' self-biased gates in about 1.3 ns, and then drifts slowly with the
VCO's tail and bank plates. A tenth of the duty margin is 0.14 % on the nominal devices (51.60 % against
53 %) and 0.072 % over the samples (52.28 %). A tenth of the quadrature margin is 0.149 deg on the
nominal devices (0.513 deg against 2 deg); over the samples the stretch row is missed.

The window from 5 ns moved sample 2's duty by up to 0.070 % (div_cut1_samples), with a drift of 0.132 %
between the halves of its window, which is too near a tenth of the margin. From 6 ns the largest
change is 0.039 %.

Figures and CPU
---------------

========================  ===============================  ===============================
Figure                    Before (div_base)                After (div_cut3)
========================  ===============================  ===============================
duty, lowest point        51.102, 51.090, 51.097, 51.096   51.102, 51.090, 51.088, 51.084
duty, middle point        51.350, 51.336, 51.350, 51.357   51.328, 51.325, 51.342, 51.329
duty, highest point       51.584, 51.565, 51.587, 51.601   51.565, 51.532, 51.564, 51.577
quad_error_deg            0.423, 0.482, 0.513              0.462, 0.494, 0.558
swing_mv                  1402.6, 1339.1, 1280.3           1402.1, 1338.7, 1280.0
fout_ghz                  3.4327, 3.7721, 4.0753           3.4323, 3.7708, 4.0743
duty_drift_pct            0.009 to 0.011                   0.014 to 0.019
cpu_survey_s              104.0                            48.3
cpu_lowest_s              151.9                            126.6
cpu_middle_s              152.2                            127.4
cpu_highest_s             153.5                            126.7
cpu_s                     561.7                            429.0
========================  ===============================  ===============================

The duty moves by at most 0.033 % and the quadrature error by at most 0.045 deg, both within a tenth
of their margins. The middle point agrees with the settling table, so the halving stages account for
little of the change.

The first two samples, at the middle point:

========================  ===============================  ===============================
Figure                    Before (div_base)                After (div_cut3_samples)
========================  ===============================  ===============================
duty, sample 1            50.996, 50.747, 51.379, 51.183   50.957, 50.723, 51.355, 51.183
duty, sample 2            51.242, 51.827, 50.932, 51.733   51.218, 51.799, 50.958, 51.699
quad_error_deg            3.864, 4.354                     3.807, 4.400
swing_mv                  1337.2, 1316.3                   1336.8, 1315.9
duty_drift_pct            0.011, 0.014                     0.028, 0.063
cpu_survey_s              107.8, 82.3                      36.9, 37.1
cpu_middle_s              163.1, 124.4                     112.8, 117.3
cpu_s                     270.9, 206.8                     149.6, 154.4
========================  ===============================  ===============================

The figures of every run on the same commit repeat to the last digit, but the CPU does not. It depends
on what shares the two cores and on the load of the whole machine, which other benches shared. The
bench on 2665579 read 429.0, 417.0 and 386.6 s (div_cut3, div_cut3_repeat, div_cut3_pair), and 108 s a
point in div_cut3_samples. The pair run straight after one another gives the cleanest ratio:

==============  ===============================  ===============================
Part            Before (div_base_repeat)         After (div_cut3_pair)
==============  ===============================  ===============================
cpu_survey_s    100.0                            45.3
cpu_lowest_s    186.6                            113.9
cpu_middle_s    185.2                            113.0
cpu_highest_s   188.6                            114.5
cpu_s           660.5                            386.6
==============  ===============================  ===============================

The bench takes 0.59 of its former CPU, which on the load of div_base gives about 330 s. The window from
5 ns read 312.1 s in div_cut1. Sample 2 of div_cut1_samples, which ran alone at the end, took 35 s for
the survey and 68 s for the middle point.

Not done
--------

- The bench was run at tt alone, and over two of the ten samples. The settling at ss, where the
  buffers are slowest, was not measured.
- The bench still exceeds its share, about 330 s against 250 s a corner and about 110 to 155 s
  against 80 s a sample.
- Two further cuts were tried and dropped. Initial conditions from a short run at 2.5 ps (the VCO's tail,
  mirror, wells and bank plates, the divider's clock bias and each buffer's coupled nodes, set to their
  means over the last four cycles) left the duty 0.5 % high at 2.3 ns, as without them, so the duty's
  early settling is not set by those nodes. Leaving the feedback and dummy buffers out saved about 2 s
  a point and raised the smallest swing by 76 mV.

The window at ss
----------------

The CI run of 475c329 was the first to run the 6 ns window at ss. There the duty drifted by 0.085 to
0.14 % between the halves of the window, and the worst duty read 52.15 %. With the window back at 10 ns
(``signoff sim signoff/waimea.toml divider --corner tt,ss,ff --samples 0``, the survey and the 3 fF in
place of the halving stages kept) it reads 51.995 to 52.255 % at ss with a drift of 0.015 to 0.047 %,
so the short window had moved the worst figure by 0.11 %, more than a tenth of the 0.74 % margin. The
window stays at 10 ns. In the same run the tt figures came out equal to those of div_base to the last
digit (duty 51.09 to 51.601 %, quadrature 0.423 to 0.513 deg, swing 1280.3 to 1402.6 mV), so the survey
and the halving stages' 3 fF move nothing there, and the bench took 397.7, 398.1 and 396.2 s at tt, ss
and ff on an otherwise idle machine. The ten samples were not rerun with the 10 ns window.
