Benches
=======

The driver is judged by plain ngspice decks in ``benches/``, which signoff
runs on the extracted cells at its corners and mismatch samples, and which the
tool runs with its own corner header. The closed, supply, loop, yield,
hd3_g4, hd3_g13, mtpr, offset, psrr, noise and startup benches are built,
and so is the gain_change bench, which the tool runs outside signoff.

Every deck has a title line, instantiates the cells by name, feeds them from
``{vdd}`` and prints its figures as ``name = value`` lines. Each run uses one
thread and the seed that it is given. Where a figure needs an FFT, an
interpolation or a limit, a Python post script reads what the deck wrote and
prints it. A bench that cannot give a valid figure prints none of it and its
post script exits non-zero, so a failure never reads as a small number.

Set-up
------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Setting
   * - Device under test
     - line_driver, except in the loop and yield benches, which join amp_core
       and gain_network
   * - Load
     - 1 kOhm between outp and outn, and 1 pF from each output to vss
   * - Inputs
     - inp and inn from ideal sources at VDD/2, with any differential signal
       split equally and in antiphase between them
   * - Gain
     - gain_hi at vdd for gain 13.04 and at vss for gain 4
   * - Supply
     - vdd from an ideal source at the corner's supply, whose current is
       idd. The input and gain_hi sources are separate.

Every bench but hd3_g4 and hd3_g13 runs both gains in one deck. A figure that
the specification judges in each gain is printed once per gain under the
same name.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Bench
     - Figures
     - Runs at
   * - closed
     - closed.gain_g4_db, closed.gain_g13_db, closed.bw_g4_mhz,
       closed.bw_g13_mhz
     - five corners
   * - loop
     - loop.pm_g4_deg, loop.pm_g13_deg, loop.pm_cm_deg, with the crossovers,
       gain margins and the joined cells' gain and bandwidth
     - five corners
   * - hd3_g4, hd3_g13
     - hd3_g4.hd3_dbc, hd3_g13.hd3_dbc, each with vout_vpp and gain_5mhz
     - five corners
   * - supply
     - supply.idd_ma, supply.vcm_error_mv
     - five corners
   * - startup
     - startup.settle_us
     - five corners
   * - gain_change
     - gain_change.cm_excursion_mv, gain_change.settle_us, with vout_vpp
     - tt, sf_cold and fs_hot, by ``make gain-change``, not by signoff
   * - yield
     - yield.rows_pass
     - 40 mismatch samples at tt and 1.08 V
   * - offset
     - offset.vos_mv, with vos_g4_mv and vos_g13_mv
     - 40 mismatch samples at tt
   * - psrr
     - psrr.psrr_db, with supply_gain_db, supply_gain_outp_db and
       supply_gain_outn_db
     - 40 mismatch samples at tt
   * - mtpr
     - mtpr.mtpr_db, with worst_notch_mhz, vout_vrms_mv, vout_vpk_mv and
       crest_factor
     - tt
   * - noise
     - noise.vn_out_uvrms, with vn_1mhz_nv
     - five corners

The figures after "with" are printed for the reader and judged by no row. The
five corners are all at 1.2 V. The crossing study runs the same decks at the
settings that no corner covers.

Closed loop
-----------

The deck takes an operating point and then an AC analysis in gain 4, and
repeats both in gain 13.04. The AC analysis drives 0.5 V on inp and 0.5 V in
antiphase on inn, 1 V differential, from 10 kHz to 1 GHz at 40 points per
decade. The deck prints the output common mode and writes the operating point
and v(outp) - v(outn) to files in its run folder, and ``closed_post.py`` reads
them.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - gain_g4_db, gain_g13_db
     - 20 log10 of \|v(outp) - v(outn)\| at 100 kHz, interpolated in log
       frequency if 100 kHz is not a point of the sweep
   * - bw_g4_mhz, bw_g13_mhz
     - -3 dB bandwidth, referred to the gain at 100 kHz
   * - vcm_out_v
     - output common mode at the operating point, printed by the deck once
       per gain, gain 4 first

The bandwidth is read after any peak. The search starts at the largest gain
at or above 100 kHz and stops at the first point more than 3 dB below the
100 kHz gain. The bandwidth is interpolated between that point and the one
before it, linearly in dB against log frequency. On a one-pole response this
reads low by less than 0.5 percent (``pytest tests/test_benches.py -k
just_past_limit``), so a figure near its limit errs towards failing.

A gain gets no bandwidth in the following cases, and the post script then
exits non-zero:

- The response does not fall by 3 dB within the sweep.
- The response falls 3 dB below its 100 kHz gain and then rises to its
  largest gain. A figure read past that peak would pass a block that has
  already lost its gain.
- The block is not at its working point in that gain. The AC response of a
  wrong operating point can still show a wide band, because the feedback
  network of a dead block passes the input to the load on its own.

The working point holds when both of the following hold at the operating
point of the gain:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Condition and reason
   * - output common mode
     - Within 100 mV of VDD/2. Outside it the common-mode loop has lost
       control. The design target of 50 mV (the geometrysizer
       architecture, section Targets) is judged by the crossing study, not
       by the bench.
   * - supply current
     - At least 0.3 mA. The output stage alone draws about 0.35 mA at ss,
       -40 C and 1.08 V. A block whose bias has not started still rests at
       VDD/2 through its feedback network and draws about 0.06 mA, so the
       common mode alone does not show it.

The gain is printed even when the bandwidth is refused, because a block off
its working point fails the gain rows anyway. A missing, empty or garbled
data file gives no figure at all.

Loop
----

The deck joins amp_core and gain_network at ap, an and cms, and through one
probe at each output. Each probe is a voltage source in series between the
core output (ocp, ocn) and the output node (outp, outn), and a current source
into the output node. The load sits on the output node, on the side of
gain_network. With every probe source at zero the deck is line_driver.

In each gain the deck takes an operating point, where it writes the output
common mode and v(outp) - v(outn), and then five AC analyses from 1 kHz to
10 GHz at 40 points per decade:

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Run
     - Sources driven and vectors written
   * - closed
     - 0.5 V on inp and 0.5 V in antiphase on inn. v(outp) - v(outn), read
       as the joined cells' closed-loop response.
   * - differential, voltage
     - 0.5 V on each voltage probe, in antiphase. The core and network sides,
       each as v(p) - v(n).
   * - differential, current
     - 0.5 A from each current probe, in antiphase. The probe current into
       the core, as i(p) - i(n).
   * - common mode, current
     - 0.5 A from each current probe, in phase. i(p) + i(n).
   * - common mode, voltage
     - 0.5 V on each voltage probe, in phase. Each side as (v(p) + v(n)) / 2.

