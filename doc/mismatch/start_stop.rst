start_stop
----------

Command: ``signoff sim signoff/didring.toml start_stop --corner ss,ff --samples 30``,
run on commit 9567761 on 2026-12-22
(exit 0, every row met).

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | start path to stage 1's first crossing minus stop path to the phase latches' decision, less one LSB, the worst of seven conversions with start_stop on transistors, at both ends of the temperature range; the decision instant is bracketed by the ring crossings on either side of the count that the latches report | at least -0.5, at most 0.5 | 0.2117 | LSB | ss temp=85 | 0.04704 | 0.2117 | met on the schematic |
   | the latency residue of latency_residue in mismatch samples | at least -0.5, at most 0.5 | 0.3079 | LSB | ss sample 8 | -0.04929 | 0.3079 | met on the schematic |

