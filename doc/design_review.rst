Design review
=============

The plan of the line driver, a fully differential amplifier with two gains on
SKY130 at 1.2 V, went through two reviews before design work began. The first
is "Design review of the plan". Its ten findings were worked by
hand and on copies of the first-cut netlist, and the geometrysizer architecture
carries every fix. Rows 1 to 10 below are those findings, each numbered as its
section in that review, and the figures in those rows come from the same
sections.

A second review read the plan and the specification for cases in which a row
of the specification passes while the part fails. Nothing was simulated for
it. Its four cases are rows 11 to 14. None of their rules is built yet, and
each is given as the rule that the part and its benches must follow. The
values that the rules leave to the benches are given in "Benches", in the
section of each bench.

"Design review of the plan" (section Review of the change after the bandwidth
probe) then reviewed a change of the plan. Its four findings are rows 15 to 18,
numbered as there.

The first sizing changed the plan again (First sizing, sections Changes
against the first cut and the table of departures from the targets). One
reviewer, who had only the specification and the plan with that change,
hunted for failing cases on copies of the generated netlists, outside the
project's benches: a Tian probe of the loops, 40 mismatch samples at several
settings, start-up transients and a sweep of 225 settings of process,
temperature, supply and passives. Its findings are rows 19 to 27. The figures
in those rows come from the reviewer's runs unless a row names another run.

"Design review of the plan" (section Review of the search and the findings
after the first sizing) then read the plan's change for the search, the `mult`
rule and the gain-change bench, after runs outside the project on the first
sizing. Its eight findings are rows 28 to 35, numbered as there, and their
failing cases quote that section.

"Design review of the plan" (section Review of the layout plan and the
held-out runs on the repaired netlists) then read the plan's layout after one
reviewer drew and extracted input_pairs and feedback_array and ran the loop
bench with them in place of their schematics. Its findings 36, 37, 40, 44 and
45 are the rows of those numbers, and their failing cases quote that section.

