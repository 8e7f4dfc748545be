Design review
=============

The plan was reviewed before any circuit was built, and again later from the plan and the specification alone. Each finding below names its failing case, the fix taken, and the bench or run that now covers it. Figures are from ``signoff run signoff/chatrim.toml`` on the schematic, at the corners named. Parts that are not built yet are on the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A search that keeps a bit while det keeps its sign truncates, leaving up to one LSB of residue, so about one part in five misses 0.6 mV at tt.
     - high
     - A half-LSB source in chatrim_trimdac (xpuh) joins the signed bus only in mission mode, so the fused code rounds.
     - trim bench, offset_trimmed, 20 samples at tt: -0.28 to 0.27 mV. The logic bench with offsets just either side of a code boundary is pending.
   * - R2
     - An offset referred to out = 0 V carries a Vth/A0 detector term of about 0.19 mV.
     - high
     - The offset is v(inp) - v(inm) at the amplifier's own pins in closed loop with inp at 0.125 V, so out sits near 0.5 V. The first detector inverter switches at 0.50 V at tt.
     - pretrim and trim benches read the offset at the pins. pretrim prints detector_threshold at every corner (0.49 to 0.51 V over the tt samples).
   * - R3
     - At a 100 kHz clock a decision after a rail leaves 0.12 to 0.17 mV unresolved.
     - high
     - The trim clock is 50 kHz, 20 us a decision.
     - trim and function benches run the logic at 50 kHz.
   * - R4
     - A sign read before the opened loop has moved is wrong when start arrives just before an edge.
     - high
     - start is registered, that edge raises trim_en, and the sign is read one full clock later (rtl/chatrim_trim.sv).
     - trim and function benches raise start 0.2 us before the edge at 11 us. The logic bench that holds det at its mission value for one clock is pending.
   * - R5
     - A long second-stage device at the load's density puts C1 at 1 to 3 pF and the UGF near 41 to 45 MHz at ss_hot.
     - high
     - The equal-density rule is dropped. The second-stage device is 150 um by 1.25 um, longer than the planned 0.3 to 0.5 um because the shorter device misses dc_gain (design notes, Second pole against gain).
     - openloop bench at every corner: ugf 54.1 MHz at fs_hot, 55.2 MHz at ss_hot. It prints n1 and the pair's saturation margin at inp 0.05 V, held by the project row pair_margin.
   * - R6
     - With only the load cascoded, a 0.5 um pair and a 20 dB second stage give 52 to 57 dB.
     - high
     - The pair is 150 um by 3 um, and the divider MIM is retuned to 0.86 pF for its 2.5 pF gate.
     - openloop (dc_gain) and loop (phase_margin) at every corner. dc_gain misses at sf_hot, ss_hot and fs_hot and phase_margin at tt and ff_cold, both pending.
   * - R7
     - gm/ID rises in the cold while the DAC current does not, so a 16 mV range falls to about 12 mV.
     - medium
     - Full scale is set to 18 mV at tt (DAC reference 3.75 uA).
     - pretrim at four corners with 20 samples: smallest range 13.2 mV at ss_cold, trim_range_sigmas at most 0.034.
   * - R8
     - The tap and inm sit inside chatrim, so no deck can open the loop.
     - medium
     - chatrim_amp brings out tap and fb, and chatrim ties them.
     - openloop and loop benches on chatrim_amp at every corner.
   * - R9
     - Faults rerun their rows at every corner, and a 200 us transient with the default step takes minutes.
     - medium
     - The trim and function transients set a 20 ns largest step, and the planted fault aims at function.
     - the CI log's time for each configuration.
   * - R10
     - The noise budget left out the mirror.
     - low
     - The sum and its cost are stated in the plan.
     - noise bench, stretch row: 15.2 nV/rtHz at tt.
   * - R11
     - A cascoded second-stage load has 0.28 V for two devices at out 0.8 V and 1.08 V.
     - medium
     - The load is one 300 um by 1 um device.
     - function bench at every corner (inp 0.2 V). openloop prints the load margin at out 0.8 V, held by the project row load_margin (at least 0.08 V at every corner).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A tester that holds start high after the search could restart it while the fuses are blown, and one that pulses start could drop trim_en in mid-search.
     - high
     - trim_en, code and code_out hold after the sixth decision while start stays high, a new search needs start seen low first, and a start dropped in mid-search does not abort it.
     - trim and function benches hold start three clocks past done. The logic bench with a one-clock start and a held start is pending.
   * - S2
     - The gain is needed across the output range, but a single operating point reads it only at out = 0.5 V.
     - high
     - openloop and loop run at inp 0.05, 0.125 and 0.2 V in one deck and report the worst gain, unity-gain frequency and phase margin.
     - openloop and loop at every corner. The case holds: the lowest gain is always at out 0.2 V (62.3 dB at tt against 67.0 dB at 0.5 V).
   * - S3
     - With the NMOS slow and the PMOS fast, the n1 window closes at inp 0.05 V and the pair leaves saturation.
     - high
     - The configuration adds sf and fs corners at 1.08 V, -40 and 85 C, so every all-corner row runs there too.
     - pair_margin row: 0.055 V at sf_hot, the lowest corner. The case holds for the gain, 55.3 dB at sf_hot, and dc_gain is pending.