``loop_post.py`` combines the two runs of each loop by Middlebrook's formula,
which Tian's two injections give exactly:

.. math::

   T = \frac{T_v T_i - 1}{T_v + T_i + 2}, \qquad
   T_v = -\frac{v_{core}}{v_{network}}, \qquad
   T_i = \frac{i_{core}}{1 - i_{core}}

Here :math:`i_{core}` is the share of the injected current that flows into
the core output, so :math:`1 - i_{core}` flows into the network and load.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Figure
     - Meaning
   * - pm_g4_deg, pm_g13_deg
     - phase margin of the differential loop, 180 deg plus the phase of T at
       its unity crossing
   * - pm_cm_deg
     - phase margin of the common-mode loop, printed once per gain, gain 4
       first
   * - fc_g4_mhz, fc_g13_mhz, fc_cm_g4_mhz, fc_cm_g13_mhz
     - the unity crossing at which the margin is read
   * - gain_margin_g4_db and the like
     - the least of -20 log10 \|T\| where the phase passes -180 deg
   * - loop_gain_5mhz_g4_db, loop_gain_100mhz_cm_g13_db and the like
     - 20 log10 \|T\| at 5 MHz and at 100 MHz, interpolated linearly in
       dB against log frequency
   * - crossings_g4 and the like
     - the number of unity crossings in the sweep
   * - joined_gain_g4_db, joined_bw_g4_mhz and the like
     - gain at 100 kHz and -3 dB bandwidth of the closed run, read as the
       closed bench reads them
   * - vcm_out_v
     - output common mode at the operating point, once per gain

The phase is unwrapped from the first point of the sweep, where it must lie
within 90 deg of zero. A loop that is unstable at its crossing therefore reads
a negative margin, never a wrapped positive one. Where the loop gain crosses
unity more than once, the least margin is printed with its crossing, and the
post script notes the count. A loop gain that stays above or below unity over
the whole sweep gives no margin, and the post script exits non-zero, so a
missing crossover never reads as 0 or 180 deg. The gain margin is printed only
where the phase passes -180 deg within the sweep. A gain that is not at the
working point of the closed bench gives no loop figure.

The probe and its post script are checked as follows:

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Check
     - Test
   * - Both loops of a two-pole macromodel with ideal elements against the
       margins worked by hand (59.93 deg differential, 53.24 deg common
       mode), within 1 deg, the crossovers within 1 percent and \|T\| at
       5 and 100 MHz within 0.2 dB
     - ``tests/test_loop.py -k macromodel``
   * - The joined cells against the whole line_driver at tt, on gain within
       0.1 dB and bandwidth within 5 percent, in both gains
     - ``tests/test_loop.py -k joined``
   * - The probe's margin against the closed-loop level of the whole
       line_driver at the probe's crossover, which is
       -20 log10(2 sin(PM/2)) for any loop, within 2 deg, and the peaking
       that T/(1+T) predicts against the measured peaking within 0.3 dB, at
       tt in both gains, as designed and with the Miller capacitors at a
       quarter of their area
     - ``tests/test_loop.py -k peaking``
   * - Synthetic loop gains: one, two and three crossings with the worst
       first and last, no crossover, an unstable loop, positive feedback and
       garbled files
     - ``tests/test_loop_post.py``

HD3
---

There is one deck per gain (``hd3_g4.sp`` and ``hd3_g13.sp``), so that a
fault entry re-runs only its own gain. Both are read by ``hd3_post.py``. The
deck takes an operating point and writes it as the closed deck does. An AC
point at 5 MHz with 0.5 V on inp and 0.5 V in antiphase on inn then gives the
closed-loop gain, which the deck prints as gain_5mhz. The amplitude of the
sine on each input is set to 0.15 V divided by that gain, so the
differential output fundamental is 0.3 V peak (0.6 Vpp) at every corner and
sample. Each input sine starts at zero at t = 0 from the operating point.

The transient runs to 4.6 us at reltol 1e-5 with a maximum step of 0.5 ns.
The record is the last three periods, 4.0 to 4.6 us, interpolated onto a
0.5 ns grid by ``linearize``, which gives 1200 points. A rectangular-window
DFT of the record puts the fundamental in bin 3 and the third harmonic in
bin 9.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Figure
     - Meaning
   * - hd3_dbc
     - 20 log10 of the third harmonic over the fundamental of
       v(outp) - v(outn), in dBc
   * - vout_vpp
     - twice the peak amplitude of the fundamental, printed whenever the
       record can be read
   * - gain_5mhz
     - closed-loop gain at 5 MHz from the AC point, in V/V
   * - vcm_out_v
     - output common mode at the operating point

The post script gives no hd3_dbc and exits non-zero in the following cases:

- The record is not on a uniform time grid, does not span a whole number of
  5 MHz periods, or has fewer than 40 samples a period. A record cut
  between periods would leak into every bin of a rectangular window.
- A file is missing, empty, cut short or garbled.
- The block is not at its working point, by the rule of the closed bench.
- The fundamental is more than 0.2 dB from 0.6 Vpp. HD3 follows the square
  of the level, so the window holds hd3_dbc to within 0.4 dB of its value at
  0.6 Vpp. A fundamental under the window is reported as clipped or
  compressed, and one more than 40 dB under it as no signal.
- The third harmonic lies more than 200 dB under the fundamental, which
  only a record that was not simulated can give.

Record start
~~~~~~~~~~~~

The record starts at 4 us because the PMOS output gates settle slowly after
the sine starts. The signal moves the mean level of o1 at once, Cab carries
the step to the PMOS gate, and the gate's mean then returns to the level of
its reference diode through Rab. At sf_cold the mean of gate_p starts 5 mV
below ref_p and returns with a time constant of about 1.3 us, while the mean
of o1p falls by 5 mV. Until then HD3 reads high, which errs towards failing.
The other corners settle within 0.011 dB by 2 us, so the start is set at
sf_cold. From 4 us three periods read within 0.1 dB of a settled record in
both gains, while a start at 3.8 us would leave gain 4 at 0.098 dB.