A cover that does not exist yet is marked "open:" and is named by the step of
the work that builds it.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 8 26 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Cover
   * - 1
     - The loop probe cannot break any loop
     - Signed off whole, the extracted line_driver holds Rin, Rf, the sense
       resistors and Cc. A probe can only sit at the output ports, where no
       loop passes, so the loop gain reads zero and the phase-margin rows,
       the yield row and the Miller faults prove nothing.
     - serious
     - The block is two signed-off cells. amp_core keeps Cc, gain_network
       holds the sense resistors, and the loop bench joins their extracted
       netlists through one Tian probe per output. The first-cut schematics
       of amp_core, gain_network and line_driver already have this split.
     - The loop bench (Benches, section Loop), on the schematic netlists.
       ``tests/test_loop.py -k peaking`` compares the probe's margin with
       the closed-loop level and peaking of the whole line_driver at tt in
       both gains, as designed and with the Miller capacitors at a quarter
       of their area. ``tests/test_loop.py -k joined`` compares the joined
       cells with the whole block on gain and bandwidth.
       ``tests/test_loop.py -k macromodel`` and ``tests/test_loop_post.py``
       check the probe against hand values. In ``signoff run`` the fault
       entries miller_quarter_g4, miller_quarter_g13 and miller_quarter_cm
       fail their rows through a real crossover, at 15.6, 38.9 and 5.7 deg
       on the netlists with junction areas.
       Open: the joined cells against the extracted block, which waits for
       the layout of amp_core and gain_network.
   * - 2
     - Corners cannot be built from one ``.lib`` section
     - The kit's ss section carries nominal passives, so a tool that loads
       it sizes ss_hot with a GBW about 22 percent optimistic and an idd at
       fs_hot about 25 percent low against signoff. The kit's sf and fs
       files also skew the devices the opposite way from its header.
     - serious
     - The tool composes each corner from the process section's transistor
       files and the passives' files that the corner names, as signoff does.
       The crossing study runs both skews at -40 C and 1.08 V, and the input
       common mode at VDD/2 - 50 mV and VDD/2 + 50 mV in gain 13.04.
     - ``tests/test_kit.py``: ``test_tt_include_list_matches_lib`` (the tt
       file list against ``.lib tt``, within one part in a million on an
       LVT NMOS, an LVT PMOS, a native device, a res_high_po resistor and a
       MIM capacitor) and ``test_sf_cold_matches_signoff`` (the tool's
       sf_cold header against ``signoff sim`` on the same deck, within one
       part in a million). Bias current and Cc: ``geometrysizer crossings``
       and ``signoff run`` on the first sizing read the same supply current
       within 1 uA and the same bandwidths within 0.01 MHz at all five
       corners (one run each, First sizing, section Corners and crossings).
   * - 3
     - Yield statistics on 40 and 300 samples
     - A true yield of 95 percent passes 38 of 40 samples only with
       probability 0.68. At a yield of 50 percent two correct 40-sample
       estimates differ by more than 10 points for about a third of seed
       sets, so a pass count can neither guide the search nor check it.
     - serious
     - The search works on the smallest normalised margin of the six gain,
       bandwidth and phase-margin rows over 40 fixed common seeds and aims at
       a margin of 3. Transient benches stay out of the trial loop. The
       comparison with an independent Monte Carlo uses 300 samples a side
       under ``make yield300``, outside CI.
     - ``geometrysizer evaluate`` reads the least normalised margin of the
       eight figures of the yield row on seeds 1001 to 1040, with the pass
       count and its interval beside it (Yield estimate). In
       ``tests/test_evaluate.py``, ``-k known_yield`` draws a normal figure of
       known yield 0.5 and 0.999 on ten seeds each, and the estimate lies in
       the 95 percent range of a 40-sample count on 18 of the 20 draws (the
       two at 0.5 that fall 0.0003 and 0.035 outside are kept as expected
       failures). ``-k scatters_less`` shows that over 400 draws the estimate
       scatters less than a 40-sample count, and ``-k forty_samples`` that
       two 40-sample counts at 0.5 differ by more than 10 points in a third
       of draws and two 300-sample counts almost never. ``make yield300``
       on the first sizing (Yield agreement at 300 samples) compares the
       tool's 300 samples with an independent run of 300 at the
       specification's limits and at limits tightened to yields near 50 and
       80 percent, and every comparison agrees. Open: the same run on the
       sizing that the search chooses, which waits for the search.
   * - 4
     - CI time does not close on 2 cores
     - The plan's 35 minutes on 8 cores become about two hours on 2 cores,
       and the transients of the extracted block alone need 40 to 80 CPU
       minutes.
     - serious
     - The budget is counted in CPU time on 2 cores. HD3 has one bench per
       gain, so a fault entry re-runs only its own gain. MTPR runs at tt only
       and start-up runs on a coarse step that stops at 11 us.
     - open: the first extracted block, with the whole ``signoff run`` timed
       under ``taskset -c 0,1``. See the note on finding 4.
   * - 5
     - HD3 moves by up to 10 dB with the solver tolerance
     - The sized first cut read -49.9, -59.9 and -58.0 dBc at reltol 1e-3,
       1e-4 and 1e-5. A faulty copy read -44.3 dBc at 1e-3 against a true
       -52.8 dBc, a false catch that the FFT checks cannot see because they
       read the same waveform.
     - serious
     - The HD3 and MTPR decks fix reltol at 1e-5, or at 1e-4 with a maximum
       step of 0.2 ns. The cubic check deck has an HD3 near -55 dBc.
     - The HD3 and MTPR decks run at reltol 1e-5 with a maximum step of
       0.5 ns (Benches, section HD3). ``tests/test_hd3.py -k tenth`` re-runs
       gain 4 at sf_cold at reltol 1e-6 and ``-k settled`` holds the same
       point against a record from 6 us of 20 periods at 0.25 ns, within 1
       and 0.2 dB. ``tests/test_mtpr.py -k tenth`` re-runs gain 13.04 of the
       MTPR deck at tt at reltol 1e-6. The cubic decks read -45.14 and
       -65.01 dBc within 0.1 dB.
   * - 6
     - The class-AB fault is caught at one corner at most
     - With the class-AB bias device at a third of its width, the first cut
       still passed at tt (-52.8 dBc) and ss_hot (-51.0 dBc). It failed only
       at sf_cold (-37.7 dBc), where the bias droops to 74 uA a side.
     - serious
     - The fault has one entry per HD3 row and runs at all five corners on
       the first sized netlist. The design is not weakened to catch it, and
       a miss is listed with its figures.
     - The entries ``classab_third_g4`` and ``classab_third_g13``. On the
       schematic both rows catch the fault at tt, ff_cold and sf_cold,
       narrowly at tt (-44.64 dBc in gain 4, -43.85 dBc in gain 13.04) and
       by about 30 dB at sf_cold (Benches, section HD3, ``signoff sim`` at
       five corners with and without the patch). Open: the same on the
       extracted block.
   * - 7
     - Bias current and GBW spread at the skewed corners
     - The beta multiplier gives 1.57 times the tt current at fs_hot and 0.69
       times at sf_cold. The first cut would draw 2.13 mA at fs_hot, and at
       sf_cold its gain-4 crossover falls near 33 MHz against the 30 MHz
       row.
     - moderate
     - Every current and GBW budget is checked at fs_hot and sf_cold, and the
       supply target is under 2.0 mA at fs_hot. A bias with less spread is
       the designers' choice where the budget does not close.
     - ``geometrysizer crossings design/sizes.json`` and ``signoff run`` on
       the first sizing (First sizing, section Corners and crossings): the
       supply bench reads 1.96 mA at fs_hot, under the 2.0 mA target, and
       the closed bench 37.35 MHz in gain 4 and 14.47 MHz in gain 13.04 at
       sf_cold. The loop bench reads pm_g4 48.16 deg at fs_hot and 73.1 deg
       at sf_cold (``signoff run``, netlists with junction areas).
   * - 8
     - The native model stops at W = 101 um
     - Gain 13.04 needs about 2.3 mS from its pair, which the native device
       reaches only near W = 100 um. A wider device stops ngspice with
       "could not find a valid modelname", so the search loses that region.
     - moderate
     - The netlist writer repeats native instances of at most 100 um,
       without ``m=``, and the gm/ID sweeps keep L within 0.5 to 0.908 um.
     - Split: ``tests/test_netlist_drawn.py``, case
       ``test_native_200um_simulates``, and ``tests/test_gmid.py``, case
       ``test_wide_native_is_two_instances``. Sweep limit:
       ``tests/test_gmid.py``, cases
       ``test_native_length_past_the_model_fails`` and
       ``test_native_length_inside_the_model_passes``, and
       ``tests/test_spice.py``, case ``test_native_past_its_longest_bin_fails``.
       See the note on finding 8.
   * - 9
     - PSRR without mismatch reads numerical residue
     - Without mismatch the differential output moved by 1.6e-12 V/V for
       1 V on vdd, so psrr_db read about 248 dB. The differential rejection
       comes from mismatch, which the corner runs do not have.
     - moderate
     - The psrr row is judged on every one of 40 mismatch samples at tt, and
       the bench prints the single-ended supply gain beside it.
     - The psrr bench reads 224.2 and 225.9 dB on the schematic at tt
       without mismatch (``tests/test_psrr.py -k residue``) and 43.37 to
       74.14 dB in gain 4 and 52.31 to 79.61 dB in gain 13.04 over signoff's
       40 samples (Benches, section PSRR). Open: the extracted block.
   * - 10
     - The noise and offset stretch rows are out of reach as first set
     - In gain 13.04 the network alone gives about 0.78 mVrms up to 100 MHz
       against the first bound of 500 uVrms. The first cut's offset sigma
       was 33 mV in gain 4 and 86 mV in gain 13.04 against a 3-sigma limit
       of 10 mV.
     - moderate
     - The noise bound is 1000 uVrms, and the tool may scale the network
       between Rin = 0.8 and 2 kOhm. The offset limit stays, and the row is
       reported with its best figure and the analysis that bounds it.
     - The noise bench with an ideal amplifier in place of amp_core reads
       the network's noise by hand within 0.8 percent in gain 4 and
       0.2 percent in gain 13.04 (``tests/test_noise.py -k hand``, bound
       2 percent). Both rows miss on the schematic. The
       noise reads 1200 uVrms in gain 13.04 at tt and up to 1669 uVrms at
       fs_hot, and the offset reads 42.4 and 107.7 mV at 3 sigma over 40
       samples at tt, with the steering devices the largest group (Benches,
       sections Offset and Noise).
   * - 11
     - The start-up row passes a driver that never starts
     - With a start-up circuit too weak at some corner, the beta multiplier
       stays at zero current after the 1 us ramp and the outputs come to
       rest at a wrong level within a few microseconds, so settle_us reads
       under 10 and the row passes. The other benches start from an
       operating point that finds the conducting state, and idd has only a
       maximum.
     - serious
     - Not built yet. settle_us runs until the output common mode is within
       a stated band of VDD/2 and the differential output and the supply
       current match the working operating point. A run that never gets
       there fails and prints no figure.
     - open: the startup bench, with a copy whose start-up circuit is
       disabled, which must fail the row.
   * - 12
     - The accepted output offset uses up the output stage's DC current
     - A 3-sigma part of the first cut in gain 13.04 has 258 mV of output
       offset, which drives 258 uA through the 1 kOhm load. At DC Rab fixes
       the PMOS gate, so the PMOS gives only its quiescent current, about
       259 uA at sf_cold, and the high-side NMOS is left with almost no
       current and loop gain. HD3 runs only without mismatch, and the
       mismatch rows run at tt without HD3.
     - serious
     - Not built yet. The output quiescent current at sf_cold must cover the
       3-sigma offset current plus the signal peak, and the crossing study
       runs HD3 in gain 13.04 on mismatch samples at sf_cold. See the note on
       finding 12.
     - open: the sizing step's check of the quiescent current at sf_cold,
       and the crossing study's HD3 run on mismatch samples.
   * - 13
     - No run covers the upper half of the supply range
     - The operating range is 1.08 to 1.32 V, but all five corners are at
       1.2 V, the yield row is at 1.08 V and the crossing study names only
       1.08 V (the geometrysizer architecture, section Specification).
       Nothing runs the block between 1.2 and 1.32 V.
     - moderate
     - The crossing study adds 1.32 V runs of every required bench, at least
       at the process, temperature and passives of ff_cold, fs_hot, sf_cold
       and ss_hot.
     - ``geometrysizer crossings``: the closed, supply and loop benches at
       1.32 V at tt, ff_cold, fs_hot, sf_cold and ss_hot meet their rows
       (First sizing, section Corners and crossings). Open: the HD3 and
       start-up benches at 1.32 V.
   * - 14
     - The MTPR row has no signal level
     - The row states no output level, so a small signal passes it. Halving
       the tones lowers the third-order products by 18 dB and the tones by
       6 dB, which raises the ratio by about 12 dB, and phases with a low
       crest factor help the same way.
     - moderate
     - Not built yet. The multitone's differential output level (peak and
       rms) and its fixed tone phases are stated, and the post script checks
       the level and prints it with the figure.
     - open: the MTPR bench, with a test that gives its post script a record
       at half the stated level, which it must refuse.
   * - 15
     - The offset rule cannot close inside the plan's targets
     - With a 0.3 mA signal term even zero offset needs 435 uA a side at tt,
       and gain 13.04 at fs_hot then draws about 2.03 mA.
     - serious
     - The rule counts the NMOS share of the peak, about 150 uA, plus the
       3-sigma offset current at sf_cold.
     - The first sizing prints the rule with the pair's own mismatch only
       (First sizing, row offset rule at sf_cold). ``geometrysizer evaluate``
       prints it from the simulated offset of its 40 samples at tt and
       1.08 V: 192.3 uA in the output NMOS at sf_cold against 240.8 uA
       needed, a miss of 48.4 uA (Yield estimate, section Comparison with
       signoff at the first sizing). ``tests/test_evaluate.py -k
       offset_rule`` checks the rule against hand arithmetic, and
       ``-k series_source`` checks the device current against a 0 V source
       in series with its drain. Open: the rule fails, row 20.
   * - 16
     - A pole at the common-mode amplifier's output lowers pm_cm
     - A pole at 10, 5 and 2 times the crossover takes the common-mode margin
       from 45 to 39, 34 and 22 deg.
     - serious
     - No pole is added. The loop's gain-bandwidth is set on its own.
     - The first sizing adds no pole at the steering node and keeps the
       steering mirror at L 0.5 um. A folding cascode of 1.7 pF put such a
       pole in an earlier sizing and cost 50 deg, so it was made short (First
       sizing, row cm_cascode W). The loop bench reads pm_cm of at least
       54.95 deg at the five corners in both gains (``signoff run``,
       least at ff_cold in gain 13.04) and at least 54.7 deg at the 19
       settings of the crossing study. ``geometrysizer evaluate`` prints
       pm_cm at every corner as a constraint beside the objective, 9.95 deg
       and 3.70 sample sigmas of margin on the first sizing. The junction
       areas took about 8 deg of pm_cm at ff_cold.
   * - 17
     - The yield row left out pm_cm
     - With pm_cm's mean at its limit about half the samples fail it, while a
       yield without it reads 40 of 40.
     - moderate
     - The yield row and the search count pm_cm in both gains, eight figures
       in all.
     - The yield bench judges pm_cm in both gains and prints all eight
       figures with their margins for every sample (Benches, section Yield).
       ``tests/test_yield_post.py -k limit_edges`` puts each of the eight
       figures 0.03 inside and 0.03 past its limit. signoff's yield row
       reads 40 of 40 on the schematic at 1.08 V (``signoff run``), and
       ``signoff sim`` of the yield bench on the same seeds, 1 to 40, reads
       pm_cm at least 49.5 deg, in gain 13.04.
   * - 18
     - The fault budget counted five entries after the change made six
     - Six entries at 2.4 minutes need 14.4 minutes.
     - moderate
     - The budget counts six entries and the layout check's planted cases in
       14 minutes, under 50 minutes in all.
     - A fresh clone's ``.ci/run`` at commit 346c58c, under ``taskset -c
       0,1`` on the schematic netlists with the yield row's 40 samples,
       took 306 s in all, 85 s of it in the spec check and 38 s in the
       eight fault entries. Open: the timed run of the first extracted
       block.
   * - 19
     - pm_g4 fails at the fast hot corners
     - The Tian probe read 44.75 deg in gain 4 at fs_hot (23 of 40 mismatch
       samples under 45 deg), 44.7 deg at ff, 125 C, 1.2 V and 42.5 deg at
       fs, 125 C, 1.32 V. The first sizing's own table had read 50 deg there
       with a voltage injection alone, which ignores the native pairs' input
       capacitance.
     - serious
     - Rz of 3.2 kOhm puts the Miller zero at six times the gain-4 crossover,
       and the degeneration zero moves to 1.4 times the crossover. The
       first sizing's table now comes from the Tian probe.
     - The loop bench on the netlists with junction areas: 48.16 deg
       at fs_hot (``signoff run``) and 45.9 deg at the worst setting, fs,
       125 C, 1.32 V (``geometrysizer crossings``, First sizing, section
       Corners and crossings). A run outside the project's benches, on the
       netlists without junction areas, put the loop bench through the
       tool's runner on 40 mismatch samples at fs_hot (fs_mm models, seeds 1
       to 40): pm_g4 read 48.55 deg at least, with a mean of 50.03 and a
       sigma of 0.94 deg, on 39 samples, while the nominal then read 49.85
       deg. The degeneration study (``make degeneration`` at commit
       4cfa359, on the steered tail with the drawn leaves extracted; the
       Degeneration study page) reads pm_g4 at fs_hot as 43.91 deg with
       the degeneration capacitor and 36.39 deg without it at the same
       sizes, and a resistor alone needs 1876 instead of 1261 Ohm for the
       same margin, which takes bw_g4 under its row at sf_cold (29.78 MHz).
       Open: the search, which must win back the margin the
       junction areas and the drawn leaves took.
   * - 20
     - The offset rule fails
     - The 3-sigma output offset is 144 mV in gain 13.04 at tt and 136 mV at
       sf_cold. At 192 uA a side at sf_cold the rule allows 41 mV. The
       tool's rule counts only the pair and a bias factor of 0.69, while the
       output stage runs at 0.54 of its tt current there. These offsets were
       read on netlists without ``mult``.
     - serious
     - None in this sizing. The steering devices carry about half of the
       offset variance, and four times their area lowers 3 sigma to 110 mV
       but takes 18 deg off pm_cm.
     - With ``mult`` written, ``geometrysizer evaluate`` reads a 3-sigma
       output offset of 90.8 mV in gain 13.04 at tt and 1.08 V (seeds 1001
       to 1040), and the rule misses by 48.4 uA (row 15). The reviewer's HD3
       runs, on netlists without ``mult``, read -46.0 dBc at worst at
       sf_cold and -45.2 dBc at tt and 1.08 V. ``make hd3-samples`` reads
       -45.56 dBc at worst in gain 13.04 at sf_cold on the schematic (seeds
       1001 to 1040, output NMOS at 96.4 uA, Benches, section HD3). Open:
       the offset bench, the crossing study's HD3 runs, and a class-AB bias
       that droops less at sf_cold.
   * - 21
     - The supply current settles after the start-up row's 10 us
     - After a 1 us ramp the supply current entered its 2 percent band only
       at 11.95 to 12.8 us at sf_cold and 14.8 to 15.3 us at sf, -40 C,
       1.08 V. The PMOS output gates settle through Rab.
     - serious
     - Rab is halved to 250 kOhm.
     - ``tests/test_first_sizing.py`` (within 2 percent at 11 us at ss, sf
       and fs, -40 C, 1.08 V), and the reviewer's settling script on the
       final netlists: 6.4 us after the ramp at sf_cold and 9.3 us at sf,
       -40 C, 1.08 V. Open: the start-up bench.
   * - 22
     - The gain-4 bandwidth at sf, -40 C, 1.08 V fails on mismatch samples
     - 7 of 40 samples read under 30 MHz (24.7 MHz at worst), one under
       10 MHz in gain 13.04, with 34 MHz nominal. The bandwidth follows the
       class-AB current, which sample 14 has at 111 to 128 uA.
     - moderate
     - None. The fix of row 19 traded cold bandwidth for hot margin, and
       the junction areas then took the nominal from 30.82 to 29.76 MHz, so
       the setting now misses without mismatch (``geometrysizer
       crossings``, First sizing, section Corners and crossings).
     - open: a bias with less spread, the search, and the crossing study on
       mismatch samples.
   * - 23
     - The open-loop gain falls at fs, 125 C, 1.08 V
     - The crossing study left this setting out. The loop gain in gain 13.04
       is 23.4 dB, gain_g13 reads 22.09 dB and one of 40 samples 21.77 dB.
       fold, pcas, sink and steer have 27 to 42 mV of saturation margin, and
       the fold replica's cascode and cm_cascode run in triode.
     - moderate
     - The crossing study adds fs, 125 C, 1.08 V, and ff at -40 C and ss at
       125 C with the other passives.
     - ``geometrysizer crossings``: 22.05 dB at fs, 125 C, 1.08 V (First
       sizing, section Corners and crossings). Open: the headroom there.
   * - 24
     - The gain trim leaves gain_g13 off centre with a mismatch spread
     - gain_g13 reads 22.41 to 22.56 dB against the 22.31 dB centre, and its
       sigma of 0.10 dB comes from Rin units of 1.35 um² each. Its upper limit
       gives the yield row's least normalised margin, 2.9 at tt. With
       ``mult`` and junction areas, ``geometrysizer evaluate`` reads a sigma
       of 0.073 dB and a margin of 4.64 on seeds 1001 to 1040, and 0.103 dB
       and 3.30 on seeds 1 to 40 (Yield estimate).
     - moderate
     - None in this sizing. Larger units and a trim centred on measured
       figures are the fix.
     - open: the search and the yield bench.
   * - 25
     - The output common mode strays under mismatch
     - Its sigma is 26 to 32 mV, so 4 to 7 of 40 samples lie more than 50 mV
       from VDD/2, up to 122 mV at fs, 125 C, 1.08 V. With ``mult`` and
       junction areas, signoff's 40 samples of the yield bench at tt and
       1.08 V (``signoff sim``, seeds 1 to 40) read a sigma of 23 and 22 mV,
       with 4 and 3 samples more than 50 mV away, in the two gains.
     - moderate
     - None. It is a design target, and the benches refuse a working point
       only beyond 100 mV.
     - open: the search.
   * - 26
     - Constants of the tool's equations are rough
     - The capacitance at o1 beside Cc is set to 0.2 pF while the probe read
       0.30 pF with Cc included, and the common-mode output pole left out the
       capacitance at o1.
     - moderate
     - The comment states how 0.2 pF follows from 0.30 pF and that the probe
       reads high, and the pole takes the two-stage Miller form.
     - ``python3 -m geometrysizer design`` (First sizing, rows Cc and
       common-mode output pole). Open: both constants again from the loop
       bench.
   * - 27
     - Smaller points
     - HD3 at tt is -50.2 dBc in gain 13.04 against the -55 dBc target. An
       operating point at sf, -40 C, 1.08 V logged a singular matrix before
       source stepping. cm_cascode runs in triode at fs, 125 C, 1.08 V. The
       feedback switches reach 109 to 135 Ohm at 125 C.
     - minor
     - The source stepping came from the tail gate g4, fed through a select
       gate below threshold at the cold corners. The select devices were
       made 80 and 160 um wide. The steered tail of row G1 removed them, and
       its gate takes vb_tail through an always-on device of the same width
       (First sizing, section Operating point). The rest has no fix in this
       sizing.
     - ``tests/test_operating_point.py`` fails on a singular matrix, a
       failed gmin stepping or a source stepping at ss and sf, -40 C,
       1.08 V in both gains. The HD3 bench reads -49.12 dBc in gain 13.04
       at tt on the schematic, so the -55 dBc target is still missed
       (Benches, section HD3). Open: the crossing study's headroom print.
   * - 28
     - Pruning hides the constraints that the search must move
     - The first sizing passes the tt samples with a least margin of 4.4,
       while 16 of 40 samples at sf, -40 C, 1.08 V miss bw_g4. A pruned
       trial has no value, so the sampler learns nothing from it, and the
       dear tt stage (about 3,200 AC points a sample) ran before the cheap sf
       stage (about 200).
     - serious
     - Only a dead design is pruned (no operating point, bias off, supply
       current over its row). Every other shortfall is a constraint with a
       margin, an unreached constraint takes a stated worst value, and the sf
       samples run before the tt samples.
     - open: the search, with tests of a pruned and a failed trial and of a
       trial that misses a constraint, which must rank below every feasible
       one.
   * - 29
     - The yield agreement compared two circuits and a biased estimate
     - The tool's estimate carried the layout allowance and the independent
       run did not. 50 fF at each output moves pm_g4 by about 0.8 deg, which
       near a yield of 50 percent moves it by about 29 points. The least of
       two margins of 0.5 reads 69 percent against a joint yield of 48
       percent.
     - serious
     - Both sides simulate the same circuit. The predicted yield is the
       tool's pass count with a multivariate normal estimate beside it, and
       the least margin is the search's objective only.
     - ``make yield300`` and its report (Yield agreement at 300 samples),
       on the first sizing at 6369b23: the tool's pass count and a
       multivariate normal estimate on seeds 1001 to 1300 against plain
       ngspice with ``.lib ... tt_mm`` on seeds 5001 to 5300, both on the
       same netlist files with the layout allowance off on both. At the
       specification's limits both read 300 of 300. With gain_g13_db
       tightened to its 40-seed mean the tool reads 146, the model 47.6
       percent and the independent run 135 (3.7 points apart), at 0.84
       sigma 221, 75.1 percent and 220, and at the hand point 175, 60.4
       percent and 175. The 40-sample comparison at the specification's
       limits (Yield estimate, section Comparison with signoff at the first
       sizing). ``tests/test_yield_agreement.py`` and
       ``tests/test_independent.py`` cover the comparison and the
       independent reader.
   * - 30
     - The offset split and the search's areas were taken before ``mult``
     - A kit instance with ``m=N`` and no ``mult`` has the mismatch of one
       finger. With ``mult`` the offset variance in gain 4 falls to about
       half, and the pairs hold 20 to 37 percent of it. With every other
       group at zero, the pairs alone leave 38 to 51 mV in gain 13.04.
     - serious
     - The netlist writer writes ``mult`` beside every ``m`` on kit
       instances, and the figures that used mismatch samples are read again
       on that netlist. The pair area goes into the search space.
     - ``tests/test_mult_mismatch.py``: an ``m=4 mult=4`` device against four
       instances over 200 samples each, and ``m=4`` without ``mult`` at about
       twice the sigma. ``tests/test_netlist.py -k mult`` checks every kit
       instance of the written cells. ``geometrysizer evaluate`` reads a
       3-sigma output offset of 34.0 and 90.8 mV in the two gains (Yield
       estimate). Open: the offset split in the search's report.
   * - 31
     - The gain-change bench overdrove gain 13.04
     - A drive of 0.6 Vpp in gain 4 gives 1.96 Vpp in gain 13.04, so each
       output swings from 0.11 to 1.09 V with 0.98 mA peaks and the bench
       measures the output stage in overload.
     - serious
     - The drive gives 0.6 Vpp in gain 13.04. The excursion is read against
       the same run without the change, and the settling against the steady
       sine of the new gain.
     - The gain_change bench (Benches, section Gain change) drives 0.3/13.04 V
       peak and refuses a gain-13.04 output more than 0.5 dB from 0.6 Vpp.
       ``make gain-change`` runs it at tt, sf_cold and fs_hot (row G1).
   * - 32
     - The schematic had no junction capacitance
     - The kit's device subcircuits take ad, as, pd and ps as zero, so the
       schematic lacked about 0.2 pF at each folding node, 40 to 80 fF at
       each output and 30 to 60 fF at each amplifier input, worth 1 to 3 deg
       of pm_g4 after extraction.
     - serious
     - The netlist writer writes the kit symbols' ad, as, pd and ps on every
       kit transistor. The layout allowance adds ap, an and cms and stays for
       wiring only, and after extraction it becomes the difference of the
       extracted netlists node by node.
     - ``tests/test_netlist.py -k junctions`` compares the written values of
       cm_feed and of a 10 um device with the symbols' formulas worked by
       hand. The crossing study and ``geometrysizer evaluate`` were run again
       on the netlists with junctions (First sizing, section Corners and
       crossings). Open: the first extracted block against its schematic,
       and the allowance in the search.
   * - 33
     - The HD3 and fault lines of the CI budget did not close
     - An HD3 run on the schematic took 41 to 58 s of CPU, so ten runs on
       the extracted block take about 12 minutes on 2 cores, and the class-AB
       fault entries as much again.
     - minor
     - The HD3 record starts as early as the 0.1 dB settling rule allows,
       and the budget is set again from the first timed run.
     - The HD3 record starts at 4 us, the earliest start at which three
       periods read within 0.1 dB of a settled record at sf_cold, with some
       margin in gain 4 (Benches, section HD3). ``signoff sim`` with ``-j 1``
       on the schematic at commit 9b1de65 took 151 s of CPU for hd3_g4 at
       five corners, 150 s for hd3_g13 and 70 s for mtpr at tt, 6.2
       CPU-minutes against the 21 of the plan's HD3 and MTPR lines. At the
       plan's factor of eight for an extracted bench they would take about
       49 CPU-minutes, over those lines. A fresh clone's ``.ci/run`` at
       commit 6a14104, under ``taskset -c 0,1`` on the schematic netlists,
       ended green (SIGNOFF OPEN) after 1373 s with 1784 s of CPU. Of the
       wall time, pytest took 578 s, the spec check 467 s and the ten fault
       entries 202 s. The tests of the
       HD3 and MTPR methods take 4.8 CPU-minutes of the pytest time, 2.3 of
       them in the settled record of 10 us. Open: the timed ``.ci/run`` on
       the first extracted block.
   * - 34
     - Seeded workers repeat each other, and three seeds cannot rank two
       samplers
     - K workers with one seed draw the same start-up points K times. A
       first-hit count over three seeds has a 95 percent range of about a
       factor of 8.
     - minor
     - Each worker's seed is the study seed plus its number, and the sampler
       comparison runs single-process studies over at least ten seeds.
     - open: the search's report.
   * - 35
     - A gradient refinement stops on one stair of the rounded sizes
     - Widths are rounded to 0.01 um, fingers and units, so a
       finite-difference gradient reads zero and the refinement stops at its
       start.
     - minor
     - The refinement is derivative-free on the unsnapped sizing, snapped
       once at the end and evaluated again.
     - open: the refinement's test on a toy objective with a rounded step.
   * - 36
     - The allowance at the inputs is a quarter of what the drawn input pairs
       hold, and a grounded capacitor misses the coupling
     - signoff's extraction of input_pairs holds 82 fF at ap (26 fF to vss,
       23 fF to an, 17 fF to dp), 106 fF at dp and 70 fF at s4p, against
       allowances of 30, 20 and 10 fF. With the extracted leaf in place of
       its schematic, pm_g4 at fs_hot falls from 48.16 to 45.80 deg, while
       the planned allowance costs 0.53 deg.
     - serious
     - ``geometrysizer evaluate`` and ``geometrysizer crossings`` draw every
       leaf that has a generator into the run's own folder, extract it with
       ``signoff extract`` and simulate it in place of its schematic. The
       leaves not drawn yet carry capacitors to vss and between named pairs
       of nets in the bench header, each scaled per finger from the
       extracted input_pairs by the fingers of the devices that set it (the
       table ``ALLOWANCE`` in ``geometrysizer/leaves.py``).
     - ``tests/test_leaves.py``: ``-k lower_pm_g4`` (the extracted leaves
       read a lower pm_g4 at fs_hot than the schematic),
       ``-k matches_signoff_extract`` (the run's own extraction against
       ``signoff extract`` within 2 percent on every named net and pair),
       ``-k allowance`` (refused entries, a value by hand, the node names in
       the loop and closed benches, and the pole of a header capacitor
       against 1/(2 pi R C)). ``make evaluate`` at commit 890f781 reads
       pm_g4 44.63 deg at fs_hot with both leaves extracted and the
       allowance (First sizing, section Corners and crossings with the drawn
       leaves). Open: input_pairs redrawn with its gate tracks apart, and the
       search's trials with the extracted leaves.
   * - 37
     - The feedback strings hold 380 fF on nodes that have no allowance
     - The inner nodes of the extracted feedback_array hold 64 fF on Rf4,
       175 fF on Rf13 and 140 fF on the sense string. With the leaf
       extracted, pm_cm at ff_cold falls from 54.95 to 48.40 deg, and with
       both leaves extracted pm_g4 reads 45.02 deg at fs_hot and 42.59 deg at
       fs, 125 C, 1.32 V, a miss.
     - serious
     - The extracted feedback_array is simulated in every evaluation and
       crossing run, as in row 36. The design was not changed.
     - ``geometrysizer crossings design/sizes.json --without-allowance`` at
       commit 76f15ff reads the reviewer's figures again (45.02, 42.59 and
       48.40 deg), and ``make crossings`` at commit db8134c reads 44.6, 42.2
       and 48.3 deg with the allowance (First sizing, section Corners and
       crossings with the drawn leaves). The misses stand in the pending row
       ``geometrysizer:study:crossings``. Open: the network's unit length,
       the sense bypass and the lead capacitors in the search space.
   * - 40
     - The search's offset lever grows the input wiring that a fixed
       allowance ignores
     - The search may double the input pairs' area to meet the offset
       constraint while the allowance at ap and an stays fixed. With the
       extracted wiring of input_pairs doubled as a lower bound, pm_g4 at
       fs_hot reads 43.57 deg.
     - serious
     - Each evaluation draws and extracts input_pairs at the size of its own
       sizes file, and every allowance is scaled per finger from that
       extraction, so both follow a larger pair.
     - ``tests/test_leaves.py -k "allowance_by_hand or finger"`` (the
       scaling by the fingers of the drawn and the undrawn devices). Open:
       the search's trial with a larger pair.
   * - 44
     - Held-out run: 3 of 40 samples miss pm_g4 at fs, 125 C, 1.32 V on the
       schematic
     - The loop bench on 40 mismatch samples there (seeds 9601 to 9640)
       read pm_g4 from 44.13 to 47.82 deg, and samples 9628, 9637 and 9615
       fail on pm_g4 only.
     - serious
     - The crossing study runs that case (``make crossings-mismatch``), and
       the pending row ``geometrysizer:study:crossings`` gives its least
       pm_g4 and its count under 45 deg.
     - ``make crossings-mismatch`` at commit 384d98e with the two leaves
       extracted and the allowance: least pm_g4 40.07 deg (seed 9615), 40
       of 40 samples under 45 deg. The same run with ``--schematic`` at
       commit 76f15ff: 44.13 to 47.82 deg, 3 of 40 under 45 deg (9628, 9637
       and 9615), the reviewer's figures. Listed in the pending row
       ``geometrysizer:study:crossings``. Open: the search's fifth
       constraint.
   * - 45
     - Held-out find: parallel sample blocks of the tool's evaluation share
       one deck and log
     - ``geometrysizer evaluate`` ran every block of samples in one folder
       under one deck and log name, so a block could start on a deck that
       another had just written, and the failing-seed report could read
       another block's log.
     - minor
     - Each block runs in a folder of its own
       (``samples/block_FIRST_LAST``), and the failing-seed report reads
       the log of its own block.
     - ``tests/test_evaluate.py -k parallel_blocks`` runs two blocks on two
       jobs and finds two decks and two logs, each with its own seed.


