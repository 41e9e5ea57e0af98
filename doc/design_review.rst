Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation
against the specification and the locked limits. Two later cases came from a second
reading of the plan, cases 13 to 16 from the review of the AC-coupled decision, and cases
17 to 21 and 26 from a reading of the landed benches and the run's cost. The table keeps each case that held, what was changed, and the
bench or run that now watches it. Bench names are those of ``signoff/kaowake.toml``;
a row marked pending is still on ``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With pair gate A DC-coupled to the preamp output (0.63 V or more at ss_cold), the
       pMOS pair, its degeneration and its tail have no headroom. The tail leaves
       saturation and the loads move off Vds = V.
     - high
     - Both pair gates are AC-coupled and held at VSS through matched 50 kohm rppd, so the
       tail keeps 0.3 V or more at 1.08 V.
     - ``op`` bench: ``op_edge`` (every biased device 100 mV from its region edge) and
       ``op_load_vds`` (MLA and MLB within 5 mV of V, pending).
   * - 2
     - A trip point of ITH/gm moves with gm/Id and current from 3.1 mV at ff_cold (below
       the offset) to 5.1 mV at ss_hot.
     - high
     - The baseband pair is degenerated with rppd, so the trip point is ITH*Rs and follows
       the rppd spread only.
     - ``bbtrip`` bench: ``bb_trip`` at every corner.
   * - 3
     - The replica loop fixes the loads' DC resistance, not their gate sensitivity, so the
       detector's conversion gain follows mobility and is lowest at ss_hot.
     - high
     - Every budget is held at its worst corner. The detector bench runs at every corner.
     - ``model`` bench's -58 dBm run: ``det_rf`` (RF at the detector input, pending) at
       every corner; ``det`` bench at the crossings (``make crossings``).
   * - 4
     - At the planned areas the 3 sigma offset at A - B equals the output at -58 dBm.
     - high
     - The decision is AC-coupled after the baseband gain and zeroed at EN rising, so the
       detector's and the baseband's offsets leave the decision (cases 13 to 16). What is
       left is the comparator's offset over the baseband gain and the switches' charge.
     - ``offset`` bench: ``chain_offset`` (3 sigma 0.15 mV at A - B, 20 samples at tt and
       ss_hot); ``load_error_mismatch`` and ``chain_mismatch`` rows.
   * - 5
     - A 2 MHz baseband pole leaves 4 to 8% of a one in the next zero at the bit centre.
     - high
     - Baseband pole at 4 MHz or more, decision on the last clock of each bit.
     - ``bbtrip`` bench: ``bb_pole_low`` and ``bb_pole_high``; ``chain`` bench; the 1010
       and 1100 patterns with the clock phase stepped by 31 ns at ss_cold and ff_cold
       (``make patterns``, table in doc/patterns.md).
   * - 6
     - 18 dB of preamp gain at 400 MHz into 0.3 pF is out of reach at 1 mA.
     - medium
     - The preamp output is AC-coupled, so I*RL reaches 0.55 V; budgets are stated at
       ss_hot.
     - ``nf`` bench prints ``gain_db`` into the real detector input: ``lna_gain`` row
       (pending, 12.65 dB at ss_hot with the extracted core).
   * - 7
     - Comparing each load with V/I measured in the reference branch hides A1's offset and
       the mirror error.
     - medium
     - The target is V*R1/VREF with the bench's V and VREF and R1 measured in the same run.
       kw_core brings out SR, SA, SB and R1N.
     - ``load`` bench at four corners and 20 mismatch samples.
   * - 8
     - VG is highest at ss_hot and can exceed A2's highest output.
     - high at the crossing
     - A2's output stage swings to the rail; the tuned unit keeps VG near 0.6 V.
     - ``loop`` bench: ``vg_headroom`` at every corner, and at ss MOS with bcs passives,
       85 C and 1.08 V (``make crossings``, table in doc/crossings.md).
   * - 9
     - The bias resistor on MLA's coupled gate puts kT/C noise onto the load.
     - medium
     - The review's fix (a noise corner below the band) made it worse: the band from
       1 kHz holds the whole corner. The gate bias resistors are small instead (RPA and
       RPB 10 kohm, RGA and RGB 5 kohm), so their corners lie above the 7 MHz band and the
       band sees only 4kTR. That still leaves them the largest sources at the comparator
       inputs (doc/notes/kw_rx-comparator-noise.md).
     - ``noise`` bench at every corner: ``det_noise`` row; ``cmpnoise`` bench:
       ``cmp_noise`` and ``cmp_noise_frozen`` (pending, 135 and 137 uV at ss_cold).
   * - 10
     - One maximum step for the whole transient makes a chain run with 10 us of start-up
       overrun CI.
     - medium
     - The chain starts from its enabled operating point with the word at 1 us; start-up
       has its own bench.
     - ``chain`` and ``startup`` benches; the chain's wall time is in the README.
   * - 11
     - A netlist extracted with capacitance only has the schematic's DC solution, so
       strap and via resistance in series with MR, MLA and MLB (50 ohm is 6% of an
       830 ohm load) and a source imbalance (10 ohm gives 1.5 mV at A - B) stay hidden.
     - high
     - A load run with 10 and 50 ohm added in MLA's source (schematic, tt) gave 2.4% and
       13.7% of load error, so the source resistance also degenerates the triode device.
       The layout script computes the series resistance of the drain and source paths of
       MR, MLA and MLB (straps, contacts and vias) from its own geometry and writes it into
       a generated include that the load bench uses on the extracted core.
     - ``signoff/kw_core.toml``: ``load_error`` on the extracted core at every corner, with
       the generated series resistances; fault ``mla_unit_dropped``.
   * - 12
     - With one ITH at every corner, a ratio of 3 between output and offset does not
       guarantee a one: at ss_hot a one needs the threshold set for ss_cold's offset plus
       its own offset and noise.
     - high
     - The target at every corner is output at least threshold plus 3 sigma offset plus
       3.85 sigma noise, with one ITH. With the zeroing the offset is the chain offset
       after zeroing, and the threshold follows the rppd spread only (about 0.43 mV at
       A - B), so the output target at -58 dBm is 1.0 mV.
     - ``det_out`` (1.0 mV at -58 dBm at every corner), ``bb_trip``, ``chain_offset`` and
       ``cmp_noise`` rows; the miss rate needs the model (pending as ``det_margin``).
   * - 13
     - The zeroing stores whatever is on the air when ZERO falls. A host that repeats
       the word is sending a one half of the time, so about half of the wake attempts
       would store a one's level and read every bit as zero, and a carrier at the release
       leaves the receiver deaf for the leak's time constant.
     - high
     - The preamp is blanked while ZERO is high: its cascode is turned off and its
       current steered into a dummy cascode, so the stored level is the quiet one.
     - ``blank`` bench: ``blank_db``, ``blank_leak`` at -20 dBm and ``blank_release``;
       ``wake`` bench: EN rises while the word repeats at -50 dBm, ZERO falls inside a
       one, and the first whole word after 10 us is sliced (``wake_tt`` to
       ``wake_ff_cold``, ``wake_restart``).
   * - 14
     - The loads' W/L that would give the needed output at ss_hot leaves them 18 to 35 mV
       from the triode edge at the cold corners, where a 3 sigma MR-to-load mismatch
       saturates a load and -58 dBm compresses. The plan's gain expression predicted a
       cold-to-hot ratio of 2.3 against the 7.1 measured.
     - high
     - The output target is 1.0 mV at -58 dBm, reached within ``op_edge``, because the
       decision no longer has to clear the detector's offset. V went to 150 mV and the
       loads to eight units of 1.72/1 a side (doc/notes/kw_det-conversion-attempts.md),
       and the spread is explained in doc/notes/kw_det-conversion-spread.md.
     - ``model`` bench's -58 dBm run: ``det_out`` at every corner; ``det`` bench at the
       crossings (``make crossings``); ``op`` bench:
       ``op_edge``; ``load_error_mismatch``.
   * - 15
     - An offset estimate for a coupling at the baseband input omitted the baseband's
       load resistors and used a gain of 3.4, giving 1.3 mV at 3 sigma.
     - medium
     - The coupling sits after the baseband gain of about 8.9, so the baseband's own
       offset is zeroed too. What is left is the comparator's offset over that gain, and
       a preamp of 128/1.5 um ahead of the StrongARM brings it within the budget
       (doc/notes/kw_cmp-offset.md).
     - ``offset`` bench: ``chain_offset``, 20 samples at tt and ss_hot, 3 sigma 0.15 mV or
       less at A - B.
   * - 16
     - A ZERO window of 4.5 to 7 us is narrower than the rppd-MIM spread plus the sensing
       gate's share, and a short EN-low time left the RC node half charged, so the next
       ZERO fell before A - B had settled.
     - medium
     - Window 4.5 to 7.5 us, at least 0.5 us after A - B settles; EN low discharges the
       delay node within 1 us.
     - ``zero`` bench: ``zero_delay`` and ``zero_restart`` (EN low for 1 us between two
       starts); ``startup`` bench: ``startup_zero_lead`` and ``startup_release``, which
       fail when the comparator inputs settle after ZERO falls.
   * - 17
     - The frozen noise was the whole band at the comparator inputs with the zeroing
       switches open and the preamp running, plus a hand kT/C (100 uV at tt, 137 uV at
       ss_cold). While ZERO is high the coupling capacitors load the baseband, so the
       band is far narrower, and the model counted this term at 3 sigma.
     - high
     - ``cmpnoise`` holds ZERO high (delay node at 0 V, the operating point checked for
       ZERO high and the cascode off) and reads the noise across both C_c from 10 Hz,
       referred to A - B by the passband gain of the same deck, with no hand term: 57.0 uV
       at tt and 74.3 uV at ss_cold (doc/notes/kw_rx-frozen-noise.md).
     - ``cmpnoise`` bench: ``cmp_noise_frozen`` (pending) at every corner; the model's
       rates take it.
   * - 18
     - bbtrip, offset, the model's step and comparator-noise decks and zero drove kw_bb from
       an ideal source behind 830 ohm and an ideal 20 uA IB, so the trip, gain, pole,
       offset and pulse response missed the detector's output pole and its real bias.
     - medium
     - These decks place the match, preamp, kw_core and kw_bb as kw_core_env wires them,
       with kw_cmp on the outputs, and drive a current between the detector's drains
       (doc/notes/kw_bb-benches-on-detector.md). bbtrip prints the detector's pole, the
       baseband's own pole and the two together.
     - ``bbtrip``: ``bb_trip``, ``bb_pole_low``, ``bb_pole_high`` and their crossings;
       ``offset``: ``chain_offset``; the model's ``isi_pct`` and ``model_isi``.
   * - 19
     - The attenuator's shunt units sit near Vds = 0 while MR is tuned at Vds = V, so the
       attenuation follows mobility, and no mismatch run covered it.
     - medium
     - A project row with 8 mismatch samples at tt. In ``signoff sim`` at tt on commit
       b82de95 the samples gave 39.48 to 39.62 dB (sigma 0.04 dB) against 38.5 to 41.5 dB.
       The hot crossings stay in ``make crossings``, which was not run again here.
     - ``att`` bench: ``attenuation_mismatch``; ``make crossings`` (doc/crossings.md).
   * - 20
     - The chain started from its enabled operating point, where C_c held the exact DC
       difference, so the chain and its mismatch samples never saw the switches' charge
       or the kick of the release.
     - medium
     - The chain's operating point holds kw_bb's delay node under the trip of its sensing
       inverter, so the run starts zeroed and ZERO falls 0.24 to 0.57 us into it
       (doc/notes/kw_rx-chain-release.md). The post script prints ``zero_fall_us`` and
       refuses a run whose release cannot settle before the first decision.
     - ``chain``: ``chain_typical``, ``chain_corners``, ``chain_mismatch``; ``chain58``.
   * - 21
     - The pending list gave the self-test's reason against CI's 120 minutes, while the
       specification aims at 30, and nothing recorded what the whole run cost.
     - low
     - ``python3 -m kaowake.runcost`` (``make cost``, and at the end of ``make test``)
       prints each run's wall time and the sum in core-minutes; a pending row (``ci_time``)
       stands while the whole run exceeds 30 minutes on 8 cores, and the self-test's reason
       is given against it.
     - signoff/pending, printed by CI; doc/notes/run-cost.md.
   * - 26
     - The whole run cost about 860 core-minutes, so it could not finish in CI's 120
       minutes on a 2-core machine, and a merge that needs the same four nets keeps most
       instances of the extracted core.
     - medium
     - A merged copy of the extracted core (37 MOS for 182, mirrored units merged either
       way round, doc/notes/kw_core-reduced-netlist.md), trapezoidal integration at
       100 ps for the chain, wake and blank decks (doc/notes/kw_rx-chain-tolerance.md),
       the det row from the model's own -58 dBm run, the long rows at their bounding
       corners with every corner in ``make long``, and a shorter offset run.
     - ``make cost`` after each whole run; ``load_error_mismatch`` on the merged copy;
       the ``ci_time`` pending row.