The table compares each 0.6 us record of three periods with the settled
record, which starts at 6 us and spans 20 periods at a 0.25 ns step. Both
come from the same deck at sf_cold with its transient changed to 10 us at a
0.25 ns step, or to 7 us at 0.5 ns for the 0.5 ns column, on the netlists
of commit 02987cc.

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 19 19

   * - Record start
     - gain 4, 0.5 ns step
     - gain 4, 0.25 ns step
     - gain 13.04, 0.5 ns step
     - gain 13.04, 0.25 ns step
   * - 2.0 us
     - +0.412 dB
     - +0.413 dB
     - +0.308 dB
     - +0.319 dB
   * - 3.0 us
     - +0.189 dB
     - +0.189 dB
     - +0.133 dB
     - +0.144 dB
   * - 3.8 us
     - +0.098 dB
     - +0.099 dB
     - +0.063 dB
     - +0.075 dB
   * - 4.0 us
     - +0.083 dB
     - +0.083 dB
     - +0.051 dB
     - +0.063 dB
   * - 5.0 us
     - +0.034 dB
     - +0.034 dB
     - +0.014 dB
     - +0.026 dB

The settled records read -56.79 dBc in gain 4 and -52.99 dBc in gain 13.04.
The step of 0.5 ns moves the figure by at most 0.012 dB against 0.25 ns.

Checks
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Check
     - Test
   * - A known cubic, y = x + b x^3 behind a 10 MHz pole
       (``tests/cases/cubic_driver.spice``), through each deck and the post
       script. The hand values are -45.14 dBc (b = 0.25, gain-4 deck) and
       -65.01 dBc (b = 0.025, gain-13.04 deck), within 0.1 dB.
     - ``tests/test_hd3.py -k cubic``
   * - The gain-4 deck at sf_cold against the ``fourier`` command of ngspice
       on the last period of the same record, within 0.5 dB. At commit
       403cfd8 they read -56.704 and -56.718 dBc.
     - ``tests/test_hd3.py -k fourier``
   * - The same point at reltol 1e-6, within 1 dB. It read -56.703 dBc at
       commit 403cfd8.
     - ``tests/test_hd3.py -k tenth``
   * - The same point against a record that starts at 6 us and spans 20
       periods at a 0.25 ns step with reltol 1e-5, within 0.2 dB. The
       settled record reads -56.787 dBc (table above).
     - ``tests/test_hd3.py -k settled``
   * - Known records: harmonics of given level, other harmonics and DC kept
       out, the level window 0.01 dB inside and past each edge, a clipped
       sine, an absent fundamental, records of no whole period, off the grid
       or too coarse, missing and garbled files, and a block off its working
       point
     - ``tests/test_hd3_post.py``

Figures
~~~~~~~

``signoff sim signoff/line_driver.toml hd3_g4 --schematic -j 1`` and the same
for hd3_g13, at commit 9b1de65 (the netlists of 02987cc), without mismatch:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - hd3_dbc, gain 4
     - vout_vpp, gain 4
     - hd3_dbc, gain 13.04
     - vout_vpp, gain 13.04
   * - tt
     - -52.95 dBc
     - 0.5994 V
     - -49.12 dBc
     - 0.5986 V
   * - ss_hot
     - -54.10 dBc
     - 0.5998 V
     - -51.27 dBc
     - 0.5976 V
   * - ff_cold
     - -54.05 dBc
     - 0.5995 V
     - -49.73 dBc
     - 0.5989 V
   * - sf_cold
     - -56.70 dBc
     - 0.5983 V
     - -52.94 dBc
     - 0.5955 V
   * - fs_hot
     - -58.80 dBc
     - 0.5998 V
     - -55.14 dBc
     - 0.5997 V

Every corner meets the -45 dBc limit on the schematic. The least margin is
4.12 dB, in gain 13.04 at tt. The settled records of 20 periods from 6 us
agree with these figures within 0.002 dB at the four corners other than
sf_cold.

Class-AB fault
~~~~~~~~~~~~~~

The fault entries classab_third_g4 and classab_third_g13 apply
``tests/faults/classab_third.patch``, which draws classab_p and classab_n at
a third of their width (3.477 um against 10.43 um, two fingers each), and
write the netlists again with the netlist writer. The table gives the same
``signoff sim`` runs as above on a copy of commit 9b1de65 with the patch
applied.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - gain 4, fault
     - gain 4, design
     - gain 13.04, fault
     - gain 13.04, design
   * - tt
     - -44.64 dBc
     - -52.95 dBc
     - -43.85 dBc
     - -49.12 dBc
   * - ss_hot
     - -50.16 dBc
     - -54.10 dBc
     - -49.33 dBc
     - -51.27 dBc
   * - ff_cold
     - -44.64 dBc
     - -54.05 dBc
     - -43.26 dBc
     - -49.73 dBc
   * - sf_cold
     - -25.97 dBc
     - -56.70 dBc
     - -24.16 dBc
     - -52.94 dBc
   * - fs_hot
     - -49.86 dBc
     - -58.80 dBc
     - -46.37 dBc
     - -55.14 dBc