Planted faults that no row caught
---------------------------------

Five faults that the project did not list were planted in copies of the
netlists of commit 02987cc and judged with ``signoff sim ... --schematic`` on
the closed, supply and loop benches at the five corners, outside the project.
Three were caught: the gain-4 feedback switches at a tenth of their width,
the gain-4 pair's drains swapped between sides, and Cc at a quarter of its
area on one side. Row P1 holds the two that nothing caught.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 8 26 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - P1
     - Two planted faults pass every row: the VDD/2 reference off and a
       one-sided class-AB bias
     - With ref_bottom at 0.8 of its length the output common mode sat
       67 mV low at tt and 90 mV low at fs_hot (0.510 V), inside the
       100 mV working-point window of the bench posts, and no row judged
       it. With rab_p alone at a tenth of its length only bw_g13 at
       sf_cold moved (12.4 against 14.5 MHz), because Rab sets the corner
       of the class-AB gate, which only distortion shows.
     - moderate
     - The supply bench prints vcm_error_mv, the output common mode's
       distance from VDD/2 in each gain, and the project's own row vcm_out
       holds it to 50 mV at every corner (the design target of the
       geometrysizer architecture, section Targets). Both faults are
       ``[[fault]]`` entries that patch the sizes file, so the netlist and
       any drawn layout follow. The design was not changed.
     - Fault entry ``vref_low``: caught by vcm_out on the schematic,
       67.9 and 66.5 mV at tt and 89.8 mV at fs_hot, 6 of 10 values past
       50 mV, against a worst of 22.79 mV at fs_hot without the fault
       (``signoff run --only spec,faults`` at commit 75881f8).
       Fault entry ``rab_one_side`` names hd3_g13. Open: it can catch
       nothing until the HD3 benches exist, so it stands in the pending
       list as ``line_driver:faults:rab_one_side``. ``tests/test_benches.py
       -k common_mode_error`` checks the printed figure by hand in both
       signs and at 1.08 V.

