buffer_loop
-----------

Command: ``signoff sim signoff/didring.toml buffer_loop --corner tt,ss,ff --samples 100``,
run on commit 9567761 on 2026-12-22
(exit 0, every row met).

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | worst unity-buffer loop phase margin over the Vc range, with its Vc line and ring load, on the schematic | at least 55 | 61.54 | deg | ff | 61.54 | 66.97 | met on the schematic |
   | the worst loop phase margin of buffer_phase_margin, in mismatch samples | at least 55 | 60.42 | deg | ff sample 18 | 60.42 | 68.85 | met on the schematic |

