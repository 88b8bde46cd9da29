Benches
=======

The driver is judged by plain ngspice decks in ``benches/``, which signoff
runs on the extracted cells at its corners and mismatch samples, and which the
tool runs with its own corner header. The closed, supply, loop and yield
benches are built. The others are not yet, and their sections give the plan
they will be built to.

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
     - hd3_g4.hd3_dbc, hd3_g13.hd3_dbc, each with vout_vpp
     - five corners
   * - supply
     - supply.idd_ma
     - five corners
   * - startup
     - startup.settle_us
     - five corners
   * - yield
     - yield.rows_pass
     - 40 mismatch samples at tt and 1.08 V
   * - offset
     - offset.vos_mv
     - 40 mismatch samples at tt
   * - psrr
     - psrr.psrr_db, with psrr_se_db
     - 40 mismatch samples at tt
   * - mtpr
     - mtpr.mtpr_db, with vout_vrms_mv and vout_vpk_mv
     - tt
   * - noise
     - noise.vn_out_uvrms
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
       mode), within 1 deg, and the crossovers within 1 percent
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

There is one deck per gain, so that a fault entry re-runs only its own gain.
The deck first runs an AC point at 5 MHz and sets the amplitude of the input
sine so that the differential output fundamental is 0.6 Vpp. The transient
settles for 0.5 us and then records seven periods of 5 MHz (1.4 us) on 256
points. A rectangular-window FFT puts the fundamental in bin 7 and HD3 in bin
21, and hd3_dbc is their ratio in dB. The post script prints the output
fundamental as vout_vpp and refuses hd3_dbc when it is more than 0.5 dB from
0.6 Vpp.

The HD3 rows run without mismatch, so the output stage must also leave room
for a mismatched part. The output quiescent current of each side at sf_cold
must be at least the 3-sigma output offset of gain 13.04 divided by 1 kOhm,
plus the 0.3 mA peak output current of these benches (0.3 V across
1 kOhm). The tool checks this on the operating point of the schematic at
sf_cold, with the sigma from the offset bench. The crossing study runs the
matching HD3 case on mismatch samples.

Rab and Cab give the PMOS gate a time constant of about 1 us in the first cut
(500 kOhm and 2 pF, the geometrysizer architecture, section First cut), which
is longer than the 0.5 us of settling. The first sized netlist is therefore
also run at tt with 2 us of settling, and hd3_dbc must agree within 1 dB.

Supply
------

An operating point with no signal in gain 4 and then in gain 13.04. idd_ma is
the current drawn from the vdd source, in mA, printed once per gain by
``supply_post.py``. The deck prints the output common mode beside it as
vcm_out_v.

A gain that is not at the working point of the closed-loop bench prints no
idd_ma, and the post script exits non-zero. A dead block draws little
current, so its figure would otherwise pass the idd row as a small number.

Start-up
--------

vdd rises from 0 V to the corner's supply in 1 us. Every node starts at 0 V
(``uic``), the input sources follow VDD/2 along the ramp, and gain_hi follows
vdd in gain 13.04. The transient runs to 11 us with a maximum step of 20 ns,
that is 10 us after the end of the ramp. Before the transient the deck takes
an operating point at the full supply as the working point.

The driver has settled when all three of the following hold, and settle_us is
the time from the end of the ramp after which they hold to the end of the
run:

.. list-table::
   :header-rows: 1
   :widths: 24 16 60

   * - Quantity
     - Band
     - Reason
   * - output common mode
     - VDD/2 within 20 mV
     - The HD3 rows swing each output by 0.15 V peak about its common mode.
       20 mV is about 13 percent of that swing, so a part inside the band
       has the headroom those rows are judged with.
   * - differential output
     - working point within 5 mV
     - 5 mV is half the 10 mV limit of the offset row, so start-up leaves
       no static error that the offset row would register.
   * - supply current
     - working point within 2 percent
     - 2 percent is 50 uA at the 2.5 mA limit of the idd row and about 22 uA
       at tt. That is below the 40 uA of the smallest bias branch (the
       common-mode amplifier, the geometrysizer architecture, section Current
       budget), so a start-up that leaves a branch off does not settle.