Gain change of the first sizing
-------------------------------

A run outside the project at tt found that a change of gain_hi under signal
drops both outputs to ground. The project's gain_change bench reproduced it on
the netlists of commit 20d2673, before the mend.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 8 26 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - G1
     - A gain change drops both outputs to ground
     - The selected tail's gate charged from vb_tail, which also biases the
       class-AB bias devices and the common-mode amplifier. On the
       gain_change bench at tt the output common mode moved 612.2 and
       610.2 mV from the run held in the new gain, the outputs at ground. A
       scratch run with the same drive showed vb_tail falling from 0.55 to
       0.34 V and the supply current from 1.02 to 0.23 mA.
     - serious
     - One tail serves both pairs, its gate held at vb_tail through an
       always-on device, and native pass devices, turned on by a
       make-before-break pair of NAND gates, steer it to the selected pair's
       sources (First sizing, section Gain change).
     - The gain_change bench by ``make gain-change`` at commit fb5d151: at
       most 68.0 mV of excursion (fs_hot, back to gain 4) and 21 ns of
       settling (sf_cold), against the target of 100 mV and 1 us.
       ``tests/test_gain_change_post.py`` and
       ``tests/test_gain_change_command.py`` check the post script and the
       target. Open: signoff does not run the bench, because it does not fit
       the CI budget.