Both rows catch the fault at tt, ff_cold and sf_cold. At tt and ff_cold the
catch is narrow, 0.36 dB past the limit in gain 4 and 1.15 and 1.74 dB in
gain 13.04. The output NMOS rests at 125 uA at tt against 357 uA as
designed, and at 59 uA at sf_cold against 192 uA, where HD3 rises by about
30 dB (output current from the operating point of ``geometrysizer
evaluate``'s quiescent deck on the same netlists).

Output stage and mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~

The HD3 rows run without mismatch, so the output stage must also leave room
for a mismatched part. The output quiescent current of each side at sf_cold
must be at least the 3-sigma output offset of gain 13.04 divided by 1 kOhm,
plus the NMOS share of the 0.3 mA peak output current of these benches
(0.3 V across 1 kOhm). ``geometrysizer evaluate`` checks this on the
operating point of the schematic at sf_cold.

``make hd3-samples`` runs the gain-13.04 deck on 40 mismatch samples at
sf_cold, on the tool's seeds 1001 to 1040, one ngspice process a sample. It
prints hd3_dbc, vout_vpp and the quiescent current of the weaker output NMOS
of each sample, and the least, mean and worst HD3 with the current of the
worst sample. It runs outside CI. At commit 9b1de65 on the schematic
(``make hd3-samples JOBS=3``, 23 CPU-minutes) it read:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure over the 40 samples
     - Value
   * - least hd3_dbc
     - -58.22 dBc (seed 1013)
   * - mean hd3_dbc
     - -53.26 dBc
   * - worst hd3_dbc
     - -45.56 dBc (seed 1006)
   * - output NMOS current of the worst sample
     - 96.4 uA, against 192 uA without mismatch
   * - samples past -45 dBc
     - 0

Every sample meets the row, the worst by 0.56 dB. The two samples with the
least output NMOS current (96.4 and 97.1 uA) read the two highest figures
(-45.56 and -46.35 dBc).

Supply
------

An operating point with no signal in gain 4 and then in gain 13.04. idd_ma is
the current drawn from the vdd source, in mA, printed once per gain by
``supply_post.py``. The deck prints the output common mode as vcm_out_v, and
the post script prints its distance from VDD/2 as vcm_error_mv, once per gain.

vcm_error_mv is judged by the row vcm_out of ``signoff/line_driver.toml``, at
most 50 mV at every corner in both gains. That row is the design's own target
on the output common mode (geometrysizer architecture, section Targets), not a
row of the specification. The output common mode sets the swing left at
1.08 V and the input common mode of whatever the driver feeds, and the
working-point rule alone would let it drift by 100 mV. The fault entry
vref_low (the lower resistor of the VDD/2 divider at 0.8 of its length) must
fail it.

A gain that is not at the working point of the closed-loop bench prints
neither idd_ma nor vcm_error_mv, and the post script exits non-zero. A dead
block draws little current, so its figure would otherwise pass the idd row as
a small number.

Start-up
--------

vdd rises from 0 V to the corner's supply in 1 us with every node at 0 V
(``uic``). The input sources follow VDD/2 along the ramp, and gain_hi follows
vdd in gain 13.04. Before each ramp the deck takes an operating point at the
full supply, which is the working point that the ramp must reach. The ramp is
integrated with Gear to 11 us, 10 us after its end, with a maximum step of
10 ns. The deck writes the operating point and the output common mode,
differential output and supply current of the ramp, and ``startup_post.py``
reads them.

settle_us is the time from the end of the ramp to the first point after which
all three quantities below stay in their bands to the end of the run. Each
band is taken about the operating point at full supply, not about VDD/2,
because the distance of the output common mode from VDD/2 is judged by the
row vcm_out.

.. list-table::
   :header-rows: 1
   :widths: 24 20 56

   * - Quantity
     - Band
     - Reason
   * - supply current
     - 2 percent
     - 2 percent is about 20 uA at tt, half the 40 uA of the smallest bias
       branch (the common-mode amplifier, geometrysizer architecture, section
       Current budget), so a start-up that leaves a branch off does not
       settle.
   * - output common mode
     - 20 mV
     - The HD3 rows swing each output by 0.15 V peak about its common mode.
       20 mV is about 13 percent of that swing.
   * - differential output
     - 5 mV
     - Half the 10 mV limit of the offset row, so that start-up leaves no
       static error that the offset row would register. This band is kept
       from the plan of the bench, although the row names only the first two.

The time is read at the first point inside the bands and is not
interpolated, so it errs late by at most one step. A figure above 9 us has
held for less than 1 us before the end of the run.

A gain gets no settle_us, and the post script exits non-zero, in the
following cases:

- The operating point is not at the working point of the closed bench
  (section Closed loop).
- A quantity is outside its band at the last point of the run. A bias
  generator that stays off draws about 10 uA, so it never settles.
- A file is missing or garbled, or the ramp's record does not run from its
  first step to 11 us. With ``uic`` ngspice writes no point at zero time.

The step was first 20 ns. On the netlists of commit 8d047d4, at ff_cold in
gain 13.04, the outputs swung from vdd to ground about 0.4 us after the end
of the ramp, beta_source ran up to
1e5 V on the branch of the xhigh_po model whose resistance turns negative
(First sizing, section Operating point), and the bias generator never
recovered. At 10 ns and at 5 ns the same ramp settles in 3.25 us. The
trapezoidal rule left the supply current ringing by about 2.5 percent after
the ramp (First sizing, section Start-up), so the deck uses Gear.

The figures below come from ``signoff run signoff/line_driver.toml --only
spec,faults -v -j 2`` at commit fb5d151, on the schematic:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - settle_us, gain 4
     - settle_us, gain 13.04
   * - tt
     - 3.93
     - 3.92
   * - ss_hot
     - 4.42
     - 4.42
   * - ff_cold
     - 3.25
     - 3.24
   * - sf_cold
     - 6.37
     - 6.34
   * - fs_hot
     - 2.47
     - 2.47

The crossing study runs the bench at the five corners and at ss and sf,
-40 C, 1.08 V, the slowest start-up settings of the range (First sizing,
section Corners and crossings).

The bench took 46.7 s of CPU time for the five corners and both gains on the
schematic, each run on one core (``taskset -c 3``, through the tool's runner,
commit fb5d151). At the plan's factor of eight for extracted netlists that is
6.2 minutes,
within the 8 minutes that the CI budget gives start-up (geometrysizer
architecture, section Verification and CI).

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Check
     - Test
   * - A copy of the tool with the gate of start_kick tied to vss
       (``tests/faults/start_kick_off.patch``) writes cells whose bias
       generator stays off at sf_cold, and the bench fails them
     - ``tests/test_startup_post.py -k held_off``
   * - Synthetic records: a record that settles, with the last quantity in
       each of the three places; one that never settles; one that settles,
       leaves and settles again; one that leaves for good; each band just
       inside and just past; a working point off; and missing, short and
       garbled files
     - ``tests/test_startup_post.py``

The held-off copy is a pytest case and not a ``[[fault]]`` entry, because the
bench gives a driver that never settles no figure, and signoff counts a run
without a figure as an error, not as a catch. At commit 8d047d4 an entry
start_kick_off was refused for that reason (``signoff run ... --only
spec,faults``). With the start-up device held off, the bias stayed off at
tt, ff_cold and sf_cold, reached only 0.37 mA at ss_hot, and started from
leakage at fs_hot, where the driver settled in 3.57 us.

Gain change
-----------

A change of gain_hi under signal must not disturb the output common mode or
the bias (geometrysizer architecture, sections Targets and Benches). The deck
drives a 1 MHz sine of 0.3/13.04 V peak differential, so that the output is
0.6 Vpp in gain 13.04 and 0.18 Vpp in gain 4, and runs three transients of
9 us from the operating point with a maximum step of 2 ns:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Run
     - gain_hi
   * - changed
     - at vss, raised to vdd at 3 us and lowered again at 6 us, with 10 ns
       edges
   * - held in gain 4
     - at vss throughout
   * - held in gain 13.04
     - at vdd throughout

``gain_change_post.py`` compares the changed run with the run held in the new
gain, from each change to the next change or the end of the run. Each held
run starts from the operating point of its gain, so its common mode and sine
are those of a driver that has stayed in that gain.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Meaning
   * - cm_excursion_mv
     - the largest distance between the output common modes of the changed
       and the held run, once per change, the change to gain 13.04 first
   * - settle_us
     - the time from the start of the change's edge to the first point after
       which v(outp) - v(outn) of the changed run stays within 2 percent of
       the held sine's peak of the held run, once per change
   * - vout_vpp
     - twice the peak of the held gain-13.04 output over the last period

The post script gives no figure and exits non-zero when a gain is not at the
working point of the closed bench, when the held gain-13.04 output is more
than 0.5 dB from 0.3 V peak, and when a file is missing or garbled. A change
after which the output never settles within its window gives no settle_us.

The target is a design target, not a row of the specification: at most
100 mV of excursion and settling within 1 us, at tt, sf_cold and fs_hot.
``make gain-change`` runs the bench at those three corners through the tool,
writes the table to ``build/gain_change.md`` and exits non-zero on a miss or a
failed run. signoff does not run it. At tt it took 52.8 s of CPU time on
the schematic on one core (``taskset -c 4``, through the tool's runner, commit
fb5d151), so the three settings come to about 21 minutes at the plan's factor
of eight for extracted netlists, and the CI budget (geometrysizer
architecture, section Verification and CI) has 3 of its 100 minutes left.

On the netlists of commit 20d2673, before the mend of the first sizing (First
sizing, section Gain change), the bench at tt read 612.2 and 610.2 mV and
settled in 136 and 142 ns (``geometrysizer.benches.run`` on those netlists).
A scratch run with the same drive showed vb_tail falling from 0.55 to 0.34 V,
the supply current to 0.23 mA and both outputs to ground. The figures of the
mended driver come from ``make gain-change JOBS=1`` at commit fb5d151, on the
schematic:

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Corner
     - Change
     - cm_excursion_mv
     - settle_us
   * - tt
     - to gain 13.04
     - 51.6
     - 0.009
   * - tt
     - to gain 4
     - 62.9
     - 0.013
   * - sf_cold
     - to gain 13.04
     - 44.8
     - 0.019
   * - sf_cold
     - to gain 4
     - 31.5
     - 0.021
   * - fs_hot
     - to gain 13.04
     - 54.0
     - 0.007
   * - fs_hot
     - to gain 4
     - 68.0
     - 0.016

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Check
     - Test
   * - Synthetic records: each change with its own dip and settling time in
       both orders, an error held just inside and just past 2 percent in
       each gain, a record that never settles, a common mode that moves with
       the signal in both runs, the drive 0.45 and 0.55 dB off, a working
       point off, and missing and garbled files
     - ``tests/test_gain_change_post.py``
   * - The target's edges and the table of ``make gain-change``
     - ``tests/test_gain_change_command.py``

Yield
-----

One run is one mismatch sample at tt and 1.08 V. The yield bench is the loop
deck itself (``benches/yield.sp`` is a link to ``loop.sp``) with a post script
of its own, so all eight figures come from one draw of the mismatch of the
joined cells. The closed-loop figures are read from the closed run of that
deck, with every probe source at zero, which is line_driver.

``yield_post.py`` reads the limits of gain_g4, gain_g13, bw_g4, bw_g13, pm_g4,
pm_g13 and pm_cm from ``signoff/line_driver.limits.toml`` and refuses a limits
file without the yield row or without any of those rows. pm_cm holds in each
gain, so it judges two figures.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Figure
     - Meaning
   * - gain_g4_db, gain_g13_db, bw_g4_mhz, bw_g13_mhz
     - gain at 100 kHz and -3 dB bandwidth, read as the closed bench reads
       them
   * - pm_g4_deg, pm_g13_deg, pm_cm_g4_deg, pm_cm_g13_deg
     - phase margins of the differential and common-mode loops, read as the
       loop bench reads them
   * - gain_g4_margin_db and the like
     - the distance of each of the eight figures to its nearer limit,
       negative past it
   * - vos_g4_mv, vos_g13_mv
     - v(outp) - v(outn) at the operating point, for the tool's offset rule
   * - rows_pass
     - 1 when all eight figures lie within their limits, ends included, and
       0 otherwise

signoff takes the mean of rows_pass over 40 samples. A sample whose block is
not at its working point, or whose figure cannot be measured, prints no
figure, and the post script exits non-zero. signoff then counts the run as
failed, so a lost measurement never reads as a pass or as a zero.

Trial decks
-----------

The search runs the loop deck in a short form. Its sweeps run from 100 kHz,
the reference frequency of the gain, to 400 MHz at 20 points a decade, past
every crossover and band edge of the five corners, and it solves with KLU.
ngspice solves the operating point again at every ``ac``, so the trial deck
first writes the operating point of each gain and then runs each gain in a
process of its own with that operating point as its nodesets. The post
scripts read the trial files unchanged. ``tests/test_trial.py`` holds the
trial deck against the full deck at the five corners, on the schematic and
with the drawn leaves extracted, within 0.1 deg on every phase margin and 0.5
percent on every crossover, gain and bandwidth.

Independent Monte Carlo
-----------------------

``benches/independent/run.py`` checks the tool's yield prediction with plain
ngspice and shares no code with the tool or the post scripts. Each sample
runs ``closed.sp`` and ``loop.sp`` unchanged, each in an ngspice process of
its own, under the header in ``header.sp``: ``.lib sky130.lib.spice tt_mm``,
``.option seed`` set to the sample's seed, the temperature of the yield row's
corner and its supply (tt, 27 C, 1.08 V). The gain and bandwidth therefore
come from line_driver whole, and the phase margins from the joined cells.

``reader.py`` reads the files the two decks write and takes the eight
figures of the yield row by the definitions of the closed and loop benches.
It refuses a file that is missing, cut short, garbled or out of frequency
order, a block off its working point, and a pair of runs whose output common
modes differ by more than 1 uV, because the closed and loop runs of one seed
must draw the same mismatch. A sample that ngspice cannot run or whose files
are refused is written down as failed with its reason and fails every set of
limits. The runner reads the specification's limits itself and takes
tightened sets from a TOML file.

Offset
------

The deck takes an operating point with both inputs at VDD/2 in gain 4 and then
in gain 13.04, and writes the working point and v(outp) - v(outn) of each.
``offset_post.py`` prints the differential output offset of each gain in mV,
signed, as vos_g4_mv and vos_g13_mv. signoff takes its 3-sigma statistic over
one value a sample, so vos_mv, the figure of the offset row, repeats the
offset of gain 13.04. Its noise gain of 14.5 against 5 gives it the larger
spread in every run so far. A sample whose block is not at its working point
in either gain prints no figure at all, because a block with its bias off
rests near VDD/2 through its network and would read as a small offset.

The figures below come from the sign-off run ``signoff run
signoff/line_driver.toml --only spec -v -j 2`` at commit c5b0f9f, on the
schematic netlists (line_driver has no layout yet), over signoff's seeds 1 to
40 at tt.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Gain
     - Mean
     - 3 sigma
     - Least
     - Greatest
   * - 4 (vos_g4_mv)
     - 0.70 mV
     - 42.44 mV
     - -25.17 mV
     - 25.98 mV
   * - 13.04 (vos_g13_mv, vos_mv)
     - -2.93 mV
     - 107.70 mV
     - -93.14 mV
     - 66.28 mV

The row's limit is 10 mV at 3 sigma, so both gains miss it, by a factor of 4
in gain 4 and 11 in gain 13.04. signoff reports the row from gain 13.04 as
the mean plus and minus 3 sigma (-110.63 and 104.77 mV).

The 40 samples took 89 s on one core, on the timing run ``taskset -c 3 signoff
sim signoff/line_driver.toml offset psrr noise --schematic -j 1`` at commit
c5b0f9f. That run took 255.7 s of CPU time for the three benches together
(``/usr/bin/time``), and each bench's time is the span of its run folders.

The offset of the current design is split by device group with
``python3 -m geometrysizer offset-split --jobs 2`` (commit 5f7179b, the
schematic netlists, tt, signoff's seeds 1 to 40). For each group the command
writes a copy of the cells in which the group's kit instances carry
``mult=1e12`` beside their own ``m``. The kit divides every mismatch term by
sqrt(l w mult), and ``mult`` enters nothing else, so the copy keeps a
millionth of the group's mismatch. The group's draws still happen in the same
order, so every other device keeps its sample. The command checks this on
sample 1 before the split: every one of 682 probed values outside the group
(the delvto of each transistor, the body and head of each resistor and each
MIM capacitance) stays equal to 10 digits, and every value of the group
changes. It held for every group.

A group's part in a sample is the full offset less the offset of its copy.
Its share is the variance of that part over the variance of the full offset.
The full cells read 42.44 mV (gain 4) and 107.70 mV (gain 13.04) at 3 sigma.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Group
     - Share, gain 4
     - Share, gain 13.04
     - 3 sigma without it, gain 4
     - 3 sigma without it, gain 13.04
   * - steering devices (xsteer_p, xsteer_n)
     - 70.3 %
     - 38.3 %
     - 19.59 mV
     - 66.50 mV
   * - input pairs, dummies included
     - 14.7 %
     - 25.5 %
     - 44.89 mV
     - 84.15 mV
   * - folding sources (xfold_p, xfold_n)
     - 12.3 %
     - 6.7 %
     - 39.86 mV
     - 102.94 mV
   * - sinks (xsink_p, xsink_n)
     - 6.8 %
     - 3.8 %
     - 39.28 mV
     - 100.40 mV
   * - bias generator
     - 1.0 %
     - 0.6 %
     - 43.19 mV
     - 109.84 mV
   * - each of the other twelve groups
     - at most 0.4 %
     - at most 0.3 %
     - 42.16 to 42.51 mV
     - 106.68 to 108.08 mV

The other groups are the tails, the degeneration, the NMOS and PMOS
cascodes, the output stage, the class-AB bias, the compensation, the
common-mode amplifier, the VDD/2 reference, the gain select devices, the
feedback switches and the network resistors. The parts of the steering
devices, input pairs, folding sources and sinks add up to the full offset
within 3.4 mV (gain 4) and 6.4 mV (gain 13.04) at 3 sigma, so the offset is
linear in the draws. The shares nevertheless add up to 106 and 75 percent,
because over 40 samples the parts of independent groups still correlate by
chance, by up to 0.33 here against a standard error of 0.16.

The steering devices are the lever in gain 4 and the largest single one in
gain 13.04. They are 3 um by 0.5 um with ``m=2``. The input pairs come next in
gain 13.04, where their offset sees the larger noise gain. The tails and the
degeneration hold almost nothing, because each pair has one common tail.

PSRR
----

In each gain the deck takes an operating point and two AC points at 1 MHz.
The first has 1 V on vdd and the inputs quiet, and the second has 0.5 V on inp
and 0.5 V in antiphase on inn with vdd quiet. ``psrr_post.py`` prints:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - psrr_db
     - the differential gain over the differential output per volt of
       supply, in dB
   * - supply_gain_db
     - \|v(outp) - v(outn)\| per volt of supply, in dB
   * - supply_gain_outp_db, supply_gain_outn_db
     - \|v(outp)\| and \|v(outn)\| per volt of supply, in dB

The row is judged on every one of the 40 samples in each gain, because
without mismatch the differential supply gain is numerical residue. Each
output alone follows the supply by about -10 dB, because the common-mode
loop holds it at VDD/2, and the differential figure is what is left of that
after the two sides cancel. A differential supply gain of exactly zero is
refused rather than printed as an infinite rejection, because a block with
mismatch always shows some. A supply point where neither output moves and a
signal point where the output does not move are refused as well, because each
means a source was not driven. A gain off its working point prints no figures.

On the sign-off run given in section Offset, over signoff's seeds 1 to 40 at
tt, every sample meets the row's 40 dB in both gains.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Gain
     - Least psrr_db
     - Median psrr_db
     - supply_gain_outp_db and supply_gain_outn_db
   * - 4
     - 43.37 dB (seed 37)
     - 55.48 dB
     - -10.43 to -9.42 dB
   * - 13.04
     - 52.31 dB (seed 37)
     - 63.09 dB
     - -10.37 to -9.26 dB

Gain 4 has the least margin, 3.4 dB on seed 37. Without mismatch the deck
reads 224.2 and 225.9 dB (section Checks of the benches).

The 40 samples took 172 s on one core, on the timing run given in section
Offset.

MTPR
----

The multitone has 19 tones on a 1 MHz grid from 2 to 24 MHz, with the bins at
6, 11, 16 and 21 MHz notched. Its differential output is

.. math::

   v(t) = a \sum_{n=1}^{19} \cos(2\pi f_n t + \varphi_n)

with :math:`f_n` the n-th tone in rising order. The phases are drawn uniformly
in 0 to 360 deg by Python's ``random.Random(1)`` and written with four
decimals. ``benches/multitone.py`` holds the tones, the notches and the seed
and writes ``benches/mtpr.sp`` from them, and a test requires the committed
deck to equal its output. The amplitude a is set so that the peak of the sum
over one 1 us period is 0.3 V, the 0.6 Vpp differential level of the HD3
rows. The peak is found on a grid of 10,000 points and refined by a
golden-section search.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Quantity
     - Value
   * - crest factor of the designed sum
     - 2.727 (8.71 dB)
   * - per-tone amplitude a
     - 35.69 mV peak
   * - rms
     - 110.0 mV
   * - peak
     - 300 mV (0.6 Vpp)

Each tone is a SIN source, and the 19 sources sit in series with the AC
source below them. Ideal controlled sources put half the sum on inp and half
in antiphase on inn, about VDD/2. In each gain the deck takes an operating
point, then an AC sweep over the 23 grid frequencies from 2 to 24 MHz, and sets
each input tone to the output tone over the closed-loop response. A SIN
source takes the tone's phase plus 90 deg, less the closed-loop phase, so the
output holds the designed sum to first order. The transient runs to 5 us at
reltol 1e-5 with a maximum step of 0.5 ns, and the record is 4 to 5 us on a
0.5 ns grid, so bin k is k MHz.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Meaning
   * - mtpr_db
     - the mean power of the 19 tone bins over the power of the strongest
       notched bin, in dB, once per gain, gain 4 first
   * - worst_notch_mhz
     - the notched bin that sets mtpr_db
   * - vout_vrms_mv
     - the output rms of the 19 tone bins
   * - vout_vpk_mv
     - the largest magnitude of v(outp) - v(outn) on the record's grid
   * - crest_factor
     - vout_vpk_mv over the rms of the whole record
   * - vcm_out_v
     - output common mode at the operating point, printed by the deck

The post script refuses mtpr_db, and exits non-zero, when the tone rms or the
peak is more than 0.2 dB from its design value, when the block is not at its
working point, or on any record or file that the HD3 post script would
refuse. The intermodulation follows the cube of the level, so the window
holds mtpr_db to within 0.4 dB.

The record starts at 4 us for the same reason as that of the HD3 benches.
Before the output gates settle, mtpr_db reads high, which errs towards
passing. At tt a record from 2 us reads 0.84 dB high in gain 4 and 0.73 dB
in gain 13.04, and a record from 4 us reads 0.088 and 0.078 dB above a
record from 9 us. These come from the deck
with its transient changed to 10 us at a 0.25 ns step, on the netlists of
commit 02987cc.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Check
     - Test
   * - A known cubic, y = x + b x^3 with b = 0.25 behind a 10 MHz pole,
       through the deck and the post script, against the products of every
       three tones summed by hand, within 0.1 dB on the strongest notched
       bin (16 MHz, which stands 2 dB clear of the next)
     - ``tests/test_mtpr.py -k cubic``
   * - The gain-13.04 point at tt at reltol 1e-6, within 1 dB
     - ``tests/test_mtpr.py -k tenth``
   * - Known records: notch levels given, the worst notch in either order,
       the gains read apart, the level window 0.01 dB inside and past each
       edge, a record at half the level, records of no whole period, missing
       and garbled files, and a block off its working point
     - ``tests/test_mtpr.py``
   * - The designed peak against a grid of 400,000 points
     - ``tests/test_mtpr.py -k dense``

``signoff sim signoff/line_driver.toml mtpr --schematic -j 1`` at commit
9b1de65 reads, at tt:

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Gain
     - mtpr_db
     - worst notch
     - vout_vrms_mv
     - vout_vpk_mv
     - crest_factor
   * - 4
     - 50.85 dB
     - 16 MHz
     - 109.82
     - 297.6
     - 2.710
   * - 13.04
     - 46.04 dB
     - 16 MHz
     - 109.42
     - 295.5
     - 2.700

Both gains meet the 40 dB stretch row.

Noise
-----

In each gain the deck takes an operating point and a noise analysis of
v(outp) - v(outn) from 10 kHz to 100 MHz at 20 points per decade, and writes
the spectrum and every source's integrated share. The ideal input sources add
no noise, so Rin counts in full. ``noise_post.py`` prints:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - vn_out_uvrms
     - ngspice's integral of the output noise from 10 kHz to 100 MHz, in
       uVrms
   * - vn_1mhz_nv
     - the output noise density at 1 MHz in nV/sqrt(Hz), interpolated in
       log density against log frequency

The post script refuses the figures of a gain in the following cases:

- The spectrum does not run from 10 kHz to 100 MHz, a density is not
  positive, or the frequencies do not rise.
- The spectrum, integrated as a power law between points as ngspice does,
  differs from ngspice's total by more than 1 percent. The two agree within
  1e-4 on a sound run.
- Any noise source's share is negative or not a number. The kit gives a
  fully-on nfet_g5v0d10v5 negative thermal noise, which lowers the total
  without any error from ngspice. The feedback switches here are
  nfet_03v3_nvt devices, and no source read negative at any corner of the
  run below. On the steered tail (``signoff run signoff/line_driver.toml -v
  -j 4`` at commit 4677b14) the native pass devices of the tail (xpass4
  and xpass13, in the gain where each is on) read negative noise at
  ff_cold and sf_cold, the trap of a fully-on device that the kit shows for
  nfet_g5v0d10v5, so the bench refuses both gains there and the noise row
  is measured at tt, ss_hot and fs_hot only (1200.7, 1383.2 and
  1672.4 uVrms in gain 13.04).
- The block is not at its working point.

On the sign-off run given in section Offset, at the five corners:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - vn_out_uvrms, gain 4
     - vn_out_uvrms, gain 13.04
     - vn_1mhz_nv, gain 4
     - vn_1mhz_nv, gain 13.04
   * - tt
     - 818.7
     - 1199.9
     - 98.8
     - 215.7
   * - ss_hot
     - 942.4
     - 1381.6
     - 128.7
     - 274.1
   * - ff_cold
     - 747.1
     - 1104.6
     - 78.1
     - 172.3
   * - sf_cold
     - 563.8
     - 868.8
     - 87.9
     - 194.5
   * - fs_hot
     - 1227.3
     - 1668.6
     - 112.7
     - 239.0

Gain 13.04 misses the row's 1000 uVrms at every corner but sf_cold, and gain
4 misses it at fs_hot. The amplifier, not the network, sets the figure. At tt
the shares of the output noise power are:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Device group
     - Gain 4
     - Gain 13.04
   * - folding sources
     - 22.5 %
     - 19.3 %
   * - sinks
     - 22.4 %
     - 18.0 %
   * - steering devices
     - 15.1 %
     - 12.1 %
   * - input pairs
     - 13.3 %
     - 20.3 %
   * - network resistors
     - 13.0 %
     - 24.6 %
   * - PMOS cascodes
     - 7.3 %
     - 3.1 %
   * - degeneration
     - 5.4 %
     - 2.0 %

The groups are those of the offset split, and the shares are read from the
integrated share of every noise source that the deck writes. With an ideal
amplifier, which has no bandwidth limit, the network alone gives 1140 uVrms
in gain 13.04 (section Checks of the benches). In the block the closed-loop
bandwidth ends the band early, and the network's share is about 595 uVrms.
Without that share the block would still read about 1040 uVrms, so meeting
the row in gain 13.04 needs quieter folding, sink and steering devices as
well as a smaller network.

The five corners took 18 s on one core, on the timing run given in section
Offset.

Solver tolerance
----------------

The hd3_g4, hd3_g13 and mtpr decks set reltol to 1e-5 in their own control
block, with a maximum step of 0.5 ns. The tests re-run one point of each at
reltol 1e-6 and require agreement within 1 dB, and the HD3 point is also
held against a settled record at half the step (sections HD3 and MTPR).

Crossing study
--------------

The crossing study runs once, outside CI, on the extracted block. It judges
every figure against the same locked limits, and its report lists each
figure with the setting and the run that made it. The required benches are
those of the binding rows other than yield: closed, loop, hd3_g4, hd3_g13,
supply and startup.

Today ``geometrysizer crossings`` runs the closed, supply and loop benches at
every setting of the table below, on the schematic, and the startup bench at
the five corners and at ss and sf, -40 C, 1.08 V, where the bias starts
slowest. Elsewhere its startup column reads "not run".

.. list-table::
   :header-rows: 1
   :widths: 50 12 38

   * - Setting
     - Supply
     - Benches
   * - ss, sf and fs at -40 C, with the passives of ss_hot, sf_cold and
       fs_hot
     - 1.08 V
     - every required bench
   * - ff and fs at 125 C, low passives
     - 1.08 V
     - every required bench
   * - ff at -40 C, high passives
     - 1.2 V
     - every required bench
   * - ss at 125 C, low passives
     - 1.2 V
     - every required bench
   * - process, temperature and passives of ff_cold, fs_hot, sf_cold and
       ss_hot
     - 1.32 V
     - every required bench
   * - the five corners, with the input common mode at VDD/2 - 50 mV and at
       VDD/2 + 50 mV, gain 13.04
     - 1.2 V
     - closed, loop and hd3_g13
   * - sf_cold, 40 mismatch samples
     - 1.2 V
     - hd3_g13, every sample within the limit
   * - fs at 125 C, low passives, 40 mismatch samples (seeds 9601 to 9640)
     - 1.32 V
     - loop, the least pm_g4 and the count under its limit

At -40 C and 1.08 V the study also prints, from the operating point, the
headroom of the bias branch and the window at o1 that the geometrysizer
architecture (sections Amplifier and Headroom) names as the narrow points.

Checks of the benches
---------------------

Each bench is checked before its figures are used:

- The HD3 post script against the ``fourier`` command of ngspice at one
  point, and the HD3 and MTPR post scripts against a deck with a known cubic
  nonlinearity (sections HD3 and MTPR).
- The loop bench's checks, given in its own section. They run on the
  schematic netlists. The joined cells are not yet compared with an
  extracted block, because amp_core, gain_network and line_driver have no
  layout.
- The startup bench on a copy whose start-up device is held off, which must
  fail (section Start-up).
- The MTPR post script on a record at half the stated level, which it
  refuses (``tests/test_mtpr.py -k level_window``).
- The psrr, offset and noise benches, each against a second calculation at
  one point, as in the table below. The runs are on the schematic netlists at
  tt, and the mismatch sample is seed 1, drawn by the tool's runner as
  signoff draws its sample 1.

.. list-table::
   :header-rows: 1
   :widths: 40 34 26

   * - Check
     - Result
     - Test
   * - psrr deck at tt without mismatch, which must read above 200 dB
     - 224.2 dB in gain 4, 225.9 dB in gain 13.04
     - ``tests/test_psrr.py -k residue``
   * - supply gain of the psrr deck against a transient with 20 mV at 1 MHz
       on vdd, read over two whole periods after 3 us, gain 4, within 0.5 dB
       differential and 0.1 dB on outp
     - AC -46.575 and -9.655 dB, transient -46.577 and -9.655 dB
     - ``tests/test_psrr.py -k transient``
   * - vos_g13_mv against the mean of v(outp) - v(outn) from 6 to 8 us of a
       transient at rest, after a 10 mV kick of 20 ns on inp at 0.5 us,
       within 1 percent
     - 46.7275 mV in both, with 0.1 uV of drift over the record
     - ``tests/test_offset.py -k rest``
   * - noise deck on the driver's gain_network with an ideal amplifier
       (``tests/cases/noise_ideal_amplifier.spice``) against the network's
       noise by hand, 4kT Rf (1 + Rf/Rin) on each side with 500 Ohm units,
       within 2 percent
     - gain 4: 36.72 nV/sqrt(Hz) against 36.42 by hand, gain 13.04: 114.16
       against 113.93. The feedback switch in series with Rf makes up most
       of the difference.
     - ``tests/test_noise.py -k hand``
   * - vn_1mhz_nv of the block in gain 13.04 against the derivative of
       ngspice's integral, from two noise runs that end at 0.95 and
       1.05 MHz, within 1 percent
     - 215.693 nV/sqrt(Hz) from the spectrum, 215.696 from the integral
     - ``tests/test_noise.py -k derivative``
   * - the copies of the offset split keep every other draw of sample 1
     - every group, 682 probed values each (delvto of each transistor, the
       body and head of each resistor, each MIM capacitance)
     - ``tests/test_offset_split.py -k draw`` on one group, and
       ``geometrysizer offset-split`` on every group