A run that is outside any band at 11 us prints no settle_us. The working point
is refused when its supply current is below 0.5 mA, because an operating point
caught in the zero-current state would otherwise pass a dead start-up. The
current budget gives about 1.1 mA at tt (section Current budget), and with the
bias factor of 0.69 at sf_cold (section Amplifier) that is about 0.75 mA by
hand.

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

An operating point with both inputs at VDD/2. vos_mv is v(outp) - v(outn) in
mV, signed, and signoff takes 3 sigma about the mean over 40 samples.

PSRR
----

An AC analysis with 1 V on vdd and the input sources fixed. psrr_db is
-20 log10 of \|v(outp) - v(outn)\| at 1 MHz. psrr_se_db is the same for
v(outp) alone. The row is judged on every one of the 40 samples in each gain,
because without mismatch the differential figure is numerical residue.

MTPR
----

The multitone has 19 tones on a 1 MHz grid from 2 to 24 MHz, with the bins at
6, 11, 16 and 21 MHz notched. Its differential output is

.. math::

   v(t) = a \sum_{n=1}^{19} \cos(2\pi f_n t + \varphi_n), \qquad
   \varphi_n = -\frac{\pi n (n-1)}{19}

with :math:`f_n` the n-th tone in rising order and Schroeder's phases. The
peak is 0.3 V, which matches the 0.6 Vpp differential of the HD3 rows. The sum
with these phases has a crest factor of 2.05 (6.2 dB), against 6.16 with all
phases at zero (numpy, one 1 us period at 2.5 ps steps). The output level is
therefore:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Quantity
     - Value
   * - per-tone amplitude a
     - 47.5 mV peak
   * - rms
     - 146.5 mV
   * - peak
     - 300 mV (0.6 Vpp)

The deck first runs AC at the 19 tone frequencies and divides each output
tone by the closed-loop response to set the input tone's amplitude and phase.
A SIN source takes :math:`\varphi_n` plus 90 deg, less the closed-loop phase.
The transient settles for 0.5 us and records 1 us on 256 points, so bin k is
k MHz. mtpr_db is the mean power of the 19 tone bins over the power of the
strongest notched bin, in dB.

The post script prints the output rms from the tone bins as vout_vrms_mv and
the peak of v(outp) - v(outn) over the record, taken at the time points of the
simulation, as vout_vpk_mv. It refuses mtpr_db when either is more than 0.5 dB
from the values in the table.

Noise
-----

A noise analysis of v(outp) - v(outn) from 10 kHz to 100 MHz at 20 points per
decade. vn_out_uvrms is the integrated output noise in uVrms. The ideal input
sources add no noise, so Rin counts in full.

Solver tolerance
----------------

The hd3_g4, hd3_g13 and mtpr decks set reltol to 1e-5 in their own control
block ahead of the transient. reltol 1e-4 with a maximum step of 0.2 ns may
replace it only if it passes the same check. A test re-runs one point of each
deck at a tenth of its reltol, and the figure must agree within 1 dB.

Crossing study
--------------

The crossing study runs once, outside CI, on the extracted block. It judges
every figure against the same locked limits, and its report lists each
figure with the setting and the run that made it. The required benches are
those of the binding rows other than yield: closed, loop, hd3_g4, hd3_g13,
supply and startup.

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

At -40 C and 1.08 V the study also prints, from the operating point, the
headroom of the bias branch and the window at o1 that the geometrysizer
architecture (sections Amplifier and Headroom) names as the narrow points.

Checks of the benches
---------------------

Each bench is checked before its figures are used:

- The FFT and MTPR post scripts against the ``fourier`` command of ngspice at
  one point, and against a deck with a known cubic nonlinearity whose HD3 is
  near -55 dBc.
- The loop bench's checks, given in its own section. They run on the
  schematic netlists. The joined cells are not yet compared with an
  extracted block, because amp_core, gain_network and line_driver have no
  layout.
- The startup bench on a copy whose start-up circuit is disabled, which must
  fail.
- The MTPR post script on a record at half the stated level, which it must
  refuse.
- The psrr bench on the schematic at tt without mismatch, which reads above
  200 dB, and over the 40 samples, which show a finite spread.
- The noise bench at tt in gain 13.04 against the same deck with an ideal
  one-pole amplifier.