Review of the steered tail
--------------------------

The mend of row G1 changes the architecture, so one reviewer with only the
specification, the plan and the statement of the change hunted faults in it,
on copies of the netlists of commit ec80e6c (the steered tail before its
always-on gate device) and of its parent 20d2673. The loop, gain_change and
operating-point runs were ngspice runs on those copies, outside the project's
tools. The extracted leaves were those of input_pairs and feedback_array from
an earlier build, which reproduce the 45.02 deg of finding 37 on the parent.
The reviewer did not run the yield, HD3, offset, noise or PSRR benches,
signoff or the crossing study. Nothing was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 8 26 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - pm_g4 at fs_hot falls under 45 deg with the drawn leaves extracted
     - Loop bench at fs_hot with the extracted input_pairs and
       feedback_array: 44.29 deg on the change against 45.02 deg on the
       parent (47.41 against 48.16 deg on the schematic). The idle native
       pass device leaks 124 nA at fs, 125 C, 1.32 V, which pulls the idle
       pair's common source node from 0.942 to 0.826 V and adds about
       16 fF at each amplifier input.
     - serious
     - Proposed: hold the idle pair's common source node near its old level
       with a small current that exceeds the pass leakage. Not in main.
     - Open. The degeneration study at commit 4cfa359 reads 43.91 deg at
       fs_hot with the leaves extracted and the allowance (Degeneration
       study page), so the miss is listed under
       ``geometrysizer:study:crossings``, as the same row missed at 44.63 deg
       before the change.
   * - R2
     - pm_g4 at fs, 125 C, 1.32 V misses on 14 of 40 mismatch samples
     - Gain-4 loop, seeds 9601 to 9640, schematic: 43.56 to 46.93 deg,
       mean 45.43, sigma 0.88, 14 under 45 deg, against 3 of 40 on the
       parent (mean 45.86, sigma 0.79).
     - serious
     - The fix of R1.
     - Open: ``make crossings-mismatch`` on the fixed circuit.
   * - R3
     - gmin stepping fails at sf_cold, and the tool's runner refuses the
       gain_change bench there
     - gain_change deck at sf_cold and at sf, -40 C, 1.08 V: gmin stepping
       fails and source stepping prints "singular matrix" on gate_n, which
       the runner treats as an error. The figures behind the refusal meet
       the target (44.7 and 31.6 mV at sf_cold).
     - moderate
     - The tail's gate takes vb_tail through the always-on tail_filter
       device (commit fb5d151), after which gmin stepping reaches the
       operating point again.
     - ``tests/test_operating_point.py`` (ss and sf, -40 C, 1.08 V, both
       gains) passes again, and ``make gain-change`` at fb5d151 gave
       figures at sf_cold (44.8 and 31.5 mV, 19 and 21 ns). The reviewer's
       case was not run again on fb5d151 at sf, -40 C, 1.08 V.
   * - R4
     - No gain-change figure at ss, -40 C, 1.08 V
     - Every transient of the deck starts from a 25 uA point with the output
       common mode at 0.623 V and falls within 1 us to outputs at 1.07 V,
       held to 9 us. The parent runs the same deck there.
     - moderate
     - The same root as R3, so the same device.
     - Open: the gain_change bench at ss, -40 C, 1.08 V on the current
       circuit. The crossing study's startup run there (7.37 us at fb5d151)
       reaches the working point from a ramp.

