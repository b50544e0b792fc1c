Crossed corners
===============

The locked corners put slow transistors with cold, low supply and high R and C (ss), and fast
transistors with hot, high supply and low R and C (ff). The crossings below were run once, outside
CI, with the shortest bench of each block, from a configuration that includes
signoff/didring.toml and adds these corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - R and C
   * - ss_hv
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ff_lv
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_lowrc
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_highrc
     - ff
     - 1.98 V
     - 85 C
     - high

The command was ``signoff sim CONFIG BENCH --corner ss_hv,ff_lv,ss_lowrc,ff_highrc --samples 0``
on the drawn and extracted gro_core, with the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Bench (row)
     - Worst figure
     - Where
     - Result
   * - gate_on (first_period)
     - 1.494 %
     - ss_lowrc
     - met at all four (0.29 % to 1.49 %)
   * - buffer_loop (buffer_phase_margin)
     - 61.6 deg
     - ff_lv
     - met at all four (61.6 deg to 68.1 deg)
   * - bias_start (bias_startup)
     - 0 us
     - every corner
     - met
   * - power_on (power_on_clear)
     - 0 failures
     - every corner
     - met
   * - sampler (sampler_margin, sampler_code)
     - 0.141 LSB, 1 LSB
     - ff_highrc
     - met at all four (smallest margin 0.14 LSB to 0.49 LSB)
   * - start_stop (latency_residue)
     - 0.468 LSB
     - ss_lowrc
     - met at all four (0.131 LSB to 0.468 LSB)

The whole circuit was run at the crossed corners too, on commit 1f6e5ed (before the PB delay
took its ring stage on VC and the CK replica its present sizes):

.. list-table::
   :header-rows: 1

   * - Bench (row)
     - Corners
     - Result
   * - convert (conversion, latency_match, active_power)
     - ss_hv, ff_lv, ss_lowrc, ff_highrc
     - met at all four: every code within 1 LSB of its ring steps, code minus interval 0 LSB
       except -1 LSB for two windows at ss_lowrc, power 3.05 mW to 4.97 mW (ff_highrc)
   * - sequence (sequence_cases)
     - ss_hv, ff_lv
     - met at both: 0 wrong or unflagged results of 5

Nothing failed at the crossed corners. The prescaler has no bench of its own and was exercised
through the sampler bench. The sequence bench was not run at ss_lowrc and ff_highrc.