Finding 4
---------

"Design review of the plan" (section 4) asks for the whole timed run within
45 minutes. The CI budget in the geometrysizer architecture (section
Verification and CI) has rows that add up to 52 minutes and a total of under
55 minutes. The two bounds disagree, and the timed run is held to the smaller
one until they are brought together.

Finding 8
---------

The split is covered by ``test_native_200um_simulates``. The case writes a
200 um native device as repeated instances, simulates it at one operating
point in ngspice with the tool's composed tt header, and requires twice the
drain current of one 100 um instance within one part in a million. The other
split cases of ``tests/test_netlist_drawn.py`` check the widths and the absence
of ``m=`` without simulating. The gm/ID sweep writes a wide native device the
same way, and ``test_wide_native_is_two_instances`` sweeps a 200 um device as
two 100 um instances, which must give twice the current, gm and gds of one
100 um device within one part in a million.

The gm/ID tables sweep the native device at L of 0.5, 0.6, 0.7, 0.8 and 0.9 um
only. The table code refuses a native L outside 0.5 to 0.9 um before any
simulation, and the runner reports ngspice's "could not find a valid
modelname" for L = 0.95 um as an error. The cases named in row 8 cover both.

Finding 12
----------

The figures of row 12 are hand arithmetic on the first-cut offset sigma of
86 mV in gain 13.04 (the geometrysizer architecture, section Headroom), the
sf_cold bias factor of 0.69 (section Amplifier) and the output quiescent
current of 375 uA a side (section First cut). The signal peak is that of the
HD3 rows, 0.3 V across 1 kOhm, or 0.3 mA.

With the first cut's offset the rule asks for about 560 uA a side at sf_cold.
Through the plan's bias spread that is about 810 uA a side at tt and
1.27 mA a side at fs_hot, where the two output sides alone draw more than the
2.5 mA of the idd row. Even at zero
offset, 300 uA at sf_cold needs about 435 uA a side at tt, and with the rest
of the current budget (section Current budget) the supply current in gain
13.04 at fs_hot comes to about 2.03 mA, just over the plan's target of
2.0 mA. The rule therefore closes only with an offset well below the first
cut's, a class-AB bias that droops less at sf_cold than the beta multiplier, or
both.

At 5 MHz Cab drives the PMOS gate, so the PMOS can supply more than its
quiescent current on signal peaks and the signal-peak term of the rule is
conservative. The DC offset current has no such help. The HD3 run on mismatch
samples at sf_cold shows whether the sized part, with the offset it actually
has, still meets the HD3 rows.

Layout of the matched cells
---------------------------

A reading of the built GDS of feedback_array with klayout.db, outside the
project, found two faults of the drawn array. The layout check
(``checks/layout_check.py``, ``make check-layout``) now judges both on every
build, and its report is ``doc/layout_check.md``. The figures in rows L1 and
L2 are the layout check's own reading of the cell drawn by the generator of
commit b37fa22 from today's sizes file. They differ from the figures of the
reading outside the project (rows at 5.85, 17.15, 29.65 and 40.35 um,
centroids 0.138 to 0.300 um above the centre, six units under metal3), which
may have been taken on another build.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 8 26 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - L1
     - feedback_array is common-centroid in x only
     - Each channel between rows was as tall as its own tracks, so the six
       rows sat at 5.36, 13.28, 21.80, 30.92, 39.44 and 48.56 um, and the
       centroids of rin, rf4, rf13 and sense lay 0.300, 0.450, 0.400 and
       0.390 um below the centre of the array.
     - moderate
     - The inner channels all take the largest inner track count and the
       two outer channels the larger of theirs, so the row pitch is equal
       (9.12 um). The generator checks every resistor's centroid on the
       drawn rows before it writes the cell.
     - The centroid item of the layout check (every centroid within
       0.005 um in both axes) and the fault entry ``rf13_swapped``.
   * - L2
     - metal3 straps over working resistor bodies
     - Ten working units lay under a metal3 strap (two units each of
       rf13_p, rf13_n, sense_p and sense_n, and one each of rin_p and
       rin_n), because a strap could take a slot over the middle of a
       column.
     - minor
     - Straps take only the slots in the gaps between columns.
     - The metal-over-body item of the layout check and the fault entry
       ``strap_over_body``.
